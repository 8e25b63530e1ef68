// Missed-cycle check on tap 0's divider output. The reference toggle is
// compared at successive divider edges, and missed flips whenever two edges
// saw no reference edge between them. Near lock the reference toggle changes
// half a cycle from these edges, and the missed-cycle rule is used only then.
module tap_monitor (
  input  logic tap0,
  input  logic rst_n,
  input  logic reference_toggle,
  output logic missed_toggle
);

  logic rst_tap_n, reference_seen, reference_last;

  reset_sync u_reset_sync (
    .clk        (tap0),
    .rst_n      (rst_n),
    .rst_sync_n (rst_tap_n)
  );

  bit_sync u_reference_sync (
    .clk   (tap0),
    .rst_n (rst_tap_n),
    .d     (reference_toggle),
    .q     (reference_seen)
  );

  always_ff @(posedge tap0 or negedge rst_tap_n)
    if (!rst_tap_n) begin
      reference_last <= 1'b0;
      missed_toggle  <= 1'b0;
    end else begin
      reference_last <= reference_seen;
      if (reference_seen == reference_last) missed_toggle <= !missed_toggle;
    end

endmodule
