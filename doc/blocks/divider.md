# Divider 26/27

Each tap divides clk_int by 26 or 27 with a pulse-swallow divider. A TSPC 2/3 prescaler (flops A and B on clk) divides by 2, or by 3 when its swallow input is high at the clk edge on which A falls. A static counter steps once a prescaler period, on the falling edge of A. It is a three-bit Johnson counter (j0 j1 j2, six states), and a half flag toggles once every Johnson cycle, so an output period is twelve prescaler periods. The half flag is out itself. State 001 swallows in both halves, and state 011 swallows in the half where out is high when the captured mc is 1, so the count is 12 × 2 + 2 + mc = 26 + mc.

We chose twelve steps with two fixed swallows over thirteen steps with one. A search of four-flop counters with up to 16 transistors of next-state logic found no thirteen-state sequence with a single flop or simple gate that is high for half the count, and out must be high for roughly half the period to give the SAFF the right sign over a wide phase error.

The cell has 99 devices: 60 at the top level and three counter flops of 13.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| clk | in | clk_int, CMOS DCO clock, 9 µm of gate (about 13 fF) |
| mc | in | 1 = count 27, from a kit buf_2, captured on the rising edge of out |
| realign | in | high holds the counter and the prescaler, the release is synchronised to clk by flop A |
| out | out | rising edge every 26 + mc clk periods |

## Counter

Each Johnson flop is a master-slave pair of transmission-gate latches on a and abar, with weak keepers in both latches (0.42/2 µm in the master, 0.42/1 µm in the slave), so the counter holds its state with the clock stopped. The bits are j0 = s0, j1 = q1 and j2 = q2, where q is a flop's output inverter and s its slave storage node. The ring takes q2, t0 (an inverter on q0) and q1 into the masters. No master samples another flop's storage node, because a master opening onto a storage node pulls it by up to 0.5 V. The decode and the half flag take storage nodes only on gates.

## Half flag and output

The half flag is a master latch (m, mb) and the output latch (x), both passing through nmos stacks. The master opens while j2 is high, once armed, and takes outb. The output latch opens while j2 is low, in the clk-low half of A's high period, and passes mb to x, and out is x inverted by a 3 µm pair. So out toggles once per Johnson cycle, on a falling clk edge.

The counter outputs move 0.15 to 0.40 ns after the clk edge on which A falls at tt, and 0.21 to 0.45 ns at ss (schematic, hand run at 1.94 GHz). State 001 swallows, so after the step that lowers j2 A stays low for two clk periods, and the output latch opens 2.5 clk periods after that edge (1.3 ns at 1.94 GHz). The master's output has been still for a whole prescaler period by then. Out rises 0.26 ns after the falling clk edge at tt and 0.35 ns at ss (same runs).

The output latch's j2 device is the storage node s2, beside x, and the master's is q2. s2 moves before q2, so at the step that raises j2 the output latch closes before the master opens. At the step that lowers j2 the order is reversed, but A is low for two clk periods after it, and the output latch can't open.

The nmos stacks pass a high of about 1.1 V at ss. Weak pfets on m and x restore it, and the inverters after them (mb, and the 3 µm low threshold nmos of the output pair) switch well below it. A low on m and on x is held by charge, for about half a Johnson cycle (3.6 ns at 1.94 GHz) because both are driven again every cycle, and on m for about 7 ns in the first count after release.

## mc capture

A transmission gate on mc is open while out is low and closes on the rising edge of out. The swallow decode uses the held bit at the end of state 011 of the half where out is high, about 8.5 clk periods after the edge (4.4 ns at 1.94 GHz). The logic changes mc on the reference's falling edge, which in lock is half a reference period from the divider edge, so the latch never closes while mc moves. The captured bit holds for the whole count, so the count that begins at an edge uses the bit taken at that edge. mcs is held by its gate charge while out is high.

## Realignment

realign is the third input of flop A's NOR. While it is high, A is low, so the counter masters hold and the slaves follow them, and realign clears the masters (Johnson state 100), the half-flag master m and the arm node. Flop A is the synchroniser. A rises on the first clk edge after realign has been low through a clk-low half, and the counter steps one clk period later. A release right at that edge can shorten A's first high period. Only one Johnson flop changes on any step, so the counter then leaves either the preset state or the next one, and the first edge moves by one prescaler period.

