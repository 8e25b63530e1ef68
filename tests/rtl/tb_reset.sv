// Reset: with clk running, no output is ever x or z once reset is asserted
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
    .start(1'b1), .realign_request(1'b0), .freeze(1'b0), .slip(1'b0), .fir_mode(1'b1), .fraction(24'haaaaab), .dither_shift(5'd25), .feed(16'sd0),
    .coarse_preload(6'd33), .integral_preload(22'h200000), .gear_preload(1'b1),
    .kp_track(10'd80), .ki_track(10'd320), .kp_acquire(10'd160), .ki_acquire(10'd1023), .iir_shift(3'd2),
    .mc(mc), .realign(realign), .coarse(coarse), .fine(fine), .lock(lock), .acquire(acquire), .running(),
    .tap_sum(tap_sum), .integral_code(integral_code), .modulator_overload(overload)
  );

  always #8.333 clk = !clk;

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

    $display("RESULT tb_reset %0d", failures);
    $finish;
  end

endmodule
