// Lock detector in a behavioural loop: true lock, slipping dividers, a stuck tap, loss of lock
`timescale 1ns/1ps
`include "loop_plant.svh"
module tb_lock;

  logic        clk = 0, rst_n = 0;
  logic        start = 0;
  logic [21:0] preload = 22'h200000;
  logic [3:0]  early, mc, realign;
  logic [5:0]  coarse;
  logic [9:0]  fine, integral_code;
  logic        lock, acquire, overload, running, slip;
  logic        force_taps = 0;
  logic [3:0]  forced = 4'b0000;
  logic [23:0] fraction = 24'haaaaab;
  bit          sweep = 0;
  logic signed [3:0] tap_sum;
  int          failures = 0;

  loop_plant plant (
    .clk(clk), .mc(mc), .realign(realign), .coarse(coarse), .fine(fine), .early(early), .slip(slip)
  );

  // Tracking gains in the current units: kp 56/16 LSB, ki 64/4096 LSB
  sscg_logic dut (
    .clk(clk), .rst_n(rst_n), .early(force_taps ? forced : early),
    .start(start), .realign_request(1'b0), .freeze(1'b0), .hold(1'b0), .slip(slip),
    .fir_mode(1'b1), .fraction(fraction), .dither_shift(5'd19), .threshold_width(2'd0), .feed(16'sd0),
    .coarse_preload(6'd32), .integral_preload(preload), .gear_preload(1'b0),
    .kp_track(10'd56), .ki_track(10'd64), .kp_acquire(10'd112), .ki_acquire(10'd256), .iir_shift(3'd3),
    .mc(mc), .realign(realign), .coarse(coarse), .fine(fine), .lock(lock), .acquire(acquire), .running(running),
    .tap_sum(tap_sum), .integral_code(integral_code), .modulator_overload(overload)
  );

  always #8.333 clk = !clk;

  // Slow triangle on the fraction, 2/3 down to 0.6 and back, for the plant and the logic alike
  int sweep_position = 0;
  always @(posedge clk) begin
    real value;
    sweep_position = sweep ? (sweep_position + 1) % 1334 : 0;
    value = 2.0 / 3.0 - 1.0e-4 * ((sweep_position < 667) ? sweep_position : 1334 - sweep_position);
    plant.fraction <= value;
    fraction <= 24'($rtoi(value * 16777216.0 + 0.5));
  end

  `include "check.svh"

  // Probes and their answers, counted on the edge that samples the answer
  int probes = 0, answers = 0;
  always @(posedge clk) begin
    logic [3:0] due, changed;
    due     = dut.u_lock_detector.answer_due;
    changed = early ^ dut.u_lock_detector.last_early;
    if (due != 0 && running) begin
      probes++;
      answers += (changed & due) != 0;
    end
  end

  // Restarts the loop from the preload and counts the cycles it runs.
  // Returns the running cycle on which lock first rose, or 0, and whether
  // lock fell again before the end.
  task automatic run_case(input int cycles, output int rose, output bit fell);
    int ran;
    @(negedge clk) start = 0;
    repeat (2) @(negedge clk);
    start = 1;
    ran  = 0;
    rose = 0;
    fell = 0;
    probes = 0;
    answers = 0;
    while (ran < cycles) begin
      @(posedge clk); #1;
      if (running) ran++;
      if (lock && rose == 0) rose = ran;
      if (!lock && rose != 0) fell = 1;
    end
  endtask

  int  rose;
  bit  fell;
  real offsets [3] = '{-300.0, 0.0, 300.0};

  initial begin
    #20 rst_n = 1;

    // True lock from a phase step, three offsets, two start phases each
    for (int i = 0; i < 6; i++) begin
      plant.offset_ppm = offsets[i % 3];
      plant.start_ps   = (i < 3) ? 150.0 : -250.0;
      plant.seed       = 11 + i;
      run_case(1000, rose, fell);
      $display("true lock: offset_ppm = %0.0f start_ps = %0.0f lock_cycle = %0d fell = %0d probes = %0d answered = %0d",
               plant.offset_ppm, plant.start_ps, rose, fell, probes, answers);
      check(rose >= 64 && rose <= 600, $sformatf("no lock within 600 cycles at %0.0f ppm", plant.offset_ppm));
      check(!fell, $sformatf("lock fell at %0.0f ppm", plant.offset_ppm));
    end

    // Dividers slipping at +-20,000 ppm: the tap sum drifts one way, the integral barely moves
    plant.start_ps = 0.0;
    foreach (offsets[i]) begin
      if (i == 1) continue;
      plant.offset_ppm = offsets[i] / 300.0 * 20000.0;
      run_case(3000, rose, fell);
      $display("slipping: offset_ppm = %0.0f lock_cycle = %0d", plant.offset_ppm, rose);
      check(rose == 0, $sformatf("lock with the dividers slipping at %0.0f ppm", plant.offset_ppm));
    end

    // Faster slips, where the tap sum changes sign every few cycles
    plant.offset_ppm = 100000.0;
    run_case(3000, rose, fell);
    $display("slipping: offset_ppm = %0.0f lock_cycle = %0d", plant.offset_ppm, rose);
    check(rose == 0, "lock with the dividers slipping at 100000 ppm");

    // One tap stuck either way while the fraction sweeps: the integrator balances the other three
    plant.offset_ppm = 0.0;
    sweep = 1;
    for (int k = 0; k < 4; k++) begin
      plant.stuck_mask  = 4'b0001 << k;
      plant.stuck_value = (k % 2) ? 4'b1111 : 4'b0000;
      run_case(3000, rose, fell);
      $display("stuck tap %0d at %0d: lock_cycle = %0d", k, k % 2, rose);
      check(rose == 0, $sformatf("lock with tap %0d stuck", k));
    end
    plant.stuck_mask = 4'b0000;

    // The same stuck taps at a fixed 2/3, where a sound outer tap may never change by itself:
    // the probes find the stuck one
    sweep = 0;
    for (int k = 0; k < 4; k++) begin
      plant.stuck_mask  = 4'b0001 << k;
      plant.stuck_value = (k % 2) ? 4'b1111 : 4'b0000;
      run_case(3000, rose, fell);
      $display("stuck tap %0d at %0d, fraction fixed: lock_cycle = %0d probes = %0d answered = %0d",
               k, k % 2, rose, probes, answers);
      check(rose == 0, $sformatf("lock with tap %0d stuck at a fixed fraction of 2/3", k));
    end
    plant.stuck_mask = 4'b0000;
    sweep = 1;

    // The same sweep with every tap sound locks
    run_case(3000, rose, fell);
    $display("sweeping, no tap stuck: lock_cycle = %0d fell = %0d", rose, fell);
    check(rose >= 64 && rose <= 1000 && !fell, "no lock held while the fraction sweeps");
    sweep = 0;

    // Loss of lock: a sum of +4 held for 32 cycles, then -4
    for (int side = 0; side < 2; side++) begin
      run_case(700, rose, fell);
      check(rose != 0 && !fell, "no lock before the one-sided case");
      // One balanced cycle first, so that the run starts with the forcing and not with the plant
      @(negedge clk) begin force_taps = 1; forced = 4'b0011; end
      @(negedge clk) forced = side ? 4'b1111 : 4'b0000;
      repeat (31) @(posedge clk);
      #1 check(lock, "lock lost before 32 one-sided cycles");
      @(posedge clk); #1;
      check(!lock, "lock held after 32 one-sided cycles");
      @(negedge clk) force_taps = 0;
    end

    // A one-sided run broken by a mixed sum keeps lock
    run_case(700, rose, fell);
    for (int i = 0; i < 4; i++) begin
      @(negedge clk) begin force_taps = 1; forced = 4'b0000; end
      repeat (29) @(negedge clk);
      forced = 4'b0001;
      @(negedge clk);
    end
    force_taps = 0;
    #1 check(lock, "lock lost on broken one-sided runs");

    // A saturated code never locks
    preload = 22'h3fffff;
    plant.offset_ppm = -40000.0;
    run_case(1000, rose, fell);
    check(rose == 0, "lock with the code at its end");

    $display("RESULT tb_lock %0d", failures);
    $finish;
  end

endmodule
