# Model's SAFF threshold taken on the bench's fast data edge

The model decides each tap early when its rising edge comes before ref plus saff_threshold_ps. That
key was a placeholder from the saff bench's notes, 0 ps at tt and −1 ps at ss and ff, because the saff
bench drives d from an inverter and the cell's first data inverter is trimmed so that the threshold
sits at the clk pin there. In the loop the divider's output stage pulls its tap up through three series
nfets, and the tap rises in about 200 ps (10 to 90 %, 207 ps at tt in the loop record). The long first
inverter then switches some 40 ps later against the clock path, so the SAFF calls a tap early only when
it leads ref by about 43 ps at tt and 58 ps at ss.

In the typical ten-cycle run of the clean-clone CI record tap 3 led ref by 26.7 ps at row 13 and the
transistor SAFF called it late, while the model called its own tap, 39.6 ps ahead, early. The runs'
codes then parted, and the model answered the step with 18.6 ps against the transistors' 11.7 ps
(58.4 %). A lone SAFF driven with the record's own ref and tap edges turns between 43.7 and 46.7 ps of
lead, and a linear ramp of 30, 100 and 207 ps on the same ref edge gives −3.3, −21.7 and −45.5 ps.

The fix is a second SAFF deck in the model bench, run on the divider cell's own output with tap 0's
loads and clk_int's edges from the cml2cmos bench, with ref from the reference buffer at the loop
bench's edge. It finds the lead at which the decision turns by bisection, and saff_threshold_ps is
taken from it at every corner (−43.1 ps at tt, −58.4 ps at ss, −32.0 ps at ff). With it the model
repeats every SAFF decision and fine code of the tt and ss records and agrees within 2.1 % at tt and
3.5 % at ss. The ff agreement stays 19.9 %, which comes from the divider delay placeholders (model,
tenstep, runs/loop-agreement/typical-corner.md).

The offset is common to the four taps, so in the product it is a constant phase between the reference
and the divider, not a loop error. Note that the divider cell's output inverter is sized for 60 ps
edges into about 35 fF, while the schematic loop runs show tap edges of 175 to 257 ps from ff to ss.
