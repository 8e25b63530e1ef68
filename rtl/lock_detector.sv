// Lock detector on phase and frequency, judged every WINDOW/4 cycles over the
// last WINDOW: the tap sum balanced with no long one-sided run, the integral
// steady, no slip, and every tap's decision changed within TOGGLE_SPAN running
// cycles. A tap quiet for PROBE_AGE cycles is probed, one tap at a time: at
// the end of its range nearest the reference, tap_control exchanges two of its
// modulator bits, which moves its edge one DCO period toward the reference,
// and a sound tap answers with the other decision two edges later, which
// counts as a change. The loop keeps the tap's earlier decision while the tap
// is displaced, and lock falls on a saturated integral, a slip, or a sum of
// +-4 held for ONE_SIDED cycles.
module lock_detector #(
  parameter int WINDOW      = 64,
  parameter int BALANCE     = 96,
  parameter int LONGEST_RUN = 16,
  parameter int CODE_SPAN   = 128,
  parameter int ONE_SIDED   = 32,
  parameter int TOGGLE_SPAN = 512,
  parameter int PROBE_AGE   = TOGGLE_SPAN / 2,
  parameter int PROBE_GAP   = WINDOW / 4,
  parameter int PROBE_WATCH = WINDOW / 2,
  parameter int PROBE_WAIT  = WINDOW
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              forget,
  input  logic              run,
  input  logic [15:0]       code,
  input  logic              code_at_end,
  input  logic signed [3:0] tap_sum,
  input  logic [3:0]        early,
  input  logic              slip,
  input  logic [23:0]       fraction,
  input  logic [3:0]        tap_bits,
  input  logic [3:0]        probed,
  input  logic [3:0]        displaced,
  output logic [3:0]        probe,
  output logic              probe_bit,
  output logic [3:0]        loop_early,
  output logic              lock
);

  localparam int PART       = WINDOW / 4;
  localparam int COUNT_BITS = $clog2(PART);
  localparam int RUN_BITS   = $clog2(LONGEST_RUN + 2);
  localparam int SIDE_BITS  = $clog2(ONE_SIDED + 1);
  localparam int SUM_BITS   = $clog2(4 * WINDOW + 1) + 1;
  localparam int AGE_BITS   = $clog2(TOGGLE_SPAN + 1);
  localparam int GAP_BITS   = $clog2(PROBE_GAP + 1);
  localparam int WATCH_BITS = $clog2(PROBE_WATCH + PROBE_WAIT + 1);
  localparam int LEAD_BITS  = 28;

  // A position within 1/16 DCO period of the furthest one counts as furthest
  localparam logic signed [LEAD_BITS-1:0] CLOSE = LEAD_BITS'(1) <<< 20;

  logic [COUNT_BITS-1:0]      position;
  logic [2:0]                 parts_seen;
  logic [RUN_BITS-1:0]        run_length;
  logic [SIDE_BITS-1:0]       one_sided_count;
  logic [3:0]                 last_early;
  logic                       last_positive;
  logic [AGE_BITS-1:0]        age [4];

  // The part in progress and the three before it
  logic signed [SUM_BITS-1:0] sum_now,  sum_before  [3];
  logic [15:0]                low_now,  low_before  [3];
  logic [15:0]                high_now, high_before [3];
  logic                       bad_now,  bad_before  [3];

  // This cycle
  logic                       first, last, same_sign, extreme, lost, passed;
  logic [RUN_BITS-1:0]        run_next;
  logic signed [SUM_BITS-1:0] sum_next, balance;
  logic [15:0]                low_next, high_next, window_low, window_high;
  logic                       bad_next;
  logic [3:0]                 toggled, recent;

  // Probe
  logic                       probing;
  logic [1:0]                 probe_tap, candidate;
  logic                       found;
  logic [GAP_BITS-1:0]        gap;
  logic                       expected;
  logic [3:0]                 answer_due, displaced_before, quiet;
  logic [WATCH_BITS-1:0]      watch;
  logic signed [LEAD_BITS-1:0] lead, furthest, step;
  logic                       at_front;

  assign first     = position == 0;
  assign last      = position == COUNT_BITS'(PART - 1);
  assign same_sign = tap_sum != 0 && run_length != 0 && (tap_sum > 0) == last_positive;

  always_comb begin
    if (tap_sum == 0)    run_next = '0;
    else if (!same_sign) run_next = RUN_BITS'(1);
    else if (run_length > RUN_BITS'(LONGEST_RUN)) run_next = run_length;
    else                 run_next = run_length + 1'b1;
  end

  assign sum_next  = (first ? '0 : sum_now) + SUM_BITS'(tap_sum);
  assign low_next  = (first || code < low_now)  ? code : low_now;
  assign high_next = (first || code > high_now) ? code : high_now;
  assign bad_next  = (first ? 1'b0 : bad_now) || run_next > RUN_BITS'(LONGEST_RUN) || slip;

  // While a tap is displaced by a probe, and on its return, only the answer
  // to the probe counts as a change
  always_comb
    for (int k = 0; k < 4; k++) begin
      if (displaced[k] || displaced_before[k])
        toggled[k] = answer_due[k] && early[k] == expected;
      else
        toggled[k] = early[k] != last_early[k];
      recent[k] = toggled[k] || age[k] < AGE_BITS'(TOGGLE_SPAN);
    end

  // The whole window, judged at the end of a part
  always_comb begin
    balance     = sum_next;
    window_low  = low_next;
    window_high = high_next;
    for (int p = 0; p < 3; p++) begin
      balance = balance + sum_before[p];
      if (low_before[p]  < window_low)  window_low  = low_before[p];
      if (high_before[p] > window_high) window_high = high_before[p];
    end
  end

  assign passed = parts_seen >= 3'd3
               && balance <= SUM_BITS'(BALANCE) && balance >= -SUM_BITS'(BALANCE)
               && !bad_next && !bad_before[0] && !bad_before[1] && !bad_before[2]
               && recent == 4'b1111
               && (window_high - window_low) <= 16'(CODE_SPAN);

  // Loss of lock
  assign extreme = tap_sum == 4 || tap_sum == -4;
  assign lost    = code_at_end || slip
                || (extreme && same_sign && one_sided_count >= SIDE_BITS'(ONE_SIDED - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position        <= '0;
      parts_seen      <= '0;
      run_length      <= '0;
      one_sided_count <= '0;
      last_early      <= '0;
      last_positive   <= 1'b0;
      sum_now         <= '0;
      low_now         <= '0;
      high_now        <= '0;
      bad_now         <= 1'b0;
      for (int p = 0; p < 3; p++) begin
        sum_before[p]  <= '0;
        low_before[p]  <= '0;
        high_before[p] <= '0;
        bad_before[p]  <= 1'b0;
      end
      lock <= 1'b0;
    end else if (clear || forget) begin
      position        <= '0;
      parts_seen      <= '0;
      run_length      <= '0;
      one_sided_count <= '0;
      last_early      <= early;
      lock            <= 1'b0;
    end else if (run) begin
      position   <= last ? '0 : position + 1'b1;
      run_length <= run_next;
      last_early <= early;
      sum_now    <= sum_next;
      low_now    <= low_next;
      high_now   <= high_next;
      bad_now    <= bad_next;
      if (tap_sum != 0) last_positive <= tap_sum > 0;

      // Finished part into the history
      if (last) begin
        if (parts_seen != 3'd4) parts_seen <= parts_seen + 1'b1;
        sum_before[0]  <= sum_next;
        low_before[0]  <= low_next;
        high_before[0] <= high_next;
        bad_before[0]  <= bad_next;
        for (int p = 1; p < 3; p++) begin
          sum_before[p]  <= sum_before[p-1];
          low_before[p]  <= low_before[p-1];
          high_before[p] <= high_before[p-1];
          bad_before[p]  <= bad_before[p-1];
        end
      end

      // One-sided count for loss of lock
      if (!extreme)                                      one_sided_count <= '0;
      else if (!same_sign)                               one_sided_count <= SIDE_BITS'(1);
      else if (one_sided_count != SIDE_BITS'(ONE_SIDED)) one_sided_count <= one_sided_count + 1'b1;

      if (lost)
        lock <= 1'b0;
      else if (last && passed)
        lock <= 1'b1;
    end

  // Cycles since each tap's decision last changed. The ages survive clear,
  // because after a realignment one tap can sit on one side for several
  // windows while the loop is in fact locked; forget wipes them.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int k = 0; k < 4; k++) age[k] <= AGE_BITS'(TOGGLE_SPAN);
    else if (forget)
      for (int k = 0; k < 4; k++) age[k] <= AGE_BITS'(TOGGLE_SPAN);
    else if (run && !clear)
      for (int k = 0; k < 4; k++)
        if (toggled[k])                            age[k] <= '0;
        else if (age[k] != AGE_BITS'(TOGGLE_SPAN)) age[k] <= age[k] + 1'b1;

  // Quiet taps, taken in turn after the one probed last
  always_comb begin
    for (int k = 0; k < 4; k++) quiet[k] = age[k] >= AGE_BITS'(PROBE_AGE);
    found     = 1'b0;
    candidate = probe_tap;
    for (int i = 1; i <= 4; i++)
      if (!found && quiet[2'(probe_tap + 2'(i))]) begin
        found     = 1'b1;
        candidate = 2'(probe_tap + 2'(i));
      end
  end

  // A quiet tap's edge sits on one side of the reference, anywhere in a range
  // of about a DCO period that the modulator's bits walk it through. A move
  // of one period crosses the reference surely only from the end of that
  // range nearest to it, so the probed tap's lead, its position in DCO
  // periods toward the other decision, is followed from its own bits: for
  // PROBE_WATCH cycles to find the furthest, then until it is back there and
  // its bit is probe_bit, which tap_control then flips. That is a 0 raised to
  // 1 for a tap that is early, and a 1 lowered to 0 for one that is late.
  assign probe_bit = !last_early[probe_tap];
  assign step      = (tap_bits[probe_tap] ? LEAD_BITS'(1) <<< 24 : '0) - LEAD_BITS'(fraction);
  assign at_front  = watch >= WATCH_BITS'(PROBE_WATCH) && lead >= furthest - CLOSE;

  always_comb
    for (int k = 0; k < 4; k++)
      probe[k] = probing && probe_tap == 2'(k) && quiet[k] && at_front;

  // The answer reaches early on the second edge after the flip, which is the
  // end of the cycle in which answer_due is set. The loop is given the
  // decision before the probe while the tap is displaced, so the probe does
  // not move the DCO.
  assign loop_early = (early & ~displaced) | ({4{!expected}} & displaced);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      probing          <= 1'b0;
      probe_tap        <= '0;
      expected         <= 1'b0;
      gap              <= '0;
      watch            <= '0;
      lead             <= '0;
      furthest         <= '0;
      answer_due       <= '0;
      displaced_before <= '0;
    end else if (forget || clear || !run) begin
      probing          <= 1'b0;
      answer_due       <= '0;
      displaced_before <= '0;
      if (forget) gap <= '0;
    end else begin
      answer_due       <= probed;
      displaced_before <= displaced;
      if (probed != 4'b0000) begin
        probing  <= 1'b0;
        expected <= probe_bit;
        gap      <= GAP_BITS'(PROBE_GAP);
      end else if (probing) begin
        // A tap that changes by itself needs no probe, and one that does not
        // come back to its front in time is watched again after the gap
        watch    <= watch + 1'b1;
        lead     <= probe_bit ? lead - step : lead + step;
        if (watch < WATCH_BITS'(PROBE_WATCH) && lead > furthest) furthest <= lead;
        if (!quiet[probe_tap] || watch == WATCH_BITS'(PROBE_WATCH + PROBE_WAIT)) begin
          probing <= 1'b0;
          gap     <= GAP_BITS'(PROBE_GAP);
        end
      end else begin
        if (gap != 0) gap <= gap - 1'b1;
        if (gap == 0 && found && displaced == 4'b0000 && displaced_before == 4'b0000) begin
          probing   <= 1'b1;
          probe_tap <= candidate;
          watch     <= '0;
          lead      <= '0;
          furthest  <= '0;
        end
      end
    end

endmodule
