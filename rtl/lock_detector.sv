// Lock detector on phase and frequency. The loop's cycles are taken in parts
// of WINDOW/4, and at the end of each part the last WINDOW cycles are judged:
// the tap sum must add up to no more than BALANCE either way, no run of one
// sign may be longer than LONGEST_RUN, every tap's decision must have toggled
// within the last TOGGLE_SPAN running cycles, the integral must have moved by
// no more than CODE_SPAN (1/64 LSB) and no cycle slip may have been seen.
// Lock falls on a saturated integral, a slip, or a sum of +-4 held for
// ONE_SIDED cycles. The toggle ages survive clear, because after a
// realignment one tap can sit on one side for several windows while the loop
// is in fact locked; forget wipes them. The toggle rule holds only while the
// fraction has moved within TOGGLE_SPAN cycles: the taps are thresholds spread
// over a DCO period, and with a fixed fraction such as 2/3 the FIR places the
// outer ones beyond the loop's own wander, so in a true lock they never change.
module lock_detector #(
  parameter int WINDOW      = 64,
  parameter int BALANCE     = 96,
  parameter int LONGEST_RUN = 16,
  parameter int CODE_SPAN   = 128,
  parameter int ONE_SIDED   = 32,
  parameter int TOGGLE_SPAN = 512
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
  input  logic [23:0]       fraction,
  input  logic              slip,
  output logic              lock
);

  localparam int PART       = WINDOW / 4;
  localparam int COUNT_BITS = $clog2(PART);
  localparam int RUN_BITS   = $clog2(LONGEST_RUN + 2);
  localparam int SIDE_BITS  = $clog2(ONE_SIDED + 1);
  localparam int SUM_BITS   = $clog2(4 * WINDOW + 1) + 1;
  localparam int AGE_BITS   = $clog2(TOGGLE_SPAN + 1);

  logic [COUNT_BITS-1:0]      position;
  logic [2:0]                 parts_seen;
  logic [RUN_BITS-1:0]        run_length;
  logic [SIDE_BITS-1:0]       one_sided_count;
  logic [3:0]                 last_early;
  logic                       last_positive;
  logic [AGE_BITS-1:0]        age [4];
  logic [AGE_BITS-1:0]        still;
  logic [23:0]                last_fraction;
  logic                       sweeping;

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
  logic [3:0]                 recent;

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

  always_comb
    for (int k = 0; k < 4; k++)
      recent[k] = (early[k] != last_early[k]) || age[k] < AGE_BITS'(TOGGLE_SPAN);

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
               && (recent == 4'b1111 || !sweeping)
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

  // Cycles since the fraction last moved
  assign sweeping = still < AGE_BITS'(TOGGLE_SPAN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_fraction <= '0;
      still         <= AGE_BITS'(TOGGLE_SPAN);
    end else begin
      last_fraction <= fraction;
      if (fraction != last_fraction)             still <= '0;
      else if (still != AGE_BITS'(TOGGLE_SPAN)) still <= still + 1'b1;
    end

  // Cycles since each tap's decision last changed
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int k = 0; k < 4; k++) age[k] <= AGE_BITS'(TOGGLE_SPAN);
    else if (forget)
      for (int k = 0; k < 4; k++) age[k] <= AGE_BITS'(TOGGLE_SPAN);
    else if (run && !clear)
      for (int k = 0; k < 4; k++)
        if (early[k] != last_early[k])             age[k] <= '0;
        else if (age[k] != AGE_BITS'(TOGGLE_SPAN)) age[k] <= age[k] + 1'b1;

endmodule
