// Loop filter: sign through the tap sum, gains, IIR step and clamps, and the old filter alongside
`timescale 1ns/1ps
`include "loop_filter_reference.sv"

module tb_loop_filter;

  logic clk = 0, rst_n = 0;
  int   failures = 0;
  always #8.333 clk = !clk;

  // Loop filter alone
  logic              load = 1, run = 0;
  logic [3:0]        taps = 4'b0011;
  logic [9:0]        kp = 0, ki = 0;
  logic [2:0]        shift = 0;
  logic signed [15:0] feed = 0;
  logic [21:0]       preload = 22'h200000;
  logic [21:0]       integral;
  logic              at_end;
  logic [9:0]        fine;

  loop_filter filter (
    .clk(clk), .rst_n(rst_n), .load(load), .settle(1'b0), .settle_value(22'd0), .run(run), .early(taps),
    .kp(kp), .ki(ki), .iir_shift(shift), .feed(feed), .integral_preload(preload),
    .integral(integral), .integral_at_end(at_end), .control(), .fine(fine)
  );

  // Old filter on the same inputs, compared after every clock edge
  logic signed [3:0] reference_sum;
  logic [21:0]       reference_integral;
  logic              reference_at_end;
  logic [9:0]        reference_fine;

  always_comb begin
    reference_sum = '0;
    for (int k = 0; k < 4; k++)
      reference_sum = taps[k] ? reference_sum - 4'sd1 : reference_sum + 4'sd1;
  end

  loop_filter_reference reference (
    .clk(clk), .rst_n(rst_n), .load(load), .run(run), .tap_sum(reference_sum),
    .kp(kp), .ki(ki), .iir_shift(shift), .feed(feed), .integral_preload(preload),
    .integral(reference_integral), .integral_at_end(reference_at_end), .fine(reference_fine)
  );

  int compared = 0, differences = 0;

  always @(posedge clk) begin
    #0.5;
    compared++;
    if (integral !== reference_integral || fine !== reference_fine || at_end !== reference_at_end ||
        filter.iir !== reference.iir) begin
      differences++;
      if (differences <= 5)
        $display("FAIL old and new filter differ at %0t: integral %h/%h fine %0d/%0d iir %h/%h", $time,
                 integral, reference_integral, fine, reference_fine, filter.iir, reference.iir);
    end
  end

  // Early taps for an even tap sum
  function automatic logic [3:0] spread(input int sum);
    return 4'((1 << ((4 - sum) / 2)) - 1);
  endfunction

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

  // Random settings, with the ends of each range often
  int seed = 20261;

  function automatic logic [9:0] random_gain();
    case ($random(seed) & 7)
      0:       return 10'd0;
      1:       return 10'd1;
      2:       return 10'd1023;
      default: return 10'($random(seed));
    endcase
  endfunction

  function automatic logic signed [15:0] random_feed();
    case ($random(seed) & 7)
      0:       return 16'sd0;
      1:       return 16'sd32767;
      2:       return -16'sd32768;
      3:       return 16'($random(seed) % 2048);
      default: return 16'($random(seed));
    endcase
  endfunction

  function automatic logic [21:0] random_preload();
    case ($random(seed) & 7)
      0:       return 22'h000000;
      1:       return 22'h3fffff;
      2:       return 22'($random(seed) & 4095);
      3:       return 22'h3fffff - 22'($random(seed) & 4095);
      4:       return {10'h3ff, 1'b1, 11'($random(seed))};
      default: return 22'($random(seed));
    endcase
  endfunction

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
    taps = spread(4);
    cycles(1);
    check(fine == 532 && integral == 22'h200000, $sformatf("proportional step, fine = %0d", fine));
    taps = spread(-4);
    cycles(1);
    check(fine == 492, $sformatf("proportional step down, fine = %0d", fine));

    // Integral below one LSB a cycle: ki = 16/4096 and a sum of 4 take 64 cycles an LSB
    kp = 0; ki = 16;
    reload(22'h200000);
    taps = spread(4);
    cycles(63);
    check(integral == 22'h200000 + 4032 && fine == 513, $sformatf("integral after 63 cycles %h", integral));
    cycles(1);
    check(integral == 22'h201000, $sformatf("integral after 64 cycles %h", integral));

    // Finest integral step: ki = 1 and a sum of -2 take 2048 cycles an LSB
    kp = 0; ki = 1;
    reload(22'h200000);
    taps = spread(-2);
    cycles(1024);
    check(integral == 22'h200000 - 2048 && fine == 512, $sformatf("fine integral after 1024 cycles %h", integral));
    cycles(1025);
    check(fine == 511, $sformatf("fine integral after 2049 cycles, fine = %0d", fine));

    // Two-point feed after the IIR: +10.5 LSB moves fine at once and leaves the integral alone
    kp = 0; ki = 0; shift = 3;
    reload(22'h200000);
    taps = spread(0);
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
    taps = spread(4);
    cycles(1);
    check(fine == 512 + 16, $sformatf("IIR first cycle, fine = %0d", fine));
    cycles(1);
    check(fine == 512 + 28, $sformatf("IIR second cycle, fine = %0d", fine));
    cycles(40);
    check(fine == 512 + 64, $sformatf("IIR settled, fine = %0d", fine));

    // IIR with the default shift 3: an eighth of the way a cycle
    kp = 256; ki = 0; shift = 3;
    reload(22'h200000);
    taps = spread(4);
    cycles(1);
    check(fine == 512 + 8, $sformatf("IIR shift 3 first cycle, fine = %0d", fine));
    cycles(1);
    check(fine == 512 + 15, $sformatf("IIR shift 3 second cycle, fine = %0d", fine));
    cycles(60);
    check(fine == 512 + 64, $sformatf("IIR shift 3 settled, fine = %0d", fine));

    // Clamp at the top: no wrap, integral held at its end
    kp = 1023; ki = 1023; shift = 0;
    reload({10'd1015, 12'd0});
    taps = spread(4);
    cycles(1);
    check(fine == 1023, $sformatf("clamp top, fine = %0d", fine));
    cycles(20);
    check(fine == 1023 && integral == 22'h3fffff && at_end, "held at the top");

    // Clamp at the bottom
    reload({10'd8, 12'd0});
    taps = spread(-4);
    cycles(1);
    check(fine == 0, $sformatf("clamp bottom, fine = %0d", fine));
    cycles(20);
    check(fine == 0 && integral == 0 && at_end, "held at the bottom");

    // Random tap sums, gains, IIR shifts, feeds and loads on both filters. Each stretch of
    // cycles has its own chance of an early tap, so that the codes reach both ends.
    begin
      int stretch, weight;
      int hits [8];

      stretch = 0;
      weight  = 0;
      foreach (hits[k]) hits[k] = 0;
      for (int cycle = 0; cycle < 60000; cycle++) begin
        @(negedge clk);
        if (stretch == 0) begin
          stretch = 1 + ($random(seed) & 255);
          weight  = ($random(seed) & 32'h7fffffff) % 5;
        end
        stretch--;

        for (int k = 0; k < 4; k++) taps[k] = (($random(seed) & 3) < weight);
        if (($random(seed) & 31) == 0) kp = random_gain();
        if (($random(seed) & 31) == 0) ki = random_gain();
        if (($random(seed) & 31) == 0) shift = 3'($random(seed));
        if (($random(seed) & 15) == 0) feed = random_feed();
        load = ($random(seed) & 255) == 0;
        if (load) preload = random_preload();
        run = ($random(seed) & 15) != 0;

        // A reset between clock edges now and then
        if (($random(seed) & 32767) == 0) begin
          #3 rst_n = 0;
          #2 rst_n = 1;
        end

        @(posedge clk);
        #0.2;
        hits[0] += (reference_integral == 0);
        hits[1] += (reference_integral == 22'h3fffff);
        hits[2] += (reference_fine == 0);
        hits[3] += (reference_fine == 1023);
        hits[4] += (run && !load && taps == 4'b0000);
        hits[5] += (run && !load && taps == 4'b1111);
        hits[6] += (run && !load && shift == 7);
        hits[7] += load;
      end

      $display("side by side: %0d cycles compared, integral at 0 and top %0d %0d, fine at 0 and 1023 %0d %0d",
               compared, hits[0], hits[1], hits[2], hits[3]);
      foreach (hits[k]) check(hits[k] > 100, $sformatf("random inputs reach case %0d (%0d cycles)", k, hits[k]));
    end
    check(compared > 60000 && differences == 0,
          $sformatf("old and new filter agree (%0d differences in %0d cycles)", differences, compared));

    $display("RESULT tb_loop_filter %0d", failures);
    $finish;
  end

endmodule
