// d_cosim wrapper around sscg_logic, simulation only
module sscg_cosim (
  input  wire [6:0]  din,
  output wire [29:0] dout
);

  // vlnggen maps the first node of each A-line vector to its MSB, so the
  // vectors are laid out MSB first in A-line order.
  // A-line order: clk rst_n early0..3 tap0
  wire       clk   = din[6];
  wire       rst_n = din[5];
  wire [3:0] early = {din[1], din[2], din[3], din[4]};
  wire       tap0  = din[0];

  // Preloads and settings, defaults overridden by preload.mem
  reg [31:0] preload [0:11];

  initial begin
    preload[0]  = 32'h0;       // coarse code
    preload[1]  = 32'h200000;  // integral code, 10 integer and 12 fraction bits
    preload[2]  = 32'h0;       // gear, 1 = acquisition
    preload[3]  = 32'haaaaab;  // modulator input fraction
    preload[4]  = 32'h1;       // FIR mode
    preload[5]  = 32'd56;      // kp tracking, 1/16 LSB
    preload[6]  = 32'd64;      // ki tracking, 1/4096 LSB
    preload[7]  = 32'd112;     // kp acquisition
    preload[8]  = 32'd256;     // ki acquisition
    preload[9]  = 32'd3;       // IIR shift
    preload[10] = 32'd25;      // modulator dither, +-2^-shift
    preload[11] = 32'd0;       // two-point feed, 1/64 LSB
    $readmemh("preload.mem", preload);
  end

  wire [3:0] mc, realign;
  wire [5:0] coarse;
  wire [9:0] fine, integral_code;
  wire       lock, acquire, overload, slip;
  wire [3:0] tap_sum;

  // Slip check on divider 0's output, as in the digital top
  slip_check u_slip_check (
    .clk   (clk),
    .tap0  (tap0),
    .rst_n (rst_n),
    .hold  (realign[0]),
    .slip  (slip)
  );

  sscg_logic logic_core (
    .clk                (clk),
    .rst_n              (rst_n),
    .early              (early),
    .start              (1'b1),
    .realign_request    (1'b0),
    .freeze             (1'b0),
    .hold               (1'b0),
    .slip               (slip),
    .fir_mode           (preload[4][0]),
    .fraction           (preload[3][23:0]),
    .dither_shift       (preload[10][4:0]),
    // Threshold dither off: the ten-cycle step is judged against a model run without it
    .threshold_width    (2'd0),
    .feed               (preload[11][15:0]),
    .coarse_preload     (preload[0][5:0]),
    .integral_preload   (preload[1][21:0]),
    .gear_preload       (preload[2][0]),
    .kp_track           (preload[5][9:0]),
    .ki_track           (preload[6][9:0]),
    .kp_acquire         (preload[7][9:0]),
    .ki_acquire         (preload[8][9:0]),
    .iir_shift          (preload[9][2:0]),
    .mc                 (mc),
    .realign            (realign),
    .coarse             (coarse),
    .fine               (fine),
    .lock               (lock),
    .acquire            (acquire),
    .running            (),
    .tap_sum            (tap_sum),
    .integral_code      (integral_code),
    .modulator_overload (overload)
  );

  // A-line order: mc0..3 realign0..3 coarse0..5 fine0..9 lock acquire tap_sum0..3
  function [29:0] reverse30(input [29:0] value);
    integer i;
    for (i = 0; i < 30; i = i + 1) reverse30[i] = value[29 - i];
  endfunction

  // Realign held through reset
  // The simulated logic applies its asynchronous reset only on an edge of rst_n, and a run begins
  // with rst_n already low, so the held level is given here. Without it the operating point has every
  // divider's release low, and the hold flops and the dividers' storage nodes have no one DC state.
  wire [3:0] realign_held = realign | {4{!rst_n}};

  assign dout = reverse30({tap_sum, acquire, lock, fine, coarse, realign_held, mc});

endmodule
