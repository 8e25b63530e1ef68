* Analog top with the logic's output drivers, its input pins and the PHY load
* Nodes named d_* are the logic's side of its drivers; the deck that includes this file drives them.

* Supplies: vdd feeds the IP and is measured; vddd feeds the logic's drivers and the PHY tree
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* Analog top
xtop vdd 0 en ref_in clk_logic early0 early1 early2 early3 mc0 mc1 mc2 mc3
+ realign0 realign1 realign2 realign3 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 clk_mon tap0 clk_out analog_top
xphy clk_out clk_phy vddd 0 phy_load

* Logic output drivers
.include loop_codes.spice
xden d_en 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xdmc0 d_mc0 0 0 vddd vddd mc0 sky130_fd_sc_hd__buf_2
xdmc1 d_mc1 0 0 vddd vddd mc1 sky130_fd_sc_hd__buf_2
xdmc2 d_mc2 0 0 vddd vddd mc2 sky130_fd_sc_hd__buf_2
xdmc3 d_mc3 0 0 vddd vddd mc3 sky130_fd_sc_hd__buf_2
xdra0 d_realign0 0 0 vddd vddd realign0 sky130_fd_sc_hd__buf_2
xdra1 d_realign1 0 0 vddd vddd realign1 sky130_fd_sc_hd__buf_2
xdra2 d_realign2 0 0 vddd vddd realign2 sky130_fd_sc_hd__buf_2
xdra3 d_realign3 0 0 vddd vddd realign3 sky130_fd_sc_hd__buf_2

* Logic input pins
xpclk clk_logic 0 0 vddd vddd pin_clk sky130_fd_sc_hd__clkbuf_4
xpmon clk_mon 0 0 vddd vddd pin_mon sky130_fd_sc_hd__clkbuf_4
xptap0 tap0 0 0 vddd vddd pin_tap0 sky130_fd_sc_hd__clkbuf_4
xpe0 early0 0 0 vddd vddd pin_e0 sky130_fd_sc_hd__buf_2
xpe1 early1 0 0 vddd vddd pin_e1 sky130_fd_sc_hd__buf_2
xpe2 early2 0 0 vddd vddd pin_e2 sky130_fd_sc_hd__buf_2
xpe3 early3 0 0 vddd vddd pin_e3 sky130_fd_sc_hd__buf_2
