// Proportional-integral loop filter on the sum of the four tap decisions.
// The integral path carries the frequency error with twelve fraction bits, so
// Ki can sit far below one fine LSB a cycle, and the proportional path sets
// the bandwidth. A shift-based one-pole IIR on the sum cuts modulator noise
// above the bandwidth. The two-point feed is added after the IIR, before the
// result is rounded and clamped to fine[9:0], so the integral holds only the
// residual that the feed leaves.
//
// The decisions arrive half a reference cycle before the clock edge, too late
// for the arithmetic. We therefore work out the next state for each of the
// five possible tap sums (-4, -2, 0, 2, 4) from the registers alone, and early
// only picks one of them.
module loop_filter (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               load,
  input  logic               settle,
  input  logic [21:0]        settle_value,
  input  logic               run,
  input  logic [3:0]         early,

  input  logic [9:0]         kp,
  input  logic [9:0]         ki,
  input  logic [2:0]         iir_shift,
  input  logic signed [15:0] feed,
  input  logic [21:0]        integral_preload,

  output logic [21:0]        integral,
  output logic               integral_at_end,
  output logic signed [19:0] control,
  output logic [9:0]         fine
);

  // Fixed point: integral and control in 1/4096 LSB, IIR state in 2^-20 LSB,
  // kp in 1/16 LSB and ki in 1/4096 LSB per unit of tap sum, feed in 1/64 LSB.
  localparam logic [21:0] INTEGRAL_TOP = 22'h3fffff;

  // Mid-range in reset, so that the DCO sits near its centre until the preload
  localparam logic [21:0] RESET_CODE = 22'h200000;

  // Candidate n is the next state with n taps early, a tap sum of 4 - 2n
  localparam int SUMS = 5;

  logic signed [33:0] iir;
  logic [21:0]        integral_next [SUMS];
  logic signed [33:0] iir_next      [SUMS];
  logic [9:0]         fine_next     [SUMS];

  for (genvar n = 0; n < SUMS; n++) begin : gen_candidate
    localparam logic signed [3:0] TAP_SUM = 4'(4 - 2 * n);

    // Integral path, clamped to the code range
    logic signed [23:0] integral_step;
    logic signed [23:0] integral_sum;

    assign integral_step = $signed({1'b0, ki}) * TAP_SUM;
    assign integral_sum  = $signed({2'b0, integral}) + integral_step;

    always_comb
      if (integral_sum < 0)                                   integral_next[n] = '0;
      else if (integral_sum > $signed({2'b0, INTEGRAL_TOP})) integral_next[n] = INTEGRAL_TOP;
      else                                                    integral_next[n] = integral_sum[21:0];

    // Proportional path
    logic signed [25:0] proportional;
    logic signed [25:0] control;

    assign proportional = ($signed({1'b0, kp}) * TAP_SUM) <<< 8;
    assign control      = $signed({4'b0, integral_next[n]}) + proportional;

    // Output IIR
    logic signed [33:0] iir_target;

    assign iir_target  = $signed(control) <<< 8;
    assign iir_next[n] = iir + ((iir_target - iir) >>> iir_shift);

    // Feed, round and clamp
    logic signed [33:0] fed;
    logic signed [33:0] rounded;

    assign fed     = iir_next[n] + (34'(feed) <<< 14);
    assign rounded = (fed + 34'sd524288) >>> 20;

    always_comb
      if (rounded < 0)          fine_next[n] = '0;
      else if (rounded > 1023)  fine_next[n] = 10'd1023;
      else                      fine_next[n] = rounded[9:0];
  end

  // Early taps counted, then the one candidate picked
  logic [SUMS-1:0]    pick;
  logic [21:0]        integral_picked;
  logic signed [33:0] iir_picked;
  logic [9:0]         fine_picked;

  always_comb
    case (early)
      4'b0000:                                              pick = 5'b00001;
      4'b0001, 4'b0010, 4'b0100, 4'b1000:                   pick = 5'b00010;
      4'b0011, 4'b0101, 4'b0110, 4'b1001, 4'b1010, 4'b1100: pick = 5'b00100;
      4'b0111, 4'b1011, 4'b1101, 4'b1110:                   pick = 5'b01000;
      default:                                              pick = 5'b10000;
    endcase

  always_comb begin
    integral_picked = '0;
    iir_picked      = '0;
    fine_picked     = '0;
    for (int n = 0; n < SUMS; n++) begin
      integral_picked = integral_picked | (integral_next[n] & {22{pick[n]}});
      iir_picked      = iir_picked      | (iir_next[n]      & {34{pick[n]}});
      fine_picked     = fine_picked     | (fine_next[n]     & {10{pick[n]}});
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral <= RESET_CODE;
      iir      <= $signed({4'b0, RESET_CODE}) <<< 8;
      fine     <= RESET_CODE[21:12];
    end else if (load) begin
      integral <= integral_preload;
      iir      <= $signed({4'b0, integral_preload}) <<< 8;
      fine     <= (integral_preload[21:12] == 10'h3ff) ? 10'h3ff
                                                       : integral_preload[21:12] + integral_preload[11];
    end else if (settle) begin
      integral <= settle_value;
      iir      <= $signed({4'b0, settle_value}) <<< 8;
    end else if (run) begin
      integral <= integral_picked;
      iir      <= iir_picked;
      fine     <= fine_picked;
    end

  assign control = iir[33:14];

  assign integral_at_end = (integral == '0) || (integral == INTEGRAL_TOP);

endmodule
