# Divider 26/27

Each tap divides clk_int by 26 or 27 with a pulse-swallow divider. A TSPC 2/3 prescaler (flops A and B on clk) divides by 2, or by 3 when its swallow input is high at the clk edge on which A falls. A static counter steps once a prescaler period, on the falling edge of A. It is a three-bit Johnson counter (j0 j1 j2, six states) with a half flag h that toggles after state 001, so an output period is twelve prescaler periods. The high half (h = 1) has no swallow. The low half swallows one clk in states 011 and 001, and one more in state 111 when the captured mc is 1, so the count is 12 × 2 + 2 + mc = 26 + mc.

We chose twelve steps with two fixed swallows over thirteen steps with one. A search of four-flop counters with up to 16 transistors of next-state logic found no thirteen-state sequence with a single flop or simple gate that is high for half the count, and out must be high for roughly half the period to give the SAFF the right sign over a wide phase error.

A TSPC flop on clk drives out through a 3/1.5 µm inverter. Its first stage loads h (gated by the arm latch, below) only on the clk edge where A falls and holds out on the edges in between. The counter moves h 0.19 to 0.25 ns after that edge at ff and 0.35 to 0.43 ns at ss, so h is taken a whole prescaler period later and never near a clk edge. Out rises one clk-to-q (0.11 ns at ff, 0.19 ns at ss) after a DCO edge and is high for 12 clk periods.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| clk | in | clk_int, CMOS DCO clock, 21 µm of gate (about 30 fF) |
| mc | in | 1 = count 27, from a kit buf_2, captured on the rising edge of out |
| realign | in | high holds the counter and keeps out low, the release is synchronised to clk |
| out | out | rising edge every 26 + mc clk periods |

## mc capture

A TSPC flop clocked by out captures mc on the output's rising edge, and the swallow decode uses it in state 111 of the low half, 18 clk periods later. The logic changes mc on the reference's falling edge, which in lock is half a reference period from the divider edge, so the capture never sees mc move. The captured bit holds for the whole count, so the count that begins at an edge uses the bit taken at that edge.

## Realignment

realign passes through two TSPC stages on clk and becomes rst. While rst is high, A is held low, the counter is set to h = 1 and Johnson state 110, an arm latch is cleared, and a pass gate makes the mc flop transparent. The arm latch is set once h has been low, so out stays low through the first high half after release. When rst falls, A rises on the next clk edge and the counter starts. The preset takes away the measured latency of the realign flop, the synchroniser and the retiming flop, so that the first output edge comes (26 + mc) clk periods after the realign flop's clock edge, with mc as it was at release.

The release is asynchronous to clk, so the error spreads over one clk period, and the realign flop's delay moves it with the corner. A hand sweep of five release phases a fifth of a clk period apart (dfxtp_1 on the reference, mc = 0, 1.94 GHz) gave:

| First edge minus 26 clk periods after the reference edge | tt | ss | ff | Run |
|---|---|---|---|---|
| smallest (clk periods) | -0.11 | 0.05 | -0.40 | schematic, hand run |
| largest (clk periods) | 0.69 | 0.85 | 0.40 | schematic, hand run |

Taps 1 to 3 are released on out0 edges in the analog top, so their realign falls a fixed time after a clk edge (out0's clk-to-q plus the realign flop's). By our estimate (not simulated here) that time is 0.4 to 0.7 ns, close to one clk period at 1.94 GHz, so the synchroniser may take the release one clk period earlier or later at different corners. The model should allow for it.

## Results

The count testbench (divider_top) drives clk from a source through 50 Ω into a kit clkbuf_4 and loads out like tap 0: the SAFF, the clock pins of the three realign flops (sky130_fd_sc_hd__dfstp_1) and 20 fF of wire. mc comes from a kit buf_2. A second copy runs at 1.6 GHz on its own supply for the power figure. That leaves out the charge of the clk pin, which the clock driver supplies (about 0.16 mW at 1.6 GHz for 30 fF, an estimate).

The divider testbench runs five dividers at 1.94 GHz from one clkbuf_16, one for each mc edge offset of -2, -1, 0, +1 and +2 ns. The reference period is (26 + 2/7) clk periods for the pattern 0000011, which has every transition, and its duty alternates 45 % and 55 %. Each divider's mc comes from a buf_2 after a dfxtp_1 clocked by a kit inverter on a copy of the reference delayed by the offset. Divider k is released by its own dfxtp_1 on reference edge k + 1. The reference moves 2/7 of a clk period against clk each period, so the five releases fall at five phases, each with mc = 0. The loads on out are copies of the SAFF's first data inverter and of the three realign flops' clock inverters, and 20 fF. Every output period after the first edge is compared with 26 plus the bit meant for it, 70 periods in all, and a missing edge counts as an error. The first-edge figure is measured against the next reference edge, so it includes the pattern's offset of -2/7 clk period (26 against 26 + 2/7). From the release phase sweep we estimate that with the lock ratio of 26 + 2/3 and mc = 1 at release the same figure would reach about 1.2 at ss in the worst phase (0.85 + 1/3).

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| count at mc = 0, 1.94 GHz | 26 | 26 | 26 | 26 | schematic, divider_top bench |
| count at mc = 1, 1.94 GHz | 27 | 27 | 27 | 27 | schematic, divider_top bench |
| supply power at 1.6 GHz (mW) | 1.25 budget | 0.237 | 0.222 | 0.256 | schematic, divider_top bench |
| count errors of 70 periods | 0 | 0 | 0 | 0 | schematic, divider bench |
| worst first edge against the next reference edge (clk periods) | 1 | 0.40 | 0.48 | 0.50 | schematic, divider bench |
| run time through signoff sim, eight runs sharing eight cores (min) | | 17 | 17 | 17 | divider bench |

Hand runs of the count bench at ss (1.71 V, 125 °C) counted 26 and 27 at 2.3 GHz, and at 2.6 GHz the count with mc = 1 read 26. At ff with 1.89 V and 125 °C, where leakage on the dynamic nodes is worst, it counted 26 and 27 at 1.5 GHz.

The cell has 182 devices: 110 at the top level and four static flops of 18. The four copies add about 730 devices to the transistor loop, more than the loop's 850-device estimate allowed for them, and the divider bench took 17 minutes a corner with eight runs sharing the machine for the same reason. Each counter flop holds its state statically with clocked keepers in both latches, and rst presets it through the gate in the master latch. The Johnson feedback and the half-flag toggle take buffered copies of j2 and h, because a master that samples another flop's storage node through its pass gate pulls that node by up to 0.5 V.

## Faults

tests/faults/divider_mc_midcount.patch clocks the mc flop with the inverted output, so mc is sampled at the output's falling edge, part way through the count. The divider bench then reports 6 count errors at tt and 5 at ss (schematic, divider bench through signoff sim on a patched copy).
