# Tap dividers stop counting at tt and -40 °C

In the stagger testbench at tt and -40 °C no tap gave an output edge, tap 0 on the unchanged clk_int included, so the stagger could not be measured there. The two clocks were fine (clk_stagger 316 ps after clk_int, half a period within 0.2 %). Inside tap 0's divider, flop A toggled every second clock period after the release, but flop B rose once at 8.6 ns and stayed high, and q0, q1 and q2 of the Johnson counter each rose once and stayed high, so the counter never returned to its output states. The divider's own testbench at tt and -40 °C fails the same way on this branch (its first edge measure finds nothing), while the divider rows in the sign-off configuration run only at the three locked corners and do not see it.

The fault is in the divider cell, not in the stagger, and the stagger rows at -40 °C stay failing until the divider counts there. Once it does, the stagger testbench needs no change.