The arm node is set in Johnson state 000 and then held by a weak pfet, so the master stays shut through the first j2-high half after release, and out stays low through the first count. Without the keeper, the master's pass gate pumped the floating arm node to 2.45 V. If out was high when realign came, it falls at the first output-latch window after release. While the master is cleared, mb is high and enables the mc swallow, so the first count after release swallows in the first state 011, about three prescaler periods after release. The mc latch is open then (out is low), and the first count uses mc as it was just after release.

The preset state and the output latch's clk-low window are chosen so that the first output edge comes (26 + mc) clk periods after the realign flop's clock edge, to within the spread of the release phase over one clk period.

## Results

The count testbench (divider_top) drives clk from a source through 50 Ω into a kit clkbuf_4 and loads out like tap 0: the SAFF, the clock pins of the three realign flops (sky130_fd_sc_hd__dfstp_1) and 20 fF of wire. mc comes from a kit buf_2 and steps to 1 at 38 ns. A second copy runs at 1.6 GHz on its own supply for the power figure, which leaves out the charge of the clk pin (that belongs to the clock driver).

The divider testbench runs five dividers at 1.94 GHz from one clkbuf_16, one for each mc edge offset of -2, -1, 0, +1 and +2 ns. Each divider has its own copy of the reference, delayed by k/5 of a clk period for divider k, with a period of (26 + 2/7) clk periods and a duty that alternates 45 % and 55 %. All five are released by their own dfxtp_1 on the first edge of their reference copy, so the releases fall at five phases a fifth of a clk period apart, and the whole run is seven reference periods. Each divider's mc comes from a buf_2 after a dfxtp_1 clocked by a kit inverter on its reference copy delayed by the offset. The mc pattern is 0000011, 0 at the release, and the five periods after the first edge take the bits 0 0 1 1 0, which has every transition. Copies 0, 2 and 4 have 45 % duty in the periods where mc changes, and copies 1 and 3 have 55 %. The loads on out are copies of the SAFF's first data inverter and of the three realign flops' clock inverters, and 20 fF. Each of the five periods is compared with 26 plus the bit meant for it, 25 periods in all, and a missing edge counts as an error. The first-edge figure is measured against the next edge of the divider's reference copy, so it includes the pattern's offset of -2/7 clk period (26 against 26 + 2/7).

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| count at mc = 0, 1.94 GHz | 26 | 26 | 26 | 26 | schematic, divider_top bench |
| count at mc = 1, 1.94 GHz | 27 | 27 | 27 | 27 | schematic, divider_top bench |
| supply power at 1.6 GHz (mW) | 1.25 budget | 0.159 | 0.152 | 0.175 | schematic, divider_top bench |
| count errors of 25 periods | 0 | 0 | 0 | 0 | schematic, divider bench |
| worst first edge against the next reference edge (clk periods) | 1 | 0.55 | 0.66 | 0.89 | schematic, divider bench |
| run time through signoff sim (min), three corners at once | | 3.0 | 2.9 | 3.0 | divider bench |

Hand runs of the count testbench at ss (1.71 V, 125 °C, typical passives) counted 26 and 27 at 2.1 GHz and failed at 2.3 GHz. Out is high for 13 of 26 clk periods at tt and 15 at ss, where x rises through the nmos stack too late for the first output-latch window and out falls at the next one (schematic, hand run at 1.94 GHz). Only the rising edge carries timing.

## Faults

tests/faults/divider_mc_midcount.patch clocks the mc latch with the inverted output, so the latch is open while out is high and the swallow takes mc part way through the count. The divider bench then reports count_errors = 0 at tt, ss and ff, and first_edge_cycles = 1.66 at ss, because the latch holds a stale bit through the first count (schematic). The lean divider uses mc 4.4 ns after its edge, and the bench's earliest mc change, at the -2 ns offset in a 45 % period, comes about 4.5 ns after the reference edge, so the wrong capture reads the right bit in the counted periods. With master keepers of 0.42/1 µm the same bench read count_errors = 1 at ff. The fault is caught by the first-edge row, not by the count row.
