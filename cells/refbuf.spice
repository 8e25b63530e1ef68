* Reference input buffer
.subckt refbuf vdd vss ref_in ref clk_logic

* Schmitt input
* The feedback pair sets about 0.3 V of hysteresis, enough for pad noise on a 1 ns edge.
xps1 ps ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2x the nfet for a centred trip point
xps2 sch ref_in ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps3 ps sch vss vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ hysteresis, a quarter of the stack
xns1 ns ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 ps into the first inverter
xns2 sch ref_in ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns3 ns sch vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ hysteresis, minimum width

* Edge restoring
xp1 mid sch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fan-out of 4 to both drivers
xn1 mid sch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 pre mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ drives the 25 um ref driver
xn2 pre mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Fan-out driver on ref
* One driver feeds a star of equal met2 branches, so the four flip-flops see the same edge.
xpr ref pre vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 70 ps edge into about 60 fF
xnr ref pre vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_ref ref vss 24f   $ four 60 um met2 branches to the SAFFs and 40 um to the realign flop

* Logic clock
xpl clk_logic mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 100 ps edge into the clock root
xnl clk_logic mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire_clk_logic clk_logic vss 30f   $ 250 um of met2 to the logic's clock root
.ends
