// Loop filter as it was before its next states were computed ahead of the decisions, kept as the
// reference of tb_loop_filter's comparison
module loop_filter_reference (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               load,
  input  logic               run,
  input  logic signed [3:0]  tap_sum,

  input  logic [9:0]         kp,
  input  logic [9:0]         ki,
  input  logic [2:0]         iir_shift,
  input  logic signed [15:0] feed,
  input  logic [21:0]        integral_preload,

  output logic [21:0]        integral,
  output logic               integral_at_end,
  output logic [9:0]         fine
);

  // Fixed point: integral and control in 1/4096 LSB, IIR state in 2^-20 LSB,
  // kp in 1/16 LSB and ki in 1/4096 LSB per unit of tap sum, feed in 1/64 LSB.
  localparam logic [21:0] INTEGRAL_TOP = 22'h3fffff;

  // Mid-range in reset, so that the DCO sits near its centre until the preload
  localparam logic [21:0] RESET_CODE = 22'h200000;

  logic signed [23:0] integral_step;
  logic signed [23:0] integral_sum;
  logic [21:0]        integral_next;

  assign integral_step = $signed({1'b0, ki}) * tap_sum;
  assign integral_sum  = $signed({2'b0, integral}) + integral_step;

  // Integral path, clamped to the code range
  always_comb
    if (integral_sum < 0)                                   integral_next = '0;
    else if (integral_sum > $signed({2'b0, INTEGRAL_TOP})) integral_next = INTEGRAL_TOP;
    else                                                    integral_next = integral_sum[21:0];

  // Proportional path
  logic signed [25:0] proportional;
  logic signed [25:0] control;

  assign proportional = ($signed({1'b0, kp}) * tap_sum) <<< 8;
  assign control      = $signed({4'b0, integral_next}) + proportional;

  // Output IIR
  logic signed [33:0] iir;
  logic signed [33:0] iir_target;
  logic signed [33:0] iir_next;

  assign iir_target = $signed(control) <<< 8;
  assign iir_next   = iir + ((iir_target - iir) >>> iir_shift);

  // Feed, round and clamp
  logic signed [33:0] fed;
  logic signed [33:0] rounded;
  logic [9:0]         fine_next;

  assign fed     = iir_next + (34'(feed) <<< 14);
  assign rounded = (fed + 34'sd524288) >>> 20;

  always_comb
    if (rounded < 0)          fine_next = '0;
    else if (rounded > 1023)  fine_next = 10'd1023;
    else                      fine_next = rounded[9:0];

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
    end else if (run) begin
      integral <= integral_next;
      iir      <= iir_next;
      fine     <= fine_next;
    end

  assign integral_at_end = (integral == '0) || (integral == INTEGRAL_TOP);

endmodule
