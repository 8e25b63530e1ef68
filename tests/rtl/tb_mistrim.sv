// Lock detector with the two-point feed 20 % off either way, the trim held:
// relock after dropouts in the middle of a ramp, and lock held over two periods
`timescale 1ns/1ps
`include "dco_plant.svh"
module tb_mistrim;

  logic        clk = 0, pclk = 0, rst_n = 1'bx;
  logic [5:0]  addr = 0;
  logic [15:0] wdata = 0, rdata;
  logic        write = 0;
  logic [3:0]  early, mc, realign;
  logic [5:0]  coarse;
  logic [9:0]  fine;
  logic        clk_mon, tap0, lock, loss_of_lock, cal_fail, en;
  bit          reference_running = 1;
  int          failures = 0;

  dco_plant plant (
    .clk(clk), .mc(mc), .realign(realign), .coarse(coarse), .fine(fine),
    .early(early), .clk_mon(clk_mon), .tap0(tap0)
  );

  sscg_digital dut (
    .clk(clk), .clk_mon(clk_mon), .pclk(pclk), .rst_n(rst_n), .early(early), .tap0(tap0),
    .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
    .mc(mc), .realign(realign), .coarse(coarse), .fine(fine),
    .lock(lock), .loss_of_lock(loss_of_lock), .cal_fail(cal_fail), .en(en)
  );

  always #8.333 if (reference_running) clk = !clk; else clk = clk;
  always #10 pclk = !pclk;

  `include "check.svh"

  // Lock falls counted only while no dropout is under way
  int falls = 0;
  bit watching = 0;
  always @(negedge lock) if (watching) falls++;

  real     scales [2] = '{0.8, 1.2};
  real     ideal_trim;
  realtime back;

  initial begin
    foreach (scales[i]) begin
      #1 rst_n = 0;
      #25 rst_n = 1;
      ideal_trim = 613800.0 / (1023.0 * plant.fine_step_hz / 16.0 * 150.0 * 16.666e-9);
      wait (dut.scaled);
      @(posedge clk) #1 force dut.feed_trim = 20'(int'(ideal_trim * scales[i]));
      wait (lock);
      watching = 1;
      falls = 0;

      for (int k = 0; k < 3; k++) begin
        wait (dut.top);
        repeat (501 + 300 * k) @(posedge clk);
        watching = 0;
        #1 reference_running = 0;
        #10000 reference_running = 1;
        back = $realtime;
        wait (lock);
        $display("feed at %0.0f %%: relock at offset %0d after %0.2f us", 100.0 * scales[i], dut.offset, ($realtime - back) / 1000.0);
        check(($realtime - back) / 1000.0 < 3.0, "relock over 3 us with the feed mistrimmed");
        watching = 1;
      end

      #70000;
      check(falls == 0, $sformatf("lock fell %0d times over two periods with the feed at %0.0f %%", falls, 100.0 * scales[i]));
      watching = 0;
      release dut.feed_trim;
    end

    $display("RESULT tb_mistrim %0d", failures);
    $finish;
  end

  initial begin
    #800000;
    $display("FAIL time-out");
    $display("RESULT tb_mistrim 1");
    $finish;
  end

endmodule
