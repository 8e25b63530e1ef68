// Reset: with clk running, no output of the loop core is ever x or z once reset
// is asserted, and every output of the digital top is known 1 us after reset with
// clk_mon held still
`timescale 1ns/1ps
module tb_reset;

  logic        clk = 0, rst_n = 1'bx;
  logic [3:0]  early = 4'bxxxx;
  logic [3:0]  mc, realign;
  logic [5:0]  coarse;
  logic [9:0]  fine, integral_code;
  logic        lock, acquire, overload;
  logic signed [3:0] tap_sum;
  int          failures = 0;
  bit          checking = 0;

  sscg_logic dut (
    .clk(clk), .rst_n(rst_n), .early(early),
    .start(1'b1), .realign_request(1'b0), .freeze(1'b0), .hold(1'b0), .slip(1'b0), .fir_mode(1'b1), .fraction(24'haaaaab), .dither_shift(5'd25), .threshold_width(2'd0), .feed(16'sd0),
    .coarse_preload(6'd33), .integral_preload(22'h200000), .gear_preload(1'b1),
    .kp_track(10'd80), .ki_track(10'd320), .kp_acquire(10'd160), .ki_acquire(10'd1023), .iir_shift(3'd2),
    .mc(mc), .realign(realign), .coarse(coarse), .fine(fine), .lock(lock), .acquire(acquire), .running(),
    .tap_sum(tap_sum), .integral_code(integral_code), .modulator_overload(overload)
  );

  always #8.333 clk = !clk;

  // Digital top, with clk_mon and tap 0 held still
  logic        pclk = 0, top_rst_n = 1'bx;
  logic [15:0] rdata;
  logic [3:0]  top_mc, top_realign;
  logic [5:0]  top_coarse;
  logic [9:0]  top_fine;
  logic        top_lock, top_loss, top_cal_fail, top_en;

  always #10 pclk = !pclk;

  sscg_digital top (
    .clk(clk), .clk_mon(1'b0), .pclk(pclk), .rst_n(top_rst_n), .early(4'b0101), .tap0(1'b0),
    .addr(6'h10), .wdata(16'h0000), .write(1'b0), .rdata(rdata),
    .mc(top_mc), .realign(top_realign), .coarse(top_coarse), .fine(top_fine),
    .lock(top_lock), .loss_of_lock(top_loss), .cal_fail(top_cal_fail), .en(top_en)
  );

  function automatic int unknown_outputs();
    int count = 0;
    if ((^rdata) === 1'bx)       count++;
    if ((^top_mc) === 1'bx)      count++;
    if ((^top_realign) === 1'bx) count++;
    if ((^top_coarse) === 1'bx)  count++;
    if ((^top_fine) === 1'bx)    count++;
    if (top_lock === 1'bx || top_lock === 1'bz) count++;
    if (top_loss === 1'bx || top_loss === 1'bz) count++;
    if (top_cal_fail === 1'bx || top_cal_fail === 1'bz) count++;
    if (top_en === 1'bx || top_en === 1'bz) count++;
    return count;
  endfunction

  initial begin
    int unknown;
    #30 top_rst_n = 0;
    #100 top_rst_n = 1;
    #1000;
    unknown = unknown_outputs();
    $display("reset_unknown_outputs = %0d", unknown);
    if (unknown > 0) begin
      $display("FAIL unknown outputs of the top with clk_mon still: mc %b realign %b coarse %b fine %b lock %b loss %b cal_fail %b en %b rdata %h",
               top_mc, top_realign, top_coarse, top_fine, top_lock, top_loss, top_cal_fail, top_en, rdata);
      failures++;
    end

    // clk_mon never starts: calibration gives up, and no output goes unknown on the way
    repeat (600) begin
      @(posedge clk); #1;
      if (unknown_outputs() > 0) begin
        $display("FAIL top output unknown at %0t", $time);
        failures++;
        break;
      end
    end
    if (top_cal_fail !== 1'b1 || top_lock !== 1'b0) begin
      $display("FAIL no cal_fail with clk_mon dead from the start");
      failures++;
    end
  end

  // Pseudo-random decisions once out of reset
  logic [15:0] noise = 16'hb1e5;
  always @(negedge clk) if (rst_n === 1'b1) begin
    noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    early = noise[3:0];
  end

  // tap_sum follows early directly, so it is checked only once early is known.
  // The reduction XOR stands in for $isunknown, which Icarus gets wrong on a
  // concatenation.
  always @(clk or mc or realign or coarse or fine or lock or acquire or integral_code or overload)
    if (checking && (^{mc, realign, coarse, fine, lock, acquire, integral_code, overload}) === 1'bx) begin
      $display("FAIL unknown output at %0t: mc %b realign %b coarse %b fine %b lock %b acquire %b code %b overload %b", $time, mc, realign,
               coarse, fine, lock, acquire, integral_code, overload);
      failures++;
    end

  initial begin
    // Clock runs with reset still unknown, then reset is asserted mid-cycle
    #40 rst_n = 0;
    #1 checking = 1;
    #100 early = 4'b0101;
    #100 rst_n = 1;
    repeat (300) begin
      @(posedge clk); #1;
      if ((^tap_sum) === 1'bx) begin
        $display("FAIL unknown tap sum"); failures++;
      end
    end
    // Reset again in the middle of a run
    #3 rst_n = 0;
    #50 rst_n = 1;
    repeat (100) @(posedge clk);
    while ($time < 12000) #100;

    $display("RESULT tb_reset %0d", failures);
    $finish;
  end

endmodule
