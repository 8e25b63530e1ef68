# Divider: first edge early at ff with the output latch open for all of A's high period

With the output latch open for the whole clk period in which A is high, out rose one A clk-to-q and
one latch delay after the clk edge on which A rose. The first edge after release then came 0.35 clk
period early on average at tt, and the divider bench read 0.85 at tt and 1.17 at ff against a limit of
1 (schematic, 1.94 GHz). The release phase spreads the first edge over one clk period, so the centre
has to sit within half a period of the ideal, and the presets and the synchroniser only move it in
whole clk periods.

The output latch now opens only in the clk-low half of A's high period, through a third series device
on A's precharged node a_n2, which moves out to the falling clk edge half a period later. The three
series nmos passed the high on x too slowly at ss, and out missed its falling edge, so the output
inverter's nmos became a 3 um low threshold device that switches well below the passed high.
