Analog top at fixed codes, for the loop's preload
* Filled in and run by scripts/loop-preload, which replaces the @ names
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coil.spice
.include @ROOT@/cells/analog_top.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/benches/phy_load.spice
.include @ROOT@/benches/loop_top.spice

* Codes and static logic levels, through the drivers' input resistance
.param coarse=@COARSE@ fine=@FINE@
.func bit(code, k) {vdd * (floor(code / 2**k) - 2 * floor(code / 2**(k + 1)))}
vc0 sc0 0 {bit(coarse, 0)}
rc0 sc0 d_coarse0 1k
vc1 sc1 0 {bit(coarse, 1)}
rc1 sc1 d_coarse1 1k
vc2 sc2 0 {bit(coarse, 2)}
rc2 sc2 d_coarse2 1k
vc3 sc3 0 {bit(coarse, 3)}
rc3 sc3 d_coarse3 1k
vc4 sc4 0 {bit(coarse, 4)}
rc4 sc4 d_coarse4 1k
vc5 sc5 0 {bit(coarse, 5)}
rc5 sc5 d_coarse5 1k
vf0 sf0 0 {bit(fine, 0)}
rf0 sf0 d_fine0 1k
vf1 sf1 0 {bit(fine, 1)}
rf1 sf1 d_fine1 1k
vf2 sf2 0 {bit(fine, 2)}
rf2 sf2 d_fine2 1k
vf3 sf3 0 {bit(fine, 3)}
rf3 sf3 d_fine3 1k
vf4 sf4 0 {bit(fine, 4)}
rf4 sf4 d_fine4 1k
vf5 sf5 0 {bit(fine, 5)}
rf5 sf5 d_fine5 1k
vf6 sf6 0 {bit(fine, 6)}
rf6 sf6 d_fine6 1k
vf7 sf7 0 {bit(fine, 7)}
rf7 sf7 d_fine7 1k
vf8 sf8 0 {bit(fine, 8)}
rf8 sf8 d_fine8 1k
vf9 sf9 0 {bit(fine, 9)}
rf9 sf9 d_fine9 1k
vhold hold_source 0 {vdd}
rra0 hold_source d_realign0 1k
rra1 hold_source d_realign1 1k
rra2 hold_source d_realign2 1k
rra3 hold_source d_realign3 1k
rmc0 0 d_mc0 1k
rmc1 0 d_mc1 1k
rmc2 0 d_mc2 1k
rmc3 0 d_mc3 1k
ren hold_source d_en 1k
rref 0 ref_in 50

* Tank kick
.ic v(xtop.tank_p)=@TANK_P@ v(xtop.tank_n)=@TANK_N@

* Analysis
.options method=trap
.tran 1p 60n 0 12.5p

* Measures
.meas tran edge_first when v(xtop.clk_int)={vdd/2} rise=40
.meas tran edge_last when v(xtop.clk_int)={vdd/2} rise=90
.meas tran frequency param='50 / (edge_last - edge_first)'
.meas tran ct_mean avg v(xtop.ct) from=40n to=60n
.meas tran swing_p pp v(xtop.tank_p) from=40n to=60n
.meas tran current avg i(vdd) from=40n to=60n
.end
