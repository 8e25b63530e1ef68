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
