# Divider: counter master too slow against its keeper at ss

With 0.42/1 um keepers in both counter latches and a minimum inverter for t0, the divider counted
right at 1.94 GHz but stopped at 2.1 GHz at ss (schematic, hand run, 1.71 V, 125 C). A falls one
clk period after it rises, and in that time the j1 master rose only to 1.0 V, because the keeper's
nmos held it down and pulled t0 to 1.5 V. The master fell back when A fell and the counter stayed
in state 100.

The master keepers are now 0.42/2 um, the master pass pfet 0.65 um, and the t0 inverter 1.26/0.65 um.
The count testbench then counted 26 and 27 at 2.1 GHz at ss and failed at 2.3 GHz.
