* Sense-amplifier flip-flop, phase detector of one tap
.subckt saff vdd vss clk d q

* Data delay and true/complement pair
* The clock buffer and the latch sample well after the clk pin's edge. The data
* chain is delayed to match, so the threshold sits at the clk pin's 50 % crossing
* at tt. The length of xpi1/xni1 trims it, by about 1.5 ps for each 10 nm.
xpi1 d_delay1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.395 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ delay trim, one small gate on the divider output
xni1 d_delay1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.395 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi2 d_delay2 d_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2:1 for equal edges
xni2 d_delay2 d_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi3 d_bar d_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 40 ps edge into the pair
xni3 d_bar d_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi4 d_true d_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xpi3 for matched edges
xni4 d_true d_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Clock buffer
xpc5 clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 fF on ref, a quarter of the latch clock load
xnc5 clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc6 clk_latch clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 30 ps edge on the tail and precharge gates
xnc6 clk_latch clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM latch
xntail tail clk_latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ equal to the pair, short aperture
xnin1 int_set d_true tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 mV offset sigma, under 0.5 ps at the pair's slew
xnin2 int_reset d_bar tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnx1 set_b reset_b int_set vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration, half the pair
xnx2 reset_b set_b int_reset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx1 set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration, holds the high side
xpx2 reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* d moves within 100 ps of the decision. This always-on device keeps a path
* from the low side to the tail through the other input device, so the latch
* stays static while clk is high.
xnshort int_set vdd int_reset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, to leave the input gain

* Precharge
xpc1 set_b clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small, 8 ns to precharge
xpc2 reset_b clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc3 int_set clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ clears the pair's drains, no memory
xpc4 int_reset clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND set-reset latch
* set_b and reset_b drive the bottom nfet of each stack. Their gate load is then
* the same whichever way the latch holds, and the threshold keeps no memory of q.
xps1 q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 100 ps edge into the logic input
xps2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xns1 q q_b ns_q vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stacked, so as wide as the pfet
xns2 ns_q set_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr1 q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ mirror of the q side, equal load on the latch
xpr2 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnr1 q_b q nr_q vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnr2 nr_q reset_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire_q q vss 10f   $ 80 um of met1 to the logic input
.ends
