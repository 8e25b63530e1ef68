// Background loop-gain calibration, clk domain. A bang-bang loop whose gain
// is too low makes runs of decisions of one sign, and one whose gain is too
// high makes decisions that alternate, so we sum the product of successive
// half tap sums over a window and compare it with the target: above it the
// trim on Kp and Ki rises by about 3 %, below it falls by as much. The trim
// is held while the loop is not tracking and goes back to unity on clear.
module gain_control #(
  parameter int WINDOW = 32,
  parameter logic [7:0] UNITY   = 8'd64,
  parameter logic [7:0] LOWEST  = 8'd24,
  parameter logic [7:0] HIGHEST = 8'd192
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              enable,
  input  logic              tracking,
  input  logic signed [3:0] tap_sum,
  input  logic signed [7:0] target,

  output logic [7:0]        trim
);

  // Product of this and the last half tap sum, -4 to 4
  logic signed [2:0]  half, half_last;
  logic signed [5:0]  product;
  logic               have_last;

  assign half    = 3'(tap_sum >>> 1);
  assign product = 6'(half * half_last);

  // Window sum, at most 4 * WINDOW either way
  localparam int COUNT_BITS = $clog2(WINDOW);

  logic signed [11:0]     correlation, correlation_next;
  logic [COUNT_BITS-1:0]  count;
  logic                   window_end;

  assign correlation_next = correlation + 12'(product);
  assign window_end       = count == COUNT_BITS'(WINDOW - 1);

  // Trim steps of 1/32 of itself, at least one code
  logic [7:0] step, raised, lowered;

  assign step    = (trim >> 5) == 0 ? 8'd1 : trim >> 5;
  assign raised  = (trim > HIGHEST - step) ? HIGHEST : trim + step;
  assign lowered = (trim < LOWEST + step) ? LOWEST : trim - step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim        <= UNITY;
      correlation <= '0;
      count       <= '0;
      half_last   <= '0;
      have_last   <= 1'b0;
    end else if (clear || !enable || !tracking) begin
      if (clear) trim <= UNITY;
      correlation <= '0;
      count       <= '0;
      have_last   <= 1'b0;
    end else begin
      half_last <= half;
      have_last <= 1'b1;

      if (have_last) begin
        count <= count + 1'b1;
        if (window_end) begin
          correlation <= '0;
          count       <= '0;
          if (correlation_next > 12'(target))      trim <= raised;
          else if (correlation_next < 12'(target)) trim <= lowered;
        end else begin
          correlation <= correlation_next;
        end
      end
    end

endmodule
