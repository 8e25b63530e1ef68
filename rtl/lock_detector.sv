// Lock detector on phase and frequency, judged over fixed windows of WINDOW
// loop cycles. A window passes when the tap sum adds up to no more than
// BALANCE either way, no run of one sign is longer than LONGEST_RUN, every
// tap's decision has toggled, the integral has moved by no more than
// CODE_SPAN and no cycle slip was seen; lock rises at the end of the first
// window that passes. Lock falls on a saturated integral, a slip, or a sum of
// +-4 held for ONE_SIDED cycles.
module lock_detector #(
  parameter int WINDOW      = 64,
  parameter int BALANCE     = 32,
  parameter int LONGEST_RUN = 16,
  parameter int CODE_SPAN   = 128,
  parameter int ONE_SIDED   = 32
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              run,
  input  logic [15:0]       code,
  input  logic              code_at_end,
  input  logic signed [3:0] tap_sum,
  input  logic [3:0]        early,
  input  logic              slip,
  output logic              lock
);

  localparam int COUNT_BITS = $clog2(WINDOW);
  localparam int RUN_BITS   = $clog2(LONGEST_RUN + 2);
  localparam int SIDE_BITS  = $clog2(ONE_SIDED + 1);
  localparam int SUM_BITS   = $clog2(4 * WINDOW + 1) + 1;

  logic [COUNT_BITS-1:0]      position;
  logic signed [SUM_BITS-1:0] balance;
  logic [RUN_BITS-1:0]        run_length;
  logic [SIDE_BITS-1:0]       one_sided_count;
  logic [3:0]                 last_early, toggled;
  logic [15:0]                code_low, code_high;
  logic                       last_positive, run_too_long, slipped;

  // This cycle's contributions
  logic signed [SUM_BITS-1:0] balance_next;
  logic [RUN_BITS-1:0]        run_next;
  logic [3:0]                 toggled_next;
  logic [15:0]                low_next, high_next;
  logic                       first, same_sign, extreme, lost, passed;

  assign first        = position == 0;
  assign balance_next = (first ? '0 : balance) + SUM_BITS'(tap_sum);
  assign same_sign    = tap_sum != 0 && run_length != 0 && (tap_sum > 0) == last_positive;

  always_comb begin
    if (tap_sum == 0)    run_next = '0;
    else if (!same_sign) run_next = RUN_BITS'(1);
    else if (run_length > RUN_BITS'(LONGEST_RUN)) run_next = run_length;
    else                 run_next = run_length + 1'b1;
  end

  assign toggled_next = (first ? 4'b0000 : toggled) | (early ^ last_early);
  assign low_next     = (first || code < code_low)  ? code : code_low;
  assign high_next    = (first || code > code_high) ? code : code_high;

  assign passed = (balance_next <= SUM_BITS'(BALANCE)) && (balance_next >= -SUM_BITS'(BALANCE))
               && !(first ? 1'b0 : run_too_long) && run_next <= RUN_BITS'(LONGEST_RUN)
               && toggled_next == 4'b1111
               && (high_next - low_next) <= 16'(CODE_SPAN)
               && !(first ? 1'b0 : slipped) && !slip;

  // Loss of lock
  assign extreme = tap_sum == 4 || tap_sum == -4;
  assign lost    = code_at_end || slip
                || (extreme && same_sign && one_sided_count >= SIDE_BITS'(ONE_SIDED - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position        <= '0;
      balance         <= '0;
      run_length      <= '0;
      one_sided_count <= '0;
      last_early      <= '0;
      toggled         <= '0;
      code_low        <= '0;
      code_high       <= '0;
      last_positive   <= 1'b0;
      run_too_long    <= 1'b0;
      slipped         <= 1'b0;
      lock            <= 1'b0;
    end else if (clear) begin
      position        <= '0;
      run_length      <= '0;
      one_sided_count <= '0;
      last_early      <= early;
      lock            <= 1'b0;
    end else if (run) begin
      position      <= (position == COUNT_BITS'(WINDOW - 1)) ? '0 : position + 1'b1;
      balance       <= balance_next;
      run_length    <= run_next;
      last_early    <= early;
      toggled       <= toggled_next;
      code_low      <= low_next;
      code_high     <= high_next;
      run_too_long  <= (first ? 1'b0 : run_too_long) || run_next > RUN_BITS'(LONGEST_RUN);
      slipped       <= (first ? 1'b0 : slipped) || slip;
      if (tap_sum != 0) last_positive <= tap_sum > 0;

      // One-sided count for loss of lock
      if (!extreme)                                    one_sided_count <= '0;
      else if (!same_sign)                             one_sided_count <= SIDE_BITS'(1);
      else if (one_sided_count != SIDE_BITS'(ONE_SIDED)) one_sided_count <= one_sided_count + 1'b1;

      if (lost)
        lock <= 1'b0;
      else if (position == COUNT_BITS'(WINDOW - 1) && passed)
        lock <= 1'b1;
    end

endmodule
