# Tap dividers stop counting at tt and -40 °C

In the stagger testbench at tt and -40 °C no tap gave an output edge, tap 0 on the unchanged clk_int included, so the stagger could not be measured there. The two clocks were fine (clk_stagger 316 ps after clk_int, half a period within 0.2 %). Inside tap 0's divider the Johnson counter stepped five times after the release (q1, q2 and q0 rose, then q1 and q2 fell by 9.1 ns) and then stuck with q0 high. From there the slave node s0 of the first counter flop toggled every prescaler period but reached only 0.98 V, so q0 never fell, and flop B stopped swallowing. That looks like the slave write of row D5 of the design review losing to its keeper again in the cold. The divider's own testbench also fails at tt and -40 °C on this branch (its first edge measure finds nothing), while the divider rows in the sign-off configuration run only at the three locked corners and do not see it.

The fault is in the divider cell, not in the stagger, and the stagger rows at -40 °C stay failing until the divider counts there. Once it does, the stagger testbench needs no change.

Mended later: with the divider's release synchroniser and the stagger bench's buffer nodesets removed, the taps count at tt -40 °C and the stagger is 1.25 % of half a period there (schematic, stagger bench; failure note on the stagger operating point).
