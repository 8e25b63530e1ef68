// Two-flop synchroniser for one level signal
module bit_sync #(
  parameter logic RESET = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= RESET;
      q     <= RESET;
    end else begin
      stage <= d;
      q     <= stage;
    end

endmodule
