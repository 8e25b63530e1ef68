// Band search and fine-step calibration on a behavioural DCO: bands 4 % off either
// way, targets out of reach, clk_mon stopping at the third trial, a dropout inside
// each search trial's gate, and reruns when the loop cannot hold the band
`timescale 1ns/1ps
`include "dco_plant.svh"
module tb_band_search;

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

  // Lock must never be claimed while cal_fail is up
  always @(posedge clk) if (lock && cal_fail) begin
    $display("FAIL lock with cal_fail at %0t", $time);
    failures++;
  end

  localparam real TARGET_HZ = (26.0 + 2.0 / 3.0) / 16.666e-9;

  task automatic restart(input real base_hz, input real coarse_step_hz, input real fine_step_hz);
    rst_n = 0;
    plant.running        = 1;
    plant.base_hz        = base_hz;
    plant.coarse_step_hz = coarse_step_hz;
    plant.fine_step_hz   = fine_step_hz;
    #100 rst_n = 1;
  endtask

  // Waits for lock or cal_fail, with a limit in microseconds
  task automatic settle(input real limit_us, output bit locked, output real took_us);
    realtime started = $realtime;
    locked = 0;
    while (!lock && !cal_fail && $realtime - started < limit_us * 1000.0) #100;
    locked  = lock;
    took_us = ($realtime - started) / 1000.0;
  endtask

  function automatic real band_hz(input int code);
    return plant.base_hz + real'(code) * plant.coarse_step_hz;
  endfunction

  logic [15:0] value;
  bit          locked;
  real         took_us;
  real         bases [2] = '{1.4485e9 * 1.04, 1.4485e9 * 0.96};
  int          drifts;

  initial begin
    #1 rst_n = 0;

    // Bands 4 % off either way: the search lands within 1.5 % and locks
    foreach (bases[i]) begin
      restart(bases[i], 4.9e6, 112.0e3);
      settle(40.0, locked, took_us);
      host_read(6'h11, value);
      $display("bands %s: band = %0d band_error_pct = %0.2f cold_lock_us = %0.2f", i ? "low" : "high",
               value[5:0], 100.0 * (band_hz(value[5:0]) / TARGET_HZ - 1.0), took_us);
      check(locked, "no lock with the bands 4 % off");
      check(band_hz(value[5:0]) / TARGET_HZ - 1.0 < 0.015 && band_hz(value[5:0]) / TARGET_HZ - 1.0 > -0.015,
            "band more than 1.5 % from the target");
      check(fine > 10'd100 && fine < 10'd923, "fine code near an end after the search");
    end

    // A coarse step of 2.5 MHz and a fine step of 70 kHz: the span follows
    restart(1.4485e9 * 1.02, 2.5e6, 70.0e3);
    settle(40.0, locked, took_us);
    host_read(6'h12, value);
    $display("small steps: fine_span_counts = %0d cold_lock_us = %0.2f", value[7:0], took_us);
    check(locked, "no lock with small steps");
    check(value[7:0] >= 10 && value[7:0] <= 12, "fine span not about 11 counts at 70 kHz");

    // Targets out of reach, too slow at coarse 63 and too fast at coarse 0
    restart(1.20e9, 4.9e6, 112.0e3);
    settle(40.0, locked, took_us);
    $display("out of reach, slow: cal_fail = %0d after %0.2f us", cal_fail, took_us);
    check(cal_fail && !locked, "no cal_fail with the target above the top band");
    restart(1.72e9, 4.9e6, 112.0e3);
    settle(40.0, locked, took_us);
    $display("out of reach, fast: cal_fail = %0d after %0.2f us", cal_fail, took_us);
    check(cal_fail && !locked, "no cal_fail with the target below the bottom band");

    // clk_mon stops at the third trial
    restart(1.4485e9, 4.9e6, 112.0e3);
    wait (dut.u_calibration.bit_index == 3'd3);
    plant.running = 0;
    settle(40.0, locked, took_us);
    $display("clk_mon stopped: cal_fail = %0d after %0.2f us", cal_fail, took_us);
    check(cal_fail && !locked, "no cal_fail with clk_mon stopped");

    // A 10 us dropout inside each trial's gate in turn, at a different point
    // of the gate each time: void, search again, lock
    for (int trial = 0; trial < 6; trial++) begin
      restart(1.4485e9, 4.9e6, 112.0e3);
      wait (dut.u_calibration.bit_index == 3'(5 - trial) && dut.monitor_gate);
      #(50 + 173 * trial) reference_running = 0;
      #10000 reference_running = 1;
      settle(40.0, locked, took_us);
      host_read(6'h11, value);
      $display("dropout in trial %0d: voids = %0d band = %0d locked = %0d", trial + 1, value[15:12], value[5:0], locked);
      check(value[15:12] >= 1, "the gate under the dropout was not void");
      check(locked, "no lock after a void gate");
      check(band_hz(value[5:0]) / TARGET_HZ - 1.0 < 0.015 && band_hz(value[5:0]) / TARGET_HZ - 1.0 > -0.015,
            "band more than 1.5 % off after a void gate");
    end

    // The DCO drifts 3 % after lock: the fine code runs to its end and the search runs again
    restart(1.4485e9, 4.9e6, 112.0e3);
    settle(40.0, locked, took_us);
    plant.base_hz = plant.base_hz * 0.97;
    #40000;
    settle(40.0, locked, took_us);
    host_read(6'h11, value);
    $display("drift: failures = %0d band = %0d locked = %0d", value[9:8], value[5:0], locked);
    check(value[9:8] == 2'd1 && locked, "no second search after the fine code ran to its end");

    // Drifting again after every search: the third failed search sets cal_fail
    drifts = 0;
    restart(1.4485e9, 4.9e6, 112.0e3);
    fork
      forever begin
        @(posedge dut.loop_ready);
        plant.base_hz = plant.base_hz * ((drifts % 2) ? 1.05 : 0.95);
        drifts++;
      end
      begin
        #400000;
      end
      begin
        wait (cal_fail);
      end
    join_any
    disable fork;
    host_read(6'h11, value);
    $display("repeated drift: cal_fail = %0d searches = %0d", cal_fail, drifts);
    check(cal_fail && drifts == 3, "cal_fail not after the third failed search");

    $display("RESULT tb_band_search %0d", failures);
    $finish;
  end

endmodule
