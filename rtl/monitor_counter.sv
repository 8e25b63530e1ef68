// Frequency monitor counter, clk_mon domain. It counts clk_mon cycles while
// the gate from clk is high and sends the count and a void flag to clk when
// the gate falls. The gate is void if a dropout was detected or held at any
// time while it was open.
module monitor_counter (
  input  logic        clk_mon,
  input  logic        rst_n,
  input  logic        gate,
  input  logic        dropout,
  output logic        send,
  output logic [18:0] result
);

  logic        gate_seen, gate_last, void_gate;
  logic [17:0] count;

  bit_sync u_gate_sync (.clk(clk_mon), .rst_n(rst_n), .d(gate), .q(gate_seen));

  always_ff @(posedge clk_mon or negedge rst_n)
    if (!rst_n) begin
      gate_last <= 1'b0;
      count     <= '0;
      void_gate <= 1'b0;
      send      <= 1'b0;
      result    <= '0;
    end else begin
      gate_last <= gate_seen;
      send      <= 1'b0;

      if (gate_seen && !gate_last) begin
        count     <= 18'd1;
        void_gate <= dropout;
      end else if (gate_seen) begin
        if (count != '1) count <= count + 1'b1;
        if (dropout)     void_gate <= 1'b1;
      end else if (gate_last) begin
        send   <= 1'b1;
        result <= {void_gate || dropout, count};
      end
    end

endmodule
