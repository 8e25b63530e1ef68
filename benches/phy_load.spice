* PHY clock-tree load: 1 mm of met4, 0.6 um wide, as three pi sections into eight clkbuf_16 inputs
* Sheet resistance 47 mOhm/sq, 8.42 aF/um2 to substrate, 36.68 aF/um fringe a side and
* 94 aF/um sidewall over (space + 0.57 um) to each neighbour, from the PDK's Magic technology
* file, extraction style ngspice, typical section. At 0.6 um spacing that is 78 Ohm and 239 fF.
* The eight sky130_fd_sc_hd__clkbuf_16 cells are written out as their transistors, with the
* parallel fingers of all eight merged by m: the same circuit in 4 devices instead of 320,
* which the closed-loop transient needs. Each cell has 4 input and 16 output fingers a side.
.subckt phy_load clk_out clk_phy vddphy vss

* met4 tree
cwire_phy0 clk_out vss 40f   $ section 1
rwire_phy1 clk_out phy1 26
cwire_phy1 phy1 vss 80f      $ sections 1 and 2
rwire_phy2 phy1 phy2 26
cwire_phy2 phy2 vss 80f      $ sections 2 and 3
rwire_phy3 phy2 clk_phy 26
cwire_phy3 clk_phy vss 40f   $ section 3

* Eight clkbuf_16 cells
xinput_n middle clk_phy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32
xinput_p middle clk_phy vddphy vddphy sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=32
xoutput_n tree middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128
xoutput_p tree middle vddphy vddphy sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=128
ctree tree vss 160f   $ first branches of the eight trees, 20 fF each
.ends
