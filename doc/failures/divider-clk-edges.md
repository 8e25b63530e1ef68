# Divider: TSPC stages fail on a slow clk

A first release-phase sweep hung ten dividers on one sky130_fd_sc_hd__clkbuf_4. Each divider puts about
30 fF of gate on clk, so the buffer's edges slowed to a few hundred picoseconds at 1.94 GHz. The TSPC
prescaler and retiming flop then missed edges: at tt no output edge came within 26 clk periods of the
release, and at ss the output ran free (schematic, ss, 1.94 GHz).

TSPC needs sharp clk edges. The benches now drive each divider from its own clkbuf_4, or five from one
clkbuf_16, and the clk pin load is listed in the divider notes so that the clock driver can be sized for it.
