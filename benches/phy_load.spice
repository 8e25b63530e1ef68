* PHY clock-tree load: 1 mm of met4, 0.6 um wide, as three pi sections into eight clkbuf_16
* Sheet resistance 47 mOhm/sq, 8.42 aF/um2 to substrate, 36.68 aF/um fringe a side and
* 94 aF/um sidewall over (space + 0.57 um) to each neighbour, from the PDK's Magic technology
* file, extraction style ngspice, typical section. At 0.6 um spacing that is 78 Ohm and 239 fF.
.subckt phy_load clk_out vddphy vss
cwire_phy0 clk_out vss 40f   $ met4 tree, section 1
rwire_phy1 clk_out phy1 26
cwire_phy1 phy1 vss 80f      $ met4 tree, sections 1 and 2
rwire_phy2 phy1 phy2 26
cwire_phy2 phy2 vss 80f      $ met4 tree, sections 2 and 3
rwire_phy3 phy2 clk_phy 26
cwire_phy3 clk_phy vss 40f   $ met4 tree, section 3
xphy1 clk_phy vss vss vddphy vddphy tree1 sky130_fd_sc_hd__clkbuf_16
xphy2 clk_phy vss vss vddphy vddphy tree2 sky130_fd_sc_hd__clkbuf_16
xphy3 clk_phy vss vss vddphy vddphy tree3 sky130_fd_sc_hd__clkbuf_16
xphy4 clk_phy vss vss vddphy vddphy tree4 sky130_fd_sc_hd__clkbuf_16
xphy5 clk_phy vss vss vddphy vddphy tree5 sky130_fd_sc_hd__clkbuf_16
xphy6 clk_phy vss vss vddphy vddphy tree6 sky130_fd_sc_hd__clkbuf_16
xphy7 clk_phy vss vss vddphy vddphy tree7 sky130_fd_sc_hd__clkbuf_16
xphy8 clk_phy vss vss vddphy vddphy tree8 sky130_fd_sc_hd__clkbuf_16
ctree1 tree1 vss 20f   $ first tree branch
ctree2 tree2 vss 20f
ctree3 tree3 vss 20f
ctree4 tree4 vss 20f
ctree5 tree5 vss 20f
ctree6 tree6 vss 20f
ctree7 tree7 vss 20f
ctree8 tree8 vss 20f
.ends
