// Lock detector: 64 cycles in the window, loss on one-sided sums and a saturated code
`timescale 1ns/1ps
module tb_lock;

  logic        clk = 0, rst_n = 0;
  logic [3:0]  early = 4'b0011;
  logic        start = 1, realign_request = 0;
  logic [9:0]  ki = 0;
  logic [21:0] preload = 22'h200000;
  logic [3:0]  mc, realign;
  logic [5:0]  coarse;
  logic [9:0]  fine, integral_code;
  logic        lock, acquire, overload;
  logic signed [3:0] tap_sum;
  int          failures = 0;
  int          run_edges = 0;

  sscg_logic dut (
    .clk(clk), .rst_n(rst_n), .early(early),
    .start(start), .realign_request(realign_request), .fir_mode(1'b1), .fraction(24'haaaaab), .dither_shift(5'd25), .feed(16'sd0),
    .coarse_preload(6'd0), .integral_preload(preload), .gear_preload(1'b0),
    .kp_track(10'd80), .ki_track(ki), .kp_acquire(10'd160), .ki_acquire(10'd1023), .iir_shift(3'd2),
    .mc(mc), .realign(realign), .coarse(coarse), .fine(fine), .lock(lock), .acquire(acquire),
    .tap_sum(tap_sum), .integral_code(integral_code), .modulator_overload(overload)
  );

  always #8.333 clk = !clk;


  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  task automatic restart();
    @(negedge clk) start = 0;
    @(negedge clk) start = 1;
    wait (dut.run);
    @(negedge clk) run_edges = 0;
  endtask

  // Edges at which the loop ran, counted from the last restart
  task automatic until_edges(input int count);
    while (run_edges < count) begin
      @(posedge clk);
      if (dut.run) run_edges++;
    end
    #1;
  endtask

  initial begin
    #20 rst_n = 1;

    // Steady code, balanced taps: lock on the 64th cycle and not before
    restart();
    until_edges(63);
    check(!lock, "lock before 64 cycles");
    until_edges(64);
    check(lock, "no lock after 64 cycles");

    // One-sided sum: lock holds for 31 cycles and falls on the 32nd
    early = 4'b0000;
    until_edges(64 + 31);
    check(lock, "lock lost before 32 one-sided cycles");
    until_edges(64 + 32);
    check(!lock, "lock held after 32 one-sided cycles");

    // The same with all taps early, after a fresh lock
    early = 4'b0011;
    restart();
    until_edges(64);
    check(lock, "no relock");
    early = 4'b1111;
    until_edges(64 + 31);
    check(lock, "lock lost before 32 early cycles");
    until_edges(64 + 32);
    check(!lock, "lock held after 32 early cycles");

    // A one-sided run broken by a mixed sum restarts the count
    early = 4'b0011;
    restart();
    until_edges(64);
    for (int i = 0; i < 4; i++) begin
      early = 4'b0000;
      until_edges(64 + 30 * i + 29);
      early = 4'b0001;
      until_edges(64 + 30 * i + 30);
    end
    check(lock, "lock lost on broken one-sided runs");

    // A wandering code never stays in the window
    early = 4'b0001;
    ki = 1020;
    restart();
    until_edges(200);
    check(!lock, "lock with the code leaving the window");

    // A saturated code never locks
    early = 4'b0011;
    ki = 0;
    preload = 22'h3fffff;
    restart();
    until_edges(200);
    check(!lock, "lock with the code at its end");

    $display("RESULT tb_lock %0d", failures);
    $finish;
  end

endmodule
