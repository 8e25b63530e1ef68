# No operating point for the stagger testbench at ff and -40 °C

At ff (1.89 V, low passives) and -40 °C the stagger testbench found no operating point. Dynamic and true gmin stepping failed, then source stepping, and ngspice's transient fallback ran until the bench's time limit stopped it. The other five corner and temperature points converged by gmin stepping.

The testbench set .nodeset values of 0.9 V on the inputs and first-stage outputs of both clock buffers (gp, gn, ap and an). Those inputs are gate-only nodes whose one DC path is the 100 kΩ feedback resistor to the first stage's output, so they are the high-impedance part of each buffer's bias, and their real level is the first stage's trip point, 0.85 V at that corner. The nodesets had been added while the buffer still had xhigh_po feedback resistors, to help that case. With high_po feedback they no longer help: a hand run of the testbench's operating point at ff and -40 °C, with the tank's .ic kept, converged by true gmin stepping once the nodesets were left out, with both buffer inputs at 0.850 V and both bias outputs at 0.583 V (schematic, ff, -40 °C). With the nodesets the same run failed gmin and source stepping as before.

The nodesets are gone from the testbench, and no element was added to either block. The buffer inputs keep their only DC path through the feedback resistors, which is what the circuit has.
