// Register block through the digital top: reset values, reserved addresses, refused out-of-range
// settings, torn writes, settings applied whole at the triangle's top, the
// triangle's period and depth, and a FIR-mode change that realigns
`timescale 1ns/1ps
`include "dco_plant.svh"
module tb_registers;

  logic        clk = 0, pclk = 0, rst_n = 1'bx;
  logic [5:0]  addr = 0;
  logic [15:0] wdata = 0, rdata;
  logic        write = 0;
  logic [3:0]  early, mc, realign;
  logic [5:0]  coarse;
  logic [9:0]  fine;
  logic        clk_mon, tap0, lock, loss_of_lock, cal_fail, en;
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

  always #8.333 clk = !clk;
  always #13.1 pclk = !pclk;

  `include "host_port.svh"

  `include "check.svh"

  // Every value the modulator sees must be a whole setting, old or new
  logic [23:0] ratio_old = 24'haaaaab, ratio_new = 24'haaaaab;
  always @(posedge clk) #1 if (rst_n === 1'b1 && dut.ratio !== ratio_old && dut.ratio !== ratio_new) begin
    $display("FAIL torn ratio %h reached the loop (old %h, new %h)", dut.ratio, ratio_old, ratio_new);
    failures++;
  end

  task automatic apply_and_wait();
    logic [15:0] status;
    host_write(6'h00, 16'h0001);
    do host_read(6'h10, status); while (status[6] || status[7]);
  endtask

  task automatic expect_refused(input string name, input logic [2:0] causes);
    logic [15:0] status;
    host_write(6'h00, 16'h0001);
    repeat (4) @(posedge pclk);
    host_read(6'h10, status);
    check(status[9] && status[12:10] == causes, $sformatf("%s not refused for the right cause (status %h)", name, status));
    host_write(6'h00, 16'h0008);
  endtask

  logic        top_seen;
  always @(posedge clk) top_seen <= dut.top;

  logic [15:0] value;
  logic [23:0] peak;
  int          cycles, tops [$];
  int          defaults [16] = '{0, 16'h0113, 16'haaab, 16'h00aa, 8738, 1000, 86, 76, 112, 1023,
                                 16'h0824, 2047, 32, 0, 16'h0020, 16'h0f0f};

  initial begin
    #1 rst_n = 0;
    #100 rst_n = 1;

    // Reset values
    for (int a = 1; a < 16; a++) begin
      host_read(6'(a), value);
      check(value == defaults[a], $sformatf("register %h reads %h after reset, expected %h", a, value, defaults[a]));
    end

    // Reserved addresses read 0 and keep nothing written to them
    for (int a = 6'h19; a < 6'h20; a++) begin
      host_write(6'(a), 16'hffff);
      host_read(6'(a), value);
      check(value == 0, $sformatf("reserved register %h reads %h after ffff was written", a, value));
    end

    // The threshold dither field reads back alone, and reaches the modulator
    // only with spreading off
    host_write(6'h0a, 16'h0894);
    host_read(6'h0a, value);
    check(value == 16'h0814, $sformatf("FILTER reads %h after 0894 was written, expected 0814", value));
    host_write(6'h0a, 16'h0824);
    check(dut.u_logic.u_sigma_delta.threshold_width == 0, "threshold dither on with spreading on");
    wait (lock);

    // Triangle: period 2000 cycles, bottom 2237 * 1000 below the ratio
    tops.delete();
    peak = 0;
    cycles = 0;
    while (tops.size() < 3) begin
      @(posedge clk); #1;
      cycles++;
      if (dut.offset > peak) peak = dut.offset;
      if (dut.top) tops.push_back(cycles);
    end
    $display("triangle: period_cycles = %0d depth = %0d", tops[2] - tops[1], peak);
    check(tops[2] - tops[1] == 2000, "triangle period not 2000 cycles");
    check(peak == 24'd2237000, "triangle depth not 2237 x 1000");

    // Out-of-range values are refused and the loop keeps its settings
    host_write(6'h02, 16'h9999);
    host_write(6'h03, 16'h0019);
    expect_refused("ratio 0.1, its spread under 0.2 too", 3'b011);
    host_write(6'h03, 16'h00d9);
    expect_refused("ratio 0.85", 3'b001);
    host_write(6'h02, 16'haaab);
    host_write(6'h03, 16'h00aa);
    host_write(6'h04, 16'd19201);
    expect_refused("depth over 1.1 %", 3'b010);
    host_write(6'h02, 16'hcccd);
    host_write(6'h03, 16'h004c);
    host_write(6'h04, 16'd8738);
    expect_refused("spread bottom under 0.2", 3'b010);
    host_write(6'h02, 16'haaab);
    host_write(6'h03, 16'h00aa);
    host_write(6'h0b, 16'd62);
    expect_refused("monitor gate of 63 cycles", 3'b100);
    host_write(6'h0b, 16'd2047);
    check(dut.ratio == 24'haaaaab && dut.depth == 16'd8738, "a refused value reached the loop");

    // Torn write: half a ratio waits in the staged copy, then both halves land in one cycle
    host_write(6'h02, 16'h5555);
    repeat (100) @(posedge clk);
    host_write(6'h00, 16'h0002);
    repeat (200) @(posedge clk);
    check(dut.ratio == 24'haaaaab, "half a ratio reached the loop without apply");
    ratio_new = 24'h955555;
    host_write(6'h03, 16'h0095);
    apply_and_wait();
    ratio_old = ratio_new;
    check(dut.ratio == 24'h955555, "new ratio not in force after apply");

    // Spreading settings take effect at the triangle's top, the new depth at once
    host_write(6'h04, 16'd4369);
    host_write(6'h05, 16'd500);
    host_write(6'h00, 16'h0001);
    wait (dut.depth == 16'd4369);
    #1 check(dut.offset == 0 && dut.u_triangle.falling, "spreading settings applied away from the top");
    peak = 0;
    repeat (1200) begin
      @(posedge clk); #1;
      if (dut.offset > peak) peak = dut.offset;
    end
    $display("new triangle: depth = %0d step = %0d", peak, dut.step);
    check(dut.step == 24'd2237 && peak == 24'd1118500, "new depth or rate wrong");

    // A FIR-mode change realigns the dividers
    host_write(6'h01, 16'h0111);
    host_write(6'h00, 16'h0001);
    wait (dut.fir_mode == 1'b0);
    @(posedge clk); #1;
    check(realign == 4'b1111, "no realignment on a FIR-mode change");
    repeat (8) @(posedge clk);
    #1 check(realign == 4'b0000, "dividers not released after the FIR-mode change");

    // Apply while the last one waits for the top is refused
    host_write(6'h01, 16'h0113);
    host_write(6'h00, 16'h0001);
    repeat (40) @(posedge pclk);
    host_write(6'h00, 16'h0001);
    host_read(6'h10, value);
    check(value[13], "second apply while waiting not flagged");

    // A monitor gate aligned with the triangle's top opens on the top
    do host_read(6'h10, value); while (value[6] || value[7]);
    host_write(6'h00, 16'h0008);
    host_write(6'h01, 16'h0133);
    apply_and_wait();
    host_write(6'h00, 16'h0002);
    @(posedge dut.monitor_gate) #1;
    check(top_seen, "aligned monitor gate opened away from the triangle's top");
    wait (!dut.monitor_gate);
    repeat (100) @(posedge pclk);
    host_read(6'h17, value);
    check(!value[4] && !value[5], "aligned monitor reading void or timed out");

    $display("RESULT tb_registers %0d", failures);
    $finish;
  end

  initial begin
    #600000;
    $display("FAIL time-out");
    $display("RESULT tb_registers 1");
    $finish;
  end

endmodule
