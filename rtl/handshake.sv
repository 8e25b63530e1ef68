// Handshake for held data between two clock domains.
// The source holds the word and flips its request toggle, the destination
// copies the word once the synchronised request differs from its own
// acknowledge toggle and flips that back. A new word is accepted only when
// the acknowledge has returned, and timed_out rises if it takes longer than
// TIMEOUT source cycles, so that the caller can give up rather than wait.
module handshake #(
  parameter int WIDTH   = 8,
  parameter int TIMEOUT = 64
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] source_data,
  output logic             busy,
  output logic             timed_out,

  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data,
  output logic             target_valid
);

  localparam int COUNT_BITS = $clog2(TIMEOUT + 1);

  // Source side
  logic             request, acknowledge_seen;
  logic [WIDTH-1:0] held;
  logic [COUNT_BITS-1:0] waited;
  logic             acknowledge;

  bit_sync u_acknowledge_sync (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_seen)
  );

  assign busy = request != acknowledge_seen;

  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      request   <= 1'b0;
      held      <= '0;
      waited    <= '0;
      timed_out <= 1'b0;
    end else if (!busy) begin
      waited    <= '0;
      timed_out <= 1'b0;
      if (send) begin
        request <= !request;
        held    <= source_data;
      end
    end else if (waited != COUNT_BITS'(TIMEOUT)) begin
      waited <= waited + 1'b1;
    end else begin
      timed_out <= 1'b1;
    end

  // Target side. The held word has been stable for at least two target
  // cycles when the synchronised request changes, so it is read directly.
  logic request_seen;

  bit_sync u_request_sync (
    .clk   (target_clk),
    .rst_n (target_rst_n),
    .d     (request),
    .q     (request_seen)
  );

  always_ff @(posedge target_clk or negedge target_rst_n)
    if (!target_rst_n) begin
      acknowledge  <= 1'b0;
      target_data  <= '0;
      target_valid <= 1'b0;
    end else begin
      target_valid <= request_seen != acknowledge;
      if (request_seen != acknowledge) begin
        acknowledge <= request_seen;
        target_data <= held;
      end
    end

endmodule
