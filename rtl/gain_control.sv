// Background loop-gain calibration, clk domain. A bang-bang loop whose gain
// is too low wanders, so successive 12-cycle sums of its tap sum agree in
// sign, and one whose gain is too high overshoots, so they alternate. Every
// 32 blocks the normalised correlation of successive block sums is compared
// with the target, and the trim on Kp and Ki rises or falls by about 3 %.
module gain_control #(
  parameter int BLOCK  = 12,
  parameter int BLOCKS = 32,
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

  localparam int CYCLE_BITS = $clog2(BLOCK);
  localparam int BLOCK_BITS = $clog2(BLOCKS);

  // Block sums, at most 4 * BLOCK either way. Twelve cycles hold whole
  // periods of the modulator's short patterns at 1/3 and 2/3, which would
  // otherwise swamp the correlation of single tap sums.
  logic signed [9:0]      block_sum, block_next, block_last;
  logic [CYCLE_BITS-1:0]  cycle;
  logic [BLOCK_BITS-1:0]  blocks;
  logic                   have_last, block_end, window_end;

  assign block_next = block_sum + 10'(tap_sum);
  assign block_end  = cycle == CYCLE_BITS'(BLOCK - 1);
  assign window_end = block_end && have_last && blocks == BLOCK_BITS'(BLOCKS - 1);

  // Correlation and power over the window
  logic signed [19:0] product;
  logic        [19:0] square;
  logic signed [27:0] correlation, correlation_next;
  logic        [27:0] power, power_next;

  assign product          = 20'(block_next * block_last);
  assign square           = 20'(block_next * block_next);
  assign correlation_next = correlation + 28'(product);
  assign power_next       = power + 28'(square);

  // Normalised against the target, in 1/128: 128 * correlation against target * power
  logic signed [36:0] scaled_correlation, scaled_power;

  assign scaled_correlation = 37'(correlation_next) <<< 7;
  assign scaled_power       = 37'(target) * $signed({9'd0, power_next});

  // Trim steps of 1/32 of itself, at least one code
  logic [7:0] step, raised, lowered;

  assign step    = (trim >> 5) == 0 ? 8'd1 : trim >> 5;
  assign raised  = (trim > HIGHEST - step) ? HIGHEST : trim + step;
  assign lowered = (trim < LOWEST + step) ? LOWEST : trim - step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim        <= UNITY;
      block_sum   <= '0;
      block_last  <= '0;
      cycle       <= '0;
      blocks      <= '0;
      have_last   <= 1'b0;
      correlation <= '0;
      power       <= '0;
    end else if (clear || !enable || !tracking) begin
      if (clear) trim <= UNITY;
      block_sum   <= '0;
      cycle       <= '0;
      blocks      <= '0;
      have_last   <= 1'b0;
      correlation <= '0;
      power       <= '0;
    end else if (!block_end) begin
      cycle     <= cycle + 1'b1;
      block_sum <= block_next;
    end else begin
      cycle      <= '0;
      block_sum  <= '0;
      block_last <= block_next;
      have_last  <= 1'b1;

      // The first block of a run only starts the chain
      if (have_last) begin
        if (window_end) begin
          blocks      <= '0;
          correlation <= '0;
          power       <= '0;
          if (power_next != 0) begin
            if (scaled_correlation > scaled_power)      trim <= raised;
            else if (scaled_correlation < scaled_power) trim <= lowered;
          end
        end else begin
          blocks      <= blocks + 1'b1;
          correlation <= correlation_next;
          power       <= power_next;
        end
      end
    end

endmodule
