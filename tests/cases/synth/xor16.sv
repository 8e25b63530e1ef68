// Sixteen-input parity into one flop
module xor16 (
  input  logic        clk,
  input  logic [15:0] early,
  output logic        parity
);

  always_ff @(posedge clk) parity <= ^early;

endmodule
