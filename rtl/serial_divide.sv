// Restoring divider, one quotient bit a cycle, for values set up at
// calibration or on a settings change rather than every cycle
module serial_divide #(
  parameter int WIDTH = 24
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic [WIDTH-1:0] quotient,
  output logic             done
);

  localparam int STEP_BITS = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]     remaining, divisor_held;
  logic [WIDTH-1:0]     partial;
  logic [STEP_BITS-1:0] steps;
  logic [WIDTH:0]       trial;

  assign trial = {partial[WIDTH-1:0], remaining[WIDTH-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remaining    <= '0;
      divisor_held <= '0;
      partial      <= '0;
      quotient     <= '0;
      steps        <= '0;
      done         <= 1'b0;
    end else if (start) begin
      remaining    <= dividend;
      divisor_held <= divisor;
      partial      <= '0;
      quotient     <= '0;
      steps        <= STEP_BITS'(WIDTH);
      done         <= 1'b0;
    end else if (steps != 0) begin
      remaining <= remaining << 1;
      steps     <= steps - 1'b1;
      done      <= steps == 1;
      if (trial >= {1'b0, divisor_held}) begin
        partial  <= WIDTH'(trial - {1'b0, divisor_held});
        quotient <= {quotient[WIDTH-2:0], 1'b1};
      end else begin
        partial  <= trial[WIDTH-1:0];
        quotient <= {quotient[WIDTH-2:0], 1'b0};
      end
    end else begin
      done <= 1'b0;
    end

endmodule
