`timescale 1ps/1fs
// Behavioural 26/27 dividers with the analog top's realignment retiming.
// Each divider counts DCO edges and rises on the last edge of its count,
// capturing its mc bit there for the next count. Taps 1 and 3 count falling
// edges, as the analog top clocks them from the buffer on the swapped tank. realign[0] is retimed
// to the reference rising edge and realign[1..3] to tap 0's output edge, and
// a released divider rises on the 26th or 27th DCO edge after its release.
module loop_dividers (
  input  wire [9:0] din,
  output wire [3:0] dout
);

  // A-line order: dco reference mc0..3 realign0..3, first node on the MSB
  wire       dco = din[9];
  wire       reference = din[8];
  wire [3:0] mc      = {din[4], din[5], din[6], din[7]};
  wire [3:0] realign = {din[0], din[1], din[2], din[3]};

  reg        hold_first = 1'b1;
  reg  [3:1] hold_rest  = 3'b111;
  wire [3:0] hold = {hold_rest, hold_first};
  wire [3:0] out;

  // Release retiming
  always @(posedge reference) hold_first <= realign[0];
  always @(posedge out[0])    hold_rest  <= realign[3:1];

  genvar k;
  generate
    for (k = 0; k < 4; k = k + 1) begin : tap
      reg [4:0] count   = 5'd0;
      reg [4:0] modulus = 5'd26;
      reg       high    = 1'b0;
      wire      tap_clock = (k % 2 == 1) ? !dco : dco;

      always @(posedge tap_clock)
        if (hold[k]) begin
          count   <= 5'd0;
          high    <= 1'b0;
          modulus <= 5'd26 + mc[k];
        end else if (count + 5'd1 == modulus) begin
          count   <= 5'd0;
          high    <= 1'b1;
          modulus <= 5'd26 + mc[k];
        end else begin
          count <= count + 5'd1;
          if (count + 5'd1 == 5'd13) high <= 1'b0;
        end

      assign out[k] = high;
    end
  endgenerate

  assign dout = {out[0], out[1], out[2], out[3]};

endmodule
