# No operating point for the stagger testbench at ff and -40 °C

At ff (1.89 V, low passives) and -40 °C the stagger testbench found no operating point. Dynamic and true gmin stepping failed, then source stepping, and ngspice's transient fallback ran until the bench's time limit stopped it. The other five corner and temperature points converged by gmin stepping.

The testbench set .nodeset values of 0.9 V on the inputs and first-stage outputs of both clock buffers (gp, gn, ap and an). Those inputs are gate-only nodes whose one DC path is the 100 kΩ feedback resistor to the first stage's output, so they are the high-impedance part of each buffer's bias, and their real level is the first stage's trip point, 0.85 V at that corner. The nodesets had been added while the buffer still had xhigh_po feedback resistors, to help that case, and with high_po feedback they no longer help. A hand run of the testbench's operating point at ff and -40 °C with the tank's .ic kept converged by true gmin stepping once the nodesets were left out, with both buffer inputs at 0.850 V and both bias outputs at 0.583 V. With the nodesets the same run failed gmin and source stepping as before (schematic, ff, -40 °C, divider as it was before its release synchroniser).

With the divider's new release synchroniser the testbench failed again at that point. Its flop is clocked by clk, which sits high in the operating point, and its preset acts on the master only while clk is low, so its slave was a free latch with three DC solutions in each of the four dividers. A hand run converged by true gmin stepping either way, but it landed with running high during realign, and the run through `signoff sim` failed gmin stepping. A pfet on the slave node, gated by the inverted realign, now clears running whenever realign is high. The hand run then lands with running low, and the testbench converges by true gmin stepping at ff and -40 °C in the sign-off run.

No element was added to either buffer or bias block. The buffer inputs keep their only DC path through the feedback resistors, which is what the circuit has.
