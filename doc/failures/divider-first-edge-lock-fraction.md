# Divider: first edge more than one period early at ff at the lock fraction

With the divider bench at the lock fraction (reference period 26 + 2/3 clk periods, pattern 0 1 1
from the release) on the real clock buffer, the first divider edge after release came 1.12 clk
periods before the reference edge at ff, 125 C, 2.075 GHz, and 0.94 at ff, -40 C (schematic, first
run with the contention-free counter and realign retimed by a dfxtp_1). The same run read 0.80 at tt
and 0.46 at ss, with the edge late rather than early at ss.

The first count after release is 26 against 26 + 2/3, so the edge is due 2/3 of a period early, and
the release phase spreads it over one more period. Where that one-period window sits depends on the
realign flop's clock-to-output, flop A's setup and the output latch, which are times, not clk periods.
They are shortest at ff, where the clock is also fastest, so the window slid below -1 there. Between
ff at 125 C and ss at -40 C the window moved by about 0.75 clk period.

Flop A now takes realign through two inverters with 0.3 um long devices on the release edge, which
add 0.12 ns at ff to 0.19 ns at ss, and the bench retimes realign with the analog top's own
sky130_fd_sc_hd__dfstp_1, which is 25 to 55 ps slower than the dfxtp_1. Both move the window later.
The added delay is largest at ss, where the window was already latest, so the margin left at both
ends is small.

The divider bench now reads at most 0.85 clk period, at ss, -40 C, and 0.69 at ff, -40 C (schematic,
all three corners at -40 and 125 C). The four release phases are a quarter period apart. A second run at
ss, -40 C with the phases moved by an eighth read at most 0.73, so no release phase there passes 0.98,
but the margin is small at both ends and the spread over the corners should shrink.
