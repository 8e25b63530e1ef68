// Slip check on known edge counts: steady, missing, doubled and tripled tap 0 edges, divider
// drift either way, a held divider and a dead one
`timescale 1ps/1ps
module tb_slip_check;

  logic clk = 0, tap0 = 0, rst_n = 1, hold = 0, slip;
  int   failures = 0;

  slip_check dut (.clk(clk), .tap0(tap0), .rst_n(rst_n), .hold(hold), .slip(slip));

  `include "check.svh"

  // clk rises at odd ps and every drifting tap edge at even ps, so no two edges coincide
  always #8333 clk = !clk;

  // Tap edges between clk rising edges, and the slip the check must give for each cycle:
  // after edge m it judges the edges between edges m-2 and m-1
  int tap_count = 0, count_at_edge = 0, interval = 1, interval_before = 1;
  bit judged = 0;
  int slips = 0, mismatches = 0;

  always @(posedge tap0) tap_count++;

  always @(posedge clk) begin
    interval_before = interval;
    interval        = tap_count - count_at_edge;
    count_at_edge   = tap_count;
    #1;
    if (slip) slips++;
    if (judged && slip != (interval_before != 1)) begin
      mismatches++;
      if (mismatches <= 5)
        $display("FAIL cycle at %0t: slip %0d with %0d edges in the judged cycle", $time, slip, interval_before);
    end
  end

  // n tap edges inside the next clk cycle
  task automatic cycle_with(input int n);
    @(posedge clk);
    for (int k = 0; k < n; k++) begin
      #2000 tap0 = 1;
      #1000 tap0 = 0;
    end
  endtask

  task automatic cycles_with(input int cycles, input int n);
    repeat (cycles) cycle_with(n);
  endtask

  // Free-running tap 0 at a given period, for a number of its edges
  task automatic drift(input int period_ps, input int edges);
    @(posedge clk);
    #(2 * ((period_ps / 4) / 2) + 1);
    repeat (edges) begin
      tap0 = 1;
      #(period_ps / 2) tap0 = 0;
      #(period_ps - period_ps / 2);
    end
  endtask

  int earlier;
  int odd[3]    = '{0, 2, 3};
  int period[4] = '{15872, 17544, 15152, 18518};

  initial begin
    #100 rst_n = 0;
    #100 rst_n = 1;

    // Two edges release the tap 0 synchroniser, the next arms the check
    cycles_with(6, 1);
    judged = 1;

    earlier = slips;
    cycles_with(100, 1);
    check(slips == earlier, $sformatf("%0d slips with one edge a cycle", slips - earlier));

    // One odd cycle each, then steady cycles to let it through
    foreach (odd[i]) begin
      earlier = slips;
      cycle_with(odd[i]);
      cycles_with(5, 1);
      check(slips - earlier == 1, $sformatf("%0d slips for one cycle with %0d edges", slips - earlier, odd[i]));
    end

    // A divider at a third of its modulus: three edges every cycle, which a toggle rule reads as one
    earlier = slips;
    cycles_with(20, 3);
    cycles_with(5, 1);
    check(slips - earlier == 20, $sformatf("%0d slips in 20 cycles of three edges", slips - earlier));

    // Dividers 5 % and 10 % fast and slow: a cycle with two edges or none every 20 or 10 cycles
    foreach (period[i]) begin
      int expected;
      expected = $rtoi(400.0 * (period[i] - 16666) / 16666.0 + (period[i] > 16666 ? 0.5 : -0.5));
      expected = expected < 0 ? -expected : expected;
      earlier = slips;
      drift(period[i], 400);
      cycles_with(5, 1);
      $display("drift: tap period %0d ps, %0d slips, about %0d expected", period[i], slips - earlier, expected);
      check(slips - earlier >= expected - 2 && slips - earlier <= expected + 2,
            $sformatf("%0d slips with tap 0 at %0d ps against about %0d", slips - earlier, period[i], expected));
    end

    // A held divider is no slip, nor its first edges after the release
    judged = 0;
    @(posedge clk) hold <= 1;
    earlier = slips;
    cycles_with(10, 0);
    @(posedge clk) hold <= 0;
    cycles_with(2, 0);
    cycles_with(20, 1);
    check(slips == earlier, $sformatf("%0d slips around a held divider", slips - earlier));
    judged = 1;

    // A dead divider slips every cycle
    earlier = slips;
    cycles_with(10, 0);
    cycles_with(5, 1);
    check(slips - earlier == 10, $sformatf("%0d slips for 10 cycles with no edge", slips - earlier));

    check(mismatches == 0, $sformatf("%0d cycles whose slip disagrees with their edge count", mismatches));
    $display("slips = %0d", slips);
    $display("RESULT tb_slip_check %0d", failures);
    $finish;
  end

endmodule
