// Modulator delay line and tap-by-tap realignment of the four dividers.
// Tap k's divider gets the modulator bit delayed by k + 1 cycles, or tap 0's
// bit in every tap when the FIR mode is off. After a realignment the taps are
// released one a cycle, tap 0 first, and the loop may run two cycles after
// the last release, which is the first cycle in which all four taps decide.
module tap_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       y,
  input  logic       fir_mode,
  output logic [3:0] mc,
  output logic [3:0] realign,
  output logic       run
);

  // Delay line
  logic [3:0] line;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) line <= '0;
    else        line <= {line[2:0], y};

  assign mc = fir_mode ? line : {4{line[0]}};

  // Release sequence
  logic wait_cycle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      realign    <= 4'b1111;
      wait_cycle <= 1'b1;
    end else if (hold) begin
      realign    <= 4'b1111;
      wait_cycle <= 1'b1;
    end else begin
      realign    <= {realign[2:0], 1'b0};
      wait_cycle <= realign != 4'b0000;
    end

  // Tap k is released by the analog top at the tap 0 edge after realign[k]
  // falls and decides one cycle later, so the sum is whole two cycles after
  // realign[3] falls.
  assign run = (realign == 4'b0000) && !wait_cycle;

endmodule
