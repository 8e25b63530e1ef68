// Monitor counter, its handshake to clk and the gate control: counts against a known
// clk_mon, void gates under a dropout, and time-outs with clk_mon dead or stopped
`timescale 1ns/1ps
module tb_monitor;

  logic        clk = 0, clk_mon = 0, rst_n = 1'bx;
  logic        start = 0, alive = 1, dropout = 0, top = 0, bottom = 0;
  logic [16:0] cycles = 17'd64;
  logic [1:0]  align = 0;
  logic        gate, busy, done, void_gate, timed_out, send, result_valid, crossing_busy, crossing_timed_out;
  logic [17:0] count;
  logic [18:0] result, result_clk;
  real         mon_half_ns = 5.0;
  bit          mon_running = 1;
  int          failures = 0;

  monitor_control control (
    .clk(clk), .rst_n(rst_n), .start(start), .cycles(cycles), .align(align), .top(top), .bottom(bottom),
    .alive(alive), .result_valid(result_valid), .result(result_clk), .gate(gate), .busy(busy),
    .done(done), .count(count), .void_gate(void_gate), .timed_out(timed_out)
  );

  monitor_counter counter (
    .clk_mon(clk_mon), .rst_n(rst_n), .gate(gate), .dropout(dropout), .send(send), .result(result)
  );

  handshake #(.WIDTH(19), .TIMEOUT(255)) crossing (
    .source_clk(clk_mon), .source_rst_n(rst_n), .send(send), .source_data(result),
    .busy(crossing_busy), .timed_out(crossing_timed_out),
    .target_clk(clk), .target_rst_n(rst_n), .target_data(result_clk), .target_valid(result_valid)
  );

  always #8.333 clk = !clk;
  always #(mon_half_ns) if (mon_running) clk_mon = !clk_mon;

  `include "check.svh"

  task automatic measure(input int gate_cycles);
    @(negedge clk) begin start = 1; cycles = 17'(gate_cycles); end
    @(negedge clk) start = 0;
    wait (done);
    #1;
  endtask

  int expected;

  initial begin
    #1 rst_n = 0;
    #30 rst_n = 1;
    #100;

    // Known frequencies, two gate lengths: within one count
    for (int i = 0; i < 4; i++) begin
      mon_half_ns = (i % 2) ? 5.0 : 4.6;
      measure((i < 2) ? 64 : 65536);
      expected = int'(((i < 2) ? 64 : 65536) * 16.666 / (2.0 * mon_half_ns));
      $display("gate = %0d clk_mon_ns = %0.1f count = %0d expected = %0d", (i < 2) ? 64 : 65536, 2.0 * mon_half_ns, count, expected);
      check(!void_gate && !timed_out, "good gate void or timed out");
      check(int'(count) >= expected - 1 && int'(count) <= expected + 1, "count off by more than one");
    end

    // A dropout while the gate is open voids it
    fork
      measure(200);
      begin
        #1500 dropout = 1;
        #100 dropout = 0;
      end
    join
    check(void_gate && !timed_out, "gate under a dropout not void");

    // The next gate is clean again
    measure(64);
    check(!void_gate, "gate after the dropout still void");

    // clk_mon not alive: the request ends at once
    alive = 0;
    measure(64);
    check(timed_out && void_gate, "no time-out with clk_mon not alive");
    alive = 1;

    // clk_mon stops during the gate: the wait for the count times out
    fork
      measure(64);
      #300 mon_running = 0;
    join
    check(timed_out && void_gate, "no time-out with clk_mon stopped");

    $display("RESULT tb_monitor %0d", failures);
    $finish;
  end

endmodule
