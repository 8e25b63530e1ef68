# Divider: dip on the TSPC synchroniser output

The first divider netlist placed the data-gated nmos of each TSPC second stage above the clk-gated one.
When clk rose, the node between them fell and pulled the first-stage output down through the gate-source
capacitance, from 1.9 V to 1.4 V, so the second stage discharged slowly. The third stage then saw its
precharged input high for longer and the synchroniser output `rst` dipped from 1.8 V to 1.1 V on every
clk edge while realign was held (schematic, tt, 1.94 GHz).

We moved the clk device to the top of every second and third stage, with the data device on the rail,
and made the second stage stronger than the third (1.26 um against 0.65 um on `rst`). The first-stage
node now stays above 1.7 V and the dip on `rst` is 0.2 V.
