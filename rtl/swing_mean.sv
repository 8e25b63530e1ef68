// Frequency from the first long phase swing of acquisition. While the DCO is
// off frequency the tap sum keeps one sign, the phase runs away and is pulled
// back, and over a stretch that ends where it began the mean of the filter's
// control is the code at which the DCO runs at the target. The first stretch
// runs from the release to the first reversal of the sum. The release leaves
// the phase up to about a nanosecond from where the sum reverses, so that
// stretch counts only if it is at least SHORTEST_FIRST cycles long. Otherwise
// the count starts again at that reversal and runs through any number of
// reversals to the first one, at least SHORTEST cycles on, that turns the sum
// the same way, so that the stretch starts and ends on the same side of the
// detector's dead zone. The mean is divided out and loaded into the integral.
module swing_mean #(
  parameter int SHORTEST = 48,
  parameter int SHORTEST_FIRST = 128,
  parameter int LONGEST  = 1023
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               active,
  input  logic               reversal,
  input  logic               positive,
  input  logic signed [19:0] control,
  output logic               load,
  output logic [21:0]        value
);

  // Control in 1/64 LSB, negative values counted as zero
  localparam int SUM_BITS = 27;

  logic [16:0]         sample;
  logic [SUM_BITS-1:0] sum, quotient;
  logic [9:0]          count;
  logic                dividing, finished, divide_start, divide_done;
  logic                from_reversal, start_positive;

  assign sample = (control < 0) ? '0 : (control > 20'sd65535) ? 17'd65535 : 17'(control);

  serial_divide #(.WIDTH(SUM_BITS)) u_divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (sum + SUM_BITS'(count >> 1)),
    .divisor  (SUM_BITS'(count)),
    .quotient (quotient),
    .done     (divide_done)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum          <= '0;
      count        <= '0;
      dividing     <= 1'b0;
      finished     <= 1'b0;
      divide_start <= 1'b0;
      load         <= 1'b0;
      value        <= '0;
      from_reversal  <= 1'b0;
      start_positive <= 1'b0;
    end else if (clear) begin
      sum          <= '0;
      count        <= '0;
      from_reversal <= 1'b0;
      dividing     <= 1'b0;
      finished     <= 1'b0;
      divide_start <= 1'b0;
      load         <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      load         <= 1'b0;

      // Division, then the load
      if (dividing) begin
        if (divide_done) begin
          dividing <= 1'b0;
          finished <= 1'b1;
          load     <= 1'b1;
          value    <= (quotient > SUM_BITS'(16'hffff)) ? 22'h3fffc0 : {quotient[15:0], 6'd0};
        end

      // Stretch in progress
      end else if (active && !finished) begin
        if (reversal && count != 10'(LONGEST)
            && (from_reversal ? count >= 10'(SHORTEST) && positive == start_positive
                              : count >= 10'(SHORTEST_FIRST))) begin
          dividing     <= 1'b1;
          divide_start <= 1'b1;
        end else if (reversal && (!from_reversal || count == 10'(LONGEST))) begin
          sum            <= SUM_BITS'(sample);
          count          <= 10'd1;
          from_reversal  <= 1'b1;
          start_positive <= positive;
        end else if (count != 10'(LONGEST)) begin
          sum   <= sum + SUM_BITS'(sample);
          count <= count + 1'b1;
        end
      end
    end

endmodule
