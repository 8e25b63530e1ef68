// Swing mean: the mean of a long first swing, a first swing under 128 cycles, a stretch that must end turning the sum the same way, one load only
`timescale 1ns/1ps

module tb_swing_mean;

  logic clk = 0, rst_n = 0;
  int   failures = 0;
  always #8.333 clk = !clk;
  `include "check.svh"

  logic               clear = 1, active = 0, reversal = 0, positive = 0;
  logic signed [19:0] control = 0;
  logic               load;
  logic [21:0]        value;
  int                 loads = 0;

  swing_mean dut (
    .clk(clk), .rst_n(rst_n), .clear(clear), .active(active), .reversal(reversal), .positive(positive),
    .control(control), .load(load), .value(value)
  );

  always @(negedge clk) if (load) loads++;

  // One cycle of the swing: control in LSB, and whether the sum reverses
  task automatic step(input real lsb, input bit reverse, input bit turns_positive = 0);
    @(negedge clk);
    control  = 20'(int'(lsb * 64));
    reversal = reverse;
    positive = turns_positive;
    active   = 1;
  endtask

  task automatic wait_load(output logic [21:0] got);
    int waited = 0;
    @(negedge clk);
    reversal = 0;
    while (!load && waited < 64) begin
      @(posedge clk);
      #1;
      waited++;
    end
    got = value;
    @(negedge clk);
  endtask

  logic [21:0] got;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1;
    @(negedge clk);
    clear = 0;

    // A first swing, a ramp of 150 cycles from 500 LSB, ends on a reversal: mean 574.5 LSB
    for (int n = 0; n < 150; n++) step(500 + n, 0);
    step(650, 1);
    wait_load(got);
    check(loads == 1, "the first swing of 150 cycles is loaded once");
    check(got == 22'(int'(574.5 * 4096)), $sformatf("mean of the ramp 574.5 LSB, got %0.3f", got / 4096.0));

    // Loaded once only
    for (int n = 0; n < 80; n++) step(300, n == 70);
    repeat (40) @(posedge clk);
    check(loads == 1, "no second load before clear");

    // A first swing of 100 cycles starts the count again at its reversal, and the stretch runs on through a
    // reversal the other way to the next one that turns the sum the same way
    clear  = 1;
    active = 0;
    @(negedge clk);
    clear = 0;
    loads = 0;
    for (int n = 0; n < 100; n++) step(100, 0);
    step(700, 1, 1);
    for (int n = 0; n < 29; n++) step(n % 2 ? 710 : 690, 0);
    step(700, 1, 0);
    for (int n = 0; n < 29; n++) step(n % 2 ? 690 : 710, 0);
    step(700, 1, 0);
    for (int n = 0; n < 39; n++) step(700, 0);
    check(loads == 0, "no load on a reversal that turns the sum the other way");
    step(0, 1, 1);
    wait_load(got);
    check(loads == 1, "the stretch after the short swing is loaded");
    check(got == 22'(int'(700.0 * 4096)), $sformatf("mean of the stretch, got %0.3f", got / 4096.0));

    // A negative control counts as zero
    clear  = 1;
    active = 0;
    @(negedge clk);
    clear = 0;
    loads = 0;
    for (int n = 0; n < 128; n++) step(n < 64 ? -20 : 40, 0);
    step(0, 1);
    wait_load(got);
    check(got == 22'(20 * 4096), $sformatf("negative control counted as zero, mean 20 LSB, got %0.3f", got / 4096.0));

    $display("RESULT tb_swing_mean %0d", failures);
    $finish;
  end

endmodule
