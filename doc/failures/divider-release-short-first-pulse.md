# First divider edge a prescaler period late after a release near the clk edge

At ss and -40 °C the divider bench read 1.89 DCO periods for the first edge of the tap released at phase 2/4, against 0.39, 0.14 and 0.64 for the other three (schematic, divider bench through `signoff sim`). A value in the one-period window would have been about 0.89, so that tap came two clk periods late, one prescaler period.

A hand run of the same bench cut after the first edge, with the release phases at 0.40, 0.45, 0.50 and 0.55 of a clk period, read -0.01, -0.06, 1.89 and 0.84 (schematic, ss, -40 °C). So a band of release phases right after the point where flop A moves to the next clk edge gave the extra prescaler period. In the 0.50 run realign_a, the delayed release into flop A's NOR, fell 27 ps after a falling clk edge, in the clk-low half where a_n1 is charged through four series pfets. a_n1 was only part way up at the next rising edge, a_n2 fell slowly, and A rose 0.30 ns after the clk edge instead of 0.19 ns. A's first high then lasted 0.27 ns instead of 0.42 ns, too short for the counter's master, so the counter missed its first step. The divider notes had named this case already, but with the old buffer no release phase of the bench fell in the band. The buffer's change to high_po feedback moved the clk edge by about 0.04 period at that corner, and phase 2/4 landed in it. The same bench with a 50 ps step ceiling read 0.89 for that tap, which shows how narrow the band is and that the figure could flip on any small change.

## Fix

realign now reaches flop A through a static flop on the falling clk edge (a divider_flop with a local clk_b inverter). Its output, running, changes early in a clk-low half and has settled before the next rising edge. It gates a third device at the foot of a_n2's discharge stack, and realign is no longer an input of flop A's NOR. A release near the sampling edge can now only move A's start by one whole clk period. The flop's master has half a period to resolve before running must be settled, about 90 ps at ss and -40 °C.

Two first tries failed on the way. With the old slow inverter (0.3 µm pfet) driving the synchroniser's pass gate, the rising clk kicked realign_b down from 1.65 to 0.87 V through the pass gate, the master took three clk periods to flip, and every first edge came two periods late (2.40, 2.15, 1.90 and 1.65 at ss, -40 °C). With a restoring inverter after the slow one the synchroniser worked, but at ff and -40 °C the tap at phase 0 read 1.34. Its first count swallowed twice, because the first count samples mc through the open mc latch in the first state 011, about three prescaler periods after the release, and the tap whose mc moves 2 ns early changed mc just before that point in the 45 % period (0.45 of 12.85 ns less 2 ns is 3.8 ns after the reference edge). The synchroniser had moved that state 011 later by up to one clk period. The release now goes through one ordinary inverter (1.26/0.65 µm) into the synchroniser, which takes that time back, and the same hand runs read 0.40, 0.15, -0.10 and 0.65 at ss and -0.66, 0.09, -0.16 and -0.41 at ff, both at -40 °C.

The synchroniser adds 3.4 µm of gate to each divider's clk pin (12.4 µm in all). The first count's mc sample in state 011 stays the tightest timing of the release: at ff it comes about 3.6 ns after the reference edge, against 3.8 ns for the earliest mc change that the divider bench drives.
