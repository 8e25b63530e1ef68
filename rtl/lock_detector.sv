// Lock detector on the integer part of the integral code.
// A reference code is taken whenever the code leaves a window of +-WINDOW
// LSB around it, and lock rises once the code has stayed in_window for
// IN_WINDOW consecutive cycles. Lock falls when the integral sits at either
// end of its range, or when all four taps agree for ONE_SIDED cycles in a row.
module lock_detector #(
  parameter int WINDOW    = 4,
  parameter int IN_WINDOW = 64,
  parameter int ONE_SIDED = 32
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              run,
  input  logic [9:0]        code,
  input  logic              code_at_end,
  input  logic signed [3:0] tap_sum,
  output logic              lock
);

  localparam logic signed [10:0] REACH   = 11'(WINDOW);
  localparam logic [6:0]         TO_LOCK = 7'(IN_WINDOW);
  localparam logic [5:0]         TO_LOSS = 6'(ONE_SIDED);

  logic [9:0] reference;
  logic [6:0] in_window_count;
  logic [5:0] one_sided_count;
  logic signed [3:0] last_sum;

  logic signed [10:0] distance;
  logic in_window, one_sided, same_side, lost;

  assign distance  = $signed({1'b0, code}) - $signed({1'b0, reference});
  assign in_window    = (in_window_count != 0) && (distance <= REACH) && (distance >= -REACH);
  assign one_sided = (tap_sum == 4) || (tap_sum == -4);
  assign same_side = one_sided && (tap_sum == last_sum);
  assign lost      = code_at_end || (same_side && one_sided_count >= TO_LOSS - 6'd1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference       <= '0;
      in_window_count <= '0;
      one_sided_count <= '0;
      last_sum        <= '0;
      lock            <= 1'b0;
    end else if (clear) begin
      in_window_count <= '0;
      one_sided_count <= '0;
      last_sum        <= '0;
      lock            <= 1'b0;
    end else if (run) begin
      last_sum <= tap_sum;

      // Window count
      if (!in_window) begin
        reference       <= code;
        in_window_count <= 7'd1;
      end else if (in_window_count != TO_LOCK) begin
        in_window_count <= in_window_count + 1'b1;
      end

      // One-sided run length
      if (!one_sided)       one_sided_count <= '0;
      else if (!same_side)  one_sided_count <= 6'd1;
      else if (one_sided_count != TO_LOSS) one_sided_count <= one_sided_count + 1'b1;

      // Lock and loss of lock
      if (lost) begin
        lock            <= 1'b0;
        in_window_count <= '0;
      end else if (in_window && in_window_count == TO_LOCK - 7'd1) begin
        lock <= 1'b1;
      end
    end

endmodule
