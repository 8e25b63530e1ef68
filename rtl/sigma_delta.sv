// Third-order single-loop delta-sigma modulator with a 1-bit quantizer.
// Three delaying integrators in a chain carry the quantizer output back to
// each stage with the weights a0, a1, a2 = 1, 4, 4, and the third integrator
// takes the second one's state divided by b1 = 4 (a two-bit shift).
// In units of the input fraction: x1 += u - y, x2 += x1 + 4*(1/2 - y),
// x3 += x2/4 + 4*(1/2 - y), y = (x3 >= 0). This is stable for inputs of
// about 0.15 to 0.85 and keeps mean(y) equal to the input exactly. A seeded
// dither of +-2^-dither_shift is added to the input; 25 gives the smallest.
module sigma_delta #(
  parameter logic [22:0] SEED = 23'h5a3c96
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [23:0] fraction,
  input  logic [4:0]  dither_shift,
  output logic        y,
  output logic        overload
);

  // Integrator states carry 25 fraction bits: the input's 24 and one more,
  // so the smallest dither is +-1/2 input LSB. Its sign is pseudo-random with
  // a mean of zero, so it leaves mean(y) at the input.
  localparam int FRAC = 25;
  localparam int W1 = FRAC + 5;
  localparam int W2 = FRAC + 7;
  localparam int W3 = FRAC + 6;

  localparam logic signed [W2+1:0] ONE = 1 <<< FRAC;

  logic [22:0] lfsr;
  logic signed [W1-1:0] x1;
  logic signed [W2-1:0] x2;
  logic signed [W3-1:0] x3;

  // Pseudo-random dither, x^23 + x^18 + 1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) lfsr <= SEED;
    else        lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

  // Integrator inputs
  logic signed [W2+1:0] input_term, dither, feedback_first, feedback_inner;
  logic signed [W2+1:0] sum1, sum2, sum3, magnitude;
  logic [4:0]           shift_used;

  // Shifts under 8 would push the input out of the stable range
  assign shift_used = (dither_shift < 5'd8) ? 5'd8 : dither_shift;

  always_comb begin
    input_term     = (W2+2)'($signed({1'b0, fraction, 1'b0}));
    magnitude      = (W2+2)'(1) <<< (FRAC - int'(shift_used));
    dither         = lfsr[0] ? magnitude : -magnitude;
    feedback_first = y ? ONE : '0;
    feedback_inner = y ? -(ONE <<< 1) : (ONE <<< 1);

    sum1 = (W2+2)'(x1) + input_term + dither - feedback_first;
    sum2 = (W2+2)'(x2) + (W2+2)'(x1) + feedback_inner;
    sum3 = (W2+2)'(x3) + ((W2+2)'(x2) >>> 2) + feedback_inner;
  end

  // Saturating integrators
  function automatic logic signed [W2+1:0] clamp(input logic signed [W2+1:0] value, input int width);
    logic signed [W2+1:0] top, bottom;
    top    = (1 <<< (width - 1)) - 1;
    bottom = -(1 <<< (width - 1));
    if (value > top)         return top;
    else if (value < bottom) return bottom;
    else                     return value;
  endfunction

  logic signed [W2+1:0] next1, next2, next3;
  assign next1 = clamp(sum1, W1);
  assign next2 = clamp(sum2, W2);
  assign next3 = clamp(sum3, W3);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      x1       <= '0;
      x2       <= '0;
      x3       <= '0;
      y        <= 1'b0;
      overload <= 1'b0;
    end else begin
      x1       <= next1[W1-1:0];
      x2       <= next2[W2-1:0];
      x3       <= next3[W3-1:0];
      y        <= !next3[W2+1];
      overload <= (next1 != sum1) || (next2 != sum2) || (next3 != sum3);
    end

endmodule
