# Tap 0's edge late against the other taps

The first stagger run at tt and 125 °C gave offsets of 290 ps from tap 0's edges and 317 ps from tap 2's, against half a period of 317 ps, so the worst stagger error was 8.4 %. The two clocks themselves were 317.5 ps apart. Tap 0's output rose 265 ps after its clock edge and the other taps' 239 ps after theirs, because out0 also clocks the three realign flops and runs 200 µm to them, while the other taps drove only their SAFF over 120 µm. The same skew moves one of the four detector thresholds by 26 ps with or without the stagger.

We gave taps 1 to 3 the same load as tap 0 rather than buffering out0, because a buffer would delay the realign flops and take most of the 115 ps margin that tap 2's release has before its clk_int edge. Each of out1 to out3 now has a sky130_fd_sc_hd__clkinv_2 (5.2 fF, against 5.3 fF for three flop clock pins) and a route as long as out0's. The same run then gave 317 to 320 ps and a worst error of 1.1 %.
