// Integral held after a dropout until the tap sum first changes sign, after the
// asynchronous freeze and after the synchronous hold
`timescale 1ns/1ps
module tb_pull_in;

  logic clk = 0, rst_n = 0;
  int   failures = 0;
  always #8.333 clk = !clk;

  logic [3:0] early = 4'b0000;
  logic       freeze = 0, hold = 0, start = 0;
  logic [3:0] mc, realign;
  logic [5:0] coarse;
  logic [9:0] fine, integral_code;
  logic       lock, acquire, overload;
  logic signed [3:0] tap_sum;

  sscg_logic dut (
    .clk(clk), .rst_n(rst_n), .early(early),
    .start(start), .realign_request(1'b0), .freeze(freeze), .hold(hold), .slip(1'b0), .fir_mode(1'b1), .fraction(24'haaaaab),
    .dither_shift(5'd25), .threshold_width(2'd0), .feed(16'sd0),
    .coarse_preload(6'd0), .integral_preload(22'h200000), .gear_preload(1'b0),
    .kp_track(10'd80), .ki_track(10'd320), .kp_acquire(10'd160), .ki_acquire(10'd1023), .iir_shift(3'd2),
    .mc(mc), .realign(realign), .coarse(coarse), .fine(fine), .lock(lock), .acquire(acquire), .running(),
    .tap_sum(tap_sum), .integral_code(integral_code), .modulator_overload(overload)
  );

  `include "check.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // A 10 us dropout: the hold is asserted at once and released through two flops
  task automatic dropout();
    #3 freeze = 1;
    #10000 freeze = 0;
    wait (dut.run);
    #1;
  endtask

  logic [21:0] held;
  logic [9:0]  held_fine;

  initial begin
    #20 rst_n = 1;
    cycles(4);

    // A cold start is not a pull-in: late taps move the integral from the first update
    start = 1;
    wait (dut.run);
    cycles(1);
    check(!dut.pulling, "pull-in set at a cold start");
    held = dut.integral;
    cycles(8);
    check(dut.integral == held + 22'(8 * 4 * 320), $sformatf("cold start: integral moved by %0d, not 8 x 4 x 320",
                                                            dut.integral - held));

    // Late taps through the return: the integral stays while the sum keeps its sign,
    // and moves again from the cycle after it turns
    dropout();
    check(dut.pulling, "no pull-in after a dropout");
    held = dut.integral;
    cycles(40);
    check(dut.integral == held, "integral moved while the late taps were slewed out");
    early = 4'b1111;
    cycles(1);
    check(!dut.pulling, "pull-in still on after the sum turned negative");
    held = dut.integral;
    cycles(4);
    check(dut.integral == held - 22'(4 * 4 * 320), $sformatf("after the turn: integral moved by %0d, not -4 x 4 x 320",
                                                             $signed(dut.integral - held)));

    // Early taps through the return, then a turn to late
    dropout();
    held = dut.integral;
    cycles(40);
    check(dut.integral == held, "integral moved while the early taps were slewed out");
    early = 4'b0000;
    cycles(1);
    held = dut.integral;
    cycles(4);
    check(dut.integral == held + 22'(4 * 4 * 320), "the integral does not move up after the turn to late");

    // A sum that never turns releases the integral after 255 running cycles
    dropout();
    held = dut.integral;
    cycles(254);
    check(dut.pulling && dut.integral == held, "pull-in released early");
    cycles(2);
    check(!dut.pulling, "pull-in still on after 256 cycles");
    held = dut.integral;
    cycles(4);
    check(dut.integral == held + 22'(4 * 4 * 320), "no integral after the time-out");

    // The synchronous hold keeps the codes from the first edge that sees it, and pulls in alike
    @(posedge clk) #1 hold = 1;
    held = dut.integral;
    held_fine = fine;
    cycles(20);
    check(dut.integral == held && fine == held_fine, "the codes moved under the synchronous hold");
    check(realign == 4'b1111 && !dut.run, "the dividers not held under the synchronous hold");
    hold = 0;
    wait (dut.run);
    #1 check(dut.pulling, "no pull-in after the synchronous hold");
    held = dut.integral;
    cycles(40);
    check(dut.integral == held, "integral moved after the synchronous hold while the late taps were slewed out");

    // Reset clears it
    dropout();
    #3 rst_n = 0;
    #40 rst_n = 1;
    cycles(3);
    check(!dut.pulling, "pull-in survives reset");

    $display("RESULT tb_pull_in %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL time-out");
    $display("RESULT tb_pull_in 1");
    $finish;
  end

endmodule
