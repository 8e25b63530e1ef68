# Preload search found no oscillation at the slow corner

The first preload trial at the slow corner reported no oscillation at coarse 32, fine 448, so the loop bench stopped there. The DCO did oscillate (0.52 V peak a side), but at about 1.49 GHz the 90th rising edge of clk_int, where the frequency window ended, came after the trial's 60 ns. The trial now runs 70 ns and counts 50 periods from the 30th rising edge, which fits down to about 1.3 GHz, the bottom of the slow corner's range.
