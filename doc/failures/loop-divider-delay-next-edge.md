# Divider delay read one DCO period short at the slow corner

loopmeas took the divider's delay from the latest rising clk_int edge before each divider output edge.
The divider's output latch opens in the clock's low half, so an output edge follows the falling clock
edge half a period after the rising edge that the divider counted, plus the latch's own delay. At the
typical corner that sums to about 550 ps, inside one DCO period. At the slow corner it is about 650 ps, so
the output lands just after the next rising edge, and loopmeas printed 14 to 25 ps (schematic, ss, ten-cycle
run). The behavioural settling run took that figure for its dividers.

Fix: the counted edge is now the rising edge just before the latest falling edge that precedes the output,
which holds as long as the latch delay stays under one DCO period. The unit test puts outputs 0.875 and 1.04
periods after their counted edges and checks both figures, and checks that swapped rising and falling
edges give a figure half a period off. loopmeas now refuses a divider delay taken from a tank pair in
place of clk_int.

Taps 1 and 3 count clk_stagger, whose rising edges sit half a period from clk_int's, so the first run with
the new rule read 710 ps at the typical corner as the mean of 556 ps on taps 0 and 2 and about 870 ps on
taps 1 and 3 (schematic, tt, ten-cycle run). The loop bench now takes the delay on taps 0 and 2 alone
(`--delay-taps 0,2`), which re-reads that run as 556.5 ps.
