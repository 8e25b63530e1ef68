// Slip check on tap 0's divider output. A Gray count of tap 0's edges crosses
// into clk through two flops a bit, and once the divider runs every clk cycle
// must see it advance by exactly one. A slipping divider gives a cycle with no
// edge or with two, and a divider that miscounts gives several. Near lock tap
// 0's edges fall half a reference cycle from clk's, clear of the sampling.
module slip_check (
  input  logic clk,
  input  logic tap0,
  input  logic rst_n,
  input  logic hold,
  output logic slip
);

  logic rst_tap_n, rst_clk_n;

  reset_sync u_reset_tap (.clk(tap0), .rst_n(rst_n), .rst_sync_n(rst_tap_n));
  reset_sync u_reset_clk (.clk(clk),  .rst_n(rst_n), .rst_sync_n(rst_clk_n));

  // Tap 0 edge count
  logic [3:0] count, count_next, gray;

  assign count_next = count + 1'b1;

  always_ff @(posedge tap0 or negedge rst_tap_n)
    if (!rst_tap_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // Into clk
  // Only one bit of the Gray count moves at an edge, so a sample taken while
  // it moves still reads one of the two counts around it.
  logic [3:0] gray_stage, gray_seen, seen, seen_last, edges;
  logic       armed;

  assign seen = {gray_seen[3], ^gray_seen[3:2], ^gray_seen[3:1], ^gray_seen[3:0]};

  assign edges = seen - seen_last;

  // Armed on the first edge after a release, so a held divider is no slip
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      gray_stage <= '0;
      gray_seen  <= '0;
      seen_last  <= '0;
      armed      <= 1'b0;
    end else begin
      gray_stage <= gray;
      gray_seen  <= gray_stage;
      seen_last  <= seen;
      if (hold)                armed <= 1'b0;
      else if (edges != 4'd0)  armed <= 1'b1;
    end

  assign slip = armed && edges != 4'd1;

endmodule
