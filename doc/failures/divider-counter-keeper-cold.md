# Divider: counter write loses to its keeper in the cold

The lean counter flop held both latches with unclocked weak inverters (0.42/2 um in the master,
0.42/1 um in the slave), so every write had to overpower a keeper. The slave was written from the
master's minimum inverter through a 0.65 um transmission gate. In the cold the keeper won, the
counter stayed in its preset state and the divider gave no output edge after release. The divider
testbench on the real clock buffer showed it at tt, -40 C, 2.014 GHz (schematic): no edge on any of
the four taps. The design review (Review of the first closed loop) found the same at ss at -40 and
-10 C. The three locked corners hold no cold typical or cold slow case, so no earlier bench saw it.

Both counter latches now hold through clocked gates that are cut off while their pass gate is open:
a clocked inverter in the slave, and a clocked NOR of mb and realign in the master, which also takes
the preset. No write fights a keeper, and the t0 inverter could drop to minimum size. The divider
rows now run at -40 and 125 C at every corner.
