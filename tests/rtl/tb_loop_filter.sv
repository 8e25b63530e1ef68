// Loop filter: sign through the tap sum, gains, IIR step and clamps
`timescale 1ns/1ps
module tb_loop_filter;

  logic clk = 0, rst_n = 0;
  int   failures = 0;
  always #8.333 clk = !clk;

  // Loop filter alone
  logic              load = 1, run = 0;
  logic signed [3:0] sum = 0;
  logic [9:0]        kp = 0, ki = 0;
  logic [2:0]        shift = 0;
  logic signed [15:0] feed = 0;
  logic [21:0]       preload = 22'h200000;
  logic [21:0]       integral;
  logic              at_end;
  logic [9:0]        fine;

  loop_filter filter (
    .clk(clk), .rst_n(rst_n), .load(load), .run(run), .tap_sum(sum),
    .kp(kp), .ki(ki), .iir_shift(shift), .feed(feed), .integral_preload(preload),
    .integral(integral), .integral_at_end(at_end), .fine(fine)
  );

  // Whole logic, for the sign from early[3:0]
  logic [3:0] early = 4'b0000;
  logic [3:0] mc, realign;
  logic [5:0] coarse;
  logic [9:0] top_fine, integral_code;
  logic       lock, acquire, overload;
  logic signed [3:0] tap_sum;

  sscg_logic dut (
    .clk(clk), .rst_n(rst_n), .early(early),
    .start(1'b1), .realign_request(1'b0), .freeze(1'b0), .hold(1'b0), .slip(1'b0), .fir_mode(1'b1), .fraction(24'haaaaab),
    .dither_shift(5'd25), .threshold_width(2'd0), .feed(16'sd0),
    .coarse_preload(6'd0), .integral_preload(22'h200000), .gear_preload(1'b0),
    .kp_track(10'd80), .ki_track(10'd320), .kp_acquire(10'd160), .ki_acquire(10'd1023), .iir_shift(3'd2),
    .mc(mc), .realign(realign), .coarse(coarse), .fine(top_fine), .lock(lock), .acquire(acquire), .running(),
    .tap_sum(tap_sum), .integral_code(integral_code), .modulator_overload(overload)
  );

  `include "check.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic reload(input logic [21:0] value);
    @(negedge clk) begin load = 1; run = 0; preload = value; end
    cycles(1);
    @(negedge clk) begin load = 0; run = 1; end
  endtask

  initial begin
    logic [9:0] first_fine;

    #20 rst_n = 1;
    cycles(2);

    // Tap sum from the four decisions
    early = 4'b0000; #1 check(tap_sum == 4,  "sum of four late taps");
    early = 4'b0001; #1 check(tap_sum == 2,  "sum with tap 0 early");
    early = 4'b0111; #1 check(tap_sum == -2, "sum with taps 0 to 2 early");
    early = 4'b1111; #1 check(tap_sum == -4, "sum of four early taps");

    // Late taps raise fine, early taps lower it
    early = 4'b0000;
    wait (dut.run);
    first_fine = top_fine;
    cycles(40);
    check(top_fine > first_fine + 20 && integral_code > 512, "late taps raise fine");
    early = 4'b1111;
    cycles(80);
    check(top_fine < first_fine - 20 && integral_code < 512, "early taps lower fine");

    // Proportional step, IIR off: +4 at kp = 5 LSB gives +20 at once
    kp = 80; ki = 0; shift = 0;
    reload(22'h200000);
    sum = 4;
    cycles(1);
    check(fine == 532 && integral == 22'h200000, $sformatf("proportional step, fine = %0d", fine));
    sum = -4;
    cycles(1);
    check(fine == 492, $sformatf("proportional step down, fine = %0d", fine));

    // Integral below one LSB a cycle: ki = 16/4096 and a sum of 4 take 64 cycles an LSB
    kp = 0; ki = 16;
    reload(22'h200000);
    sum = 4;
    cycles(63);
    check(integral == 22'h200000 + 4032 && fine == 513, $sformatf("integral after 63 cycles %h", integral));
    cycles(1);
    check(integral == 22'h201000, $sformatf("integral after 64 cycles %h", integral));

    // Finest integral step: ki = 1 and a sum of -1 take 4096 cycles an LSB
    kp = 0; ki = 1;
    reload(22'h200000);
    sum = -1;
    cycles(2048);
    check(integral == 22'h200000 - 2048 && fine == 512, $sformatf("fine integral after 2048 cycles %h", integral));
    cycles(2049);
    check(fine == 511, $sformatf("fine integral after 4097 cycles, fine = %0d", fine));

    // Two-point feed after the IIR: +10.5 LSB moves fine at once and leaves the integral alone
    kp = 0; ki = 0; shift = 3;
    reload(22'h200000);
    sum = 0;
    feed = 16'sd672;
    cycles(1);
    check(fine == 523 && integral == 22'h200000, $sformatf("feed up, fine = %0d", fine));
    feed = -16'sd640;
    cycles(1);
    check(fine == 502, $sformatf("feed down, fine = %0d", fine));
    feed = 0;

    // IIR with shift 2: a step of 64 LSB moves a quarter of the way a cycle
    kp = 256; ki = 0; shift = 2;
    reload(22'h200000);
    sum = 4;
    cycles(1);
    check(fine == 512 + 16, $sformatf("IIR first cycle, fine = %0d", fine));
    cycles(1);
    check(fine == 512 + 28, $sformatf("IIR second cycle, fine = %0d", fine));
    cycles(40);
    check(fine == 512 + 64, $sformatf("IIR settled, fine = %0d", fine));

    // IIR with the default shift 3: an eighth of the way a cycle
    kp = 256; ki = 0; shift = 3;
    reload(22'h200000);
    sum = 4;
    cycles(1);
    check(fine == 512 + 8, $sformatf("IIR shift 3 first cycle, fine = %0d", fine));
    cycles(1);
    check(fine == 512 + 15, $sformatf("IIR shift 3 second cycle, fine = %0d", fine));
    cycles(60);
    check(fine == 512 + 64, $sformatf("IIR shift 3 settled, fine = %0d", fine));

    // Clamp at the top: no wrap, integral held at its end
    kp = 1023; ki = 1023; shift = 0;
    reload({10'd1015, 12'd0});
    sum = 4;
    cycles(1);
    check(fine == 1023, $sformatf("clamp top, fine = %0d", fine));
    cycles(20);
    check(fine == 1023 && integral == 22'h3fffff && at_end, "held at the top");

    // Clamp at the bottom
    reload({10'd8, 12'd0});
    sum = -4;
    cycles(1);
    check(fine == 0, $sformatf("clamp bottom, fine = %0d", fine));
    cycles(20);
    check(fine == 0 && integral == 0 && at_end, "held at the bottom");

    $display("RESULT tb_loop_filter %0d", failures);
    $finish;
  end

endmodule
