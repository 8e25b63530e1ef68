* Analog top of the clock generator: every block but the logic
.subckt analog_top vdd vss en ref_in clk_logic early0 early1 early2 early3 mc0 mc1 mc2 mc3
+ realign0 realign1 realign2 realign3 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 clk_mon clk_out

* Bias and reference
xbias vdd vss en ibias_dco ibias_buf bias
xrefbuf vdd vss ref_in ref clk_logic refbuf

* Oscillator
xdco vdd vss tank_p tank_n ct ibias_dco coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil
xbuf vdd vss tank_p tank_n ibias_buf clk_int clk_out cml2cmos

* Taps
xdiv0 vdd vss clk_int mc0 hold0 out0 divider
xdiv1 vdd vss clk_int mc1 hold1 out1 divider
xdiv2 vdd vss clk_int mc2 hold2 out2 divider
xdiv3 vdd vss clk_int mc3 hold3 out3 divider
xsaff0 vdd vss ref out0 early0 saff
xsaff1 vdd vss ref out1 early1 saff
xsaff2 vdd vss ref out2 early2 saff
xsaff3 vdd vss ref out3 early3 saff

* Realign retiming
* Tap 0 is released on a reference edge and taps 1 to 3 on tap 0's output edges, so that each
* later tap starts a whole number of DCO cycles after tap 0 (27, 53 and 80 at the fraction 2/3)
* whatever the DCO phase at release. The request sets the flop at once and is released on the edge.
xnreq0 realign0 vss vss vdd vdd nreq0 sky130_fd_sc_hd__inv_1
xnreq1 realign1 vss vss vdd vdd nreq1 sky130_fd_sc_hd__inv_1
xnreq2 realign2 vss vss vdd vdd nreq2 sky130_fd_sc_hd__inv_1
xnreq3 realign3 vss vss vdd vdd nreq3 sky130_fd_sc_hd__inv_1
xhold0 ref realign0 nreq0 vss vss vdd vdd hold0 sky130_fd_sc_hd__dfstp_1
xhold1 out0 realign1 nreq1 vss vss vdd vdd hold1 sky130_fd_sc_hd__dfstp_1
xhold2 out0 realign2 nreq2 vss vss vdd vdd hold2 sky130_fd_sc_hd__dfstp_1
xhold3 out0 realign3 nreq3 vss vss vdd vdd hold3 sky130_fd_sc_hd__dfstp_1

* Monitor clock
xpre vdd vss clk_int clk_mon prescaler

* Wire loads
cwire_clk_int clk_int vss 40f        $ 450 um of met3 to four dividers and the prescaler
cwire_out0 out0 vss 20f              $ 200 um of met2 to the SAFF and the retiming flops
cwire_out1 out1 vss 12f              $ 120 um of met2 to the SAFF
cwire_out2 out2 vss 12f              $ 120 um of met2 to the SAFF
cwire_out3 out3 vss 12f              $ 120 um of met2 to the SAFF
cwire_ibias_buf ibias_buf vss 15f    $ 150 um of met2 from the bias block
.ends
