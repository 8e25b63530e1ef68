// Reference dropout detector and lock outputs, clk_mon domain.
// A dropout is no reference toggle for QUIET clk_mon cycles at any time, or,
// while lock is up, a missed reference cycle reported by tap_monitor. It is
// held until the clk domain acknowledges with its own lock cleared and the
// reference toggles again; the acknowledge must be seen low first, so a stale
// one from the last dropout never releases a new one. Lock falls and loss of
// lock rises in the cycle after the detection. stopped is raised by the quiet
// rule alone, because clk is still then, and may hold clk logic at once.
module dropout_detector #(
  parameter int QUIET = 8
) (
  input  logic clk_mon,
  input  logic rst_n,
  input  logic reference_toggle,
  input  logic missed_toggle,
  input  logic core_lock,
  input  logic acknowledge,
  output logic dropout,
  output logic stopped,
  output logic detected,
  output logic lock,
  output logic loss_of_lock,
  output logic heartbeat
);

  localparam int QUIET_BITS = $clog2(QUIET + 1);

  logic reference_seen, reference_last, missed_seen, missed_last;
  logic lock_seen, acknowledge_seen, acknowledge_low;
  logic [QUIET_BITS-1:0] quiet;
  logic [2:0] beat;
  logic quiet_now, missed_now;

  bit_sync u_reference_sync   (.clk(clk_mon), .rst_n(rst_n), .d(reference_toggle), .q(reference_seen));
  bit_sync u_missed_sync      (.clk(clk_mon), .rst_n(rst_n), .d(missed_toggle),    .q(missed_seen));
  bit_sync u_lock_sync        (.clk(clk_mon), .rst_n(rst_n), .d(core_lock),        .q(lock_seen));
  bit_sync u_acknowledge_sync (.clk(clk_mon), .rst_n(rst_n), .d(acknowledge),      .q(acknowledge_seen));

  // Quiet reference
  always_ff @(posedge clk_mon or negedge rst_n)
    if (!rst_n) begin
      reference_last <= 1'b0;
      quiet          <= '0;
    end else begin
      reference_last <= reference_seen;
      if (reference_seen != reference_last) quiet <= '0;
      else if (quiet != QUIET_BITS'(QUIET)) quiet <= quiet + 1'b1;
    end

  assign quiet_now  = quiet == QUIET_BITS'(QUIET);
  assign missed_now = lock && (missed_seen != missed_last);
  assign detected   = quiet_now || missed_now;

  // Held dropout
  always_ff @(posedge clk_mon or negedge rst_n)
    if (!rst_n) begin
      missed_last     <= 1'b0;
      dropout         <= 1'b0;
      stopped         <= 1'b0;
      acknowledge_low <= 1'b0;
    end else begin
      missed_last <= missed_seen;
      if (quiet_now) stopped <= 1'b1;
      if (!dropout) begin
        dropout         <= detected;
        acknowledge_low <= !acknowledge_seen;
      end else if (!acknowledge_seen) begin
        acknowledge_low <= 1'b1;
      end else if (acknowledge_low && !detected) begin
        dropout <= 1'b0;
        stopped <= 1'b0;
      end
    end

  // Lock outputs
  always_ff @(posedge clk_mon or negedge rst_n)
    if (!rst_n) begin
      lock         <= 1'b0;
      loss_of_lock <= 1'b0;
    end else begin
      lock <= lock_seen && !dropout && !detected;
      if (lock && (detected || !lock_seen)) loss_of_lock <= 1'b1;
      else if (!lock && lock_seen && !dropout && !detected) loss_of_lock <= 1'b0;
    end

  // Heartbeat for the clk_mon-alive flag in clk, slow enough to sample
  always_ff @(posedge clk_mon or negedge rst_n)
    if (!rst_n) beat <= '0;
    else        beat <= beat + 1'b1;

  assign heartbeat = beat[2];

endmodule
