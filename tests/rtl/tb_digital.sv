// Digital top around a behavioural DCO: cold lock with band search and fine-step
// calibration, spreading with a mistrimmed feed, a 10 us reference dropout and
// relock, a monitor reading, and the DCO stopping with lock up
`timescale 1ns/1ps
`include "dco_plant.svh"
module tb_digital;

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

  `include "host_port.svh"

  `include "check.svh"

  // Lock held from the first rise until the end of the run
  realtime lock_rise = 0;
  bit      lock_checked = 0, lock_dropped = 0;
  always @(lock) begin
    if (lock && lock_rise == 0) lock_rise = $realtime;
    if (!lock && lock_checked) lock_dropped = 1;
  end

  logic [15:0] value;
  realtime     start_ns, fall_ns, back_ns;
  logic [9:0]  fine_before;
  logic        gear_before;
  int          expected;
  real         ideal_trim;
  real         mistrim [2] = '{0.9, 1.1};
  logic [19:0] trim_set;

  initial begin
    #1 rst_n = 0;
    #25 rst_n = 1;

    // Cold lock with the default settings, spreading on
    wait (lock || cal_fail);
    check(!cal_fail, "calibration failed");
    $display("cold_lock_us = %0.2f", lock_rise / 1000.0);
    check(lock_rise / 1000.0 < 25.0, "cold lock over 25 us");
    host_read(6'h11, value);
    $display("band = %0d", value[5:0]);
    check(plant.base_hz + value[5:0] * plant.coarse_step_hz > 1.56e9
          && plant.base_hz + value[5:0] * plant.coarse_step_hz < 1.64e9, "band outside 1.56 to 1.64 GHz");
    host_read(6'h12, value);
    $display("fine_span_counts = %0d", value[7:0]);
    expected = int'(1023.0 * plant.fine_step_hz / 16.0 * 150.0 * 16.666e-9);
    check(value[7:0] >= expected - 1 && value[7:0] <= expected + 1, $sformatf("fine span %0d, expected %0d", value[7:0], expected));

    // Spreading with the feed 10 % off either way: lock holds, and the
    // background trim moves the feed back towards the plant's own scale
    lock_checked = 1;
    ideal_trim = 613800.0 / (1023.0 * plant.fine_step_hz / 16.0 * 150.0 * 16.666e-9);
    foreach (mistrim[i]) begin
      wait (dut.top);
      trim_set = 20'(int'(ideal_trim * mistrim[i]));
      #1 force dut.feed_trim = trim_set;
      @(posedge clk) #1 release dut.feed_trim;
      repeat (3) begin
        @(posedge clk);
        wait (dut.top);
      end
      #1 $display("feed trim from %0.0f %% of the plant's scale: %0d to %0d", 100.0 * mistrim[i], trim_set, dut.feed_trim);
      check(mistrim[i] < 1.0 ? dut.feed_trim > trim_set : dut.feed_trim < trim_set, "feed trim moved the wrong way");
    end
    check(!lock_dropped, "lock fell while spreading");
    $display("fine_now = %0d", fine);

    // Dropout of 10 us
    @(posedge clk) #2 reference_running = 0;
    start_ns    = $realtime;
    fine_before = fine;
    gear_before = dut.acquire;
    lock_checked = 0;
    wait (!lock);
    fall_ns = $realtime;
    #1;
    $display("lock_fall_after_dropout_ns = %0.1f", fall_ns - start_ns);
    check(fall_ns - start_ns < 200.0, "lock fell later than 0.2 us after the dropout");
    check(loss_of_lock, "no loss of lock on a dropout");
    #2000 host_read(6'h10, value);
    check(value[3] && !value[0], "status during the dropout does not show it");
    #7950;
    reference_running = 1;
    back_ns = $realtime;
    repeat (6) @(posedge clk);
    check(fine == fine_before, "fine code moved before realignment");
    check(dut.acquire == gear_before, "gear changed over the dropout");
    wait (lock);
    #1 $display("relock_us = %0.2f", ($realtime - back_ns) / 1000.0);
    check(($realtime - back_ns) / 1000.0 < 3.0, "relock over 3 us");
    check(!loss_of_lock, "loss of lock still up after relock");

    // Monitor with spreading off: a 2048-cycle gate, asked for at the
    // triangle's bottom, which starts at once while the triangle is still
    host_write(6'h01, 16'h0152);
    host_write(6'h00, 16'h0001);
    do host_read(6'h10, value); while (value[6] || value[7]);
    $display("spreading_off_at_us = %0.2f", $realtime / 1000.0);
    #3000;
    host_write(6'h00, 16'h0002);
    wait (dut.host_owns);
    wait (!dut.host_owns);
    repeat (40) @(posedge pclk);
    host_read(6'h16, value);
    expected = int'(plant.frequency_hz() / 16.0 * 2048.0 * 16.666e-9);
    $display("monitor_count = %0d expected = %0d", value, expected);
    check(value >= expected - 3 && value <= expected + 3, "monitor count off by more than 3");
    host_read(6'h17, value);
    check(!value[4] && !value[5], "monitor reading void or timed out");

    // The DCO stops with lock up: clk_mon cannot lower its own lock output
    check(lock, "no lock before the DCO stops");
    plant.running = 0;
    start_ns = $realtime;
    while (lock && $realtime - start_ns < 2000.0) #10;
    $display("lock_fall_after_dco_stop_ns = %0.1f", $realtime - start_ns);
    #1 check(!lock && loss_of_lock, "lock not down or loss of lock not up after the DCO stopped");

    $display("RESULT tb_digital %0d", failures);
    $finish;
  end

  initial begin
    #600000;
    $display("FAIL time-out");
    $display("RESULT tb_digital 1");
    $finish;
  end

endmodule
