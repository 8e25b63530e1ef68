DCO start-up from rest with the supply ramped and the real bias block

.param vdd=1.8
.include ../cells/coil.spice
.include ../cells/dco.spice
.include ../cells/cml2cmos.spice
.include phy_load.spice

* Sources
* Supplies up in 100 ns with the bias block enabled, so the bias, the tail filter and the tank start together
vdco vdd_dco_src 0 pwl(0 0 100n {vdd})
rdco vdd_dco_src vdd_dco 0.1
vlogic vdd_logic_src 0 pwl(0 0 100n {vdd})
rlogic vdd_logic_src vdd_logic 0.1
vbuffer vdd_buffer_src 0 pwl(0 0 100n {vdd})
rbuffer vdd_buffer_src vdd_buffer 0.1
vbias vdd_bias_src 0 pwl(0 0 100n {vdd})
rbias vdd_bias_src vdd_bias 0.1
ren vdd_logic en_in 1k
xen en_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* Band-search start code, coarse 32 and fine 512, tied through resistors
.subckt dco_startup_bit out vdd tie
rtie tie in 1k
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends dco_startup_bit
xcoarse0 coarse0 vdd_logic 0 dco_startup_bit
xcoarse1 coarse1 vdd_logic 0 dco_startup_bit
xcoarse2 coarse2 vdd_logic 0 dco_startup_bit
xcoarse3 coarse3 vdd_logic 0 dco_startup_bit
xcoarse4 coarse4 vdd_logic 0 dco_startup_bit
xcoarse5 coarse5 vdd_logic vdd_logic dco_startup_bit
xfine0 fine0 vdd_logic 0 dco_startup_bit
xfine1 fine1 vdd_logic 0 dco_startup_bit
xfine2 fine2 vdd_logic 0 dco_startup_bit
xfine3 fine3 vdd_logic 0 dco_startup_bit
xfine4 fine4 vdd_logic 0 dco_startup_bit
xfine5 fine5 vdd_logic 0 dco_startup_bit
xfine6 fine6 vdd_logic 0 dco_startup_bit
xfine7 fine7 vdd_logic 0 dco_startup_bit
xfine8 fine8 vdd_logic 0 dco_startup_bit
xfine9 fine9 vdd_logic vdd_logic dco_startup_bit

* Device under test with the real bias block
xbias vdd_bias 0 en ibias ibias_buffer bias
cwire_ibias_buffer ibias_buffer 0 15f   $ 150 um of met2 from the bias block
xdco vdd_dco 0 tank_p tank_n ct ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil

* Routing mismatch between the tank wires. A noiseless run needs it to leave the balanced state.
cwire_mismatch tank_p 0 2f

* Next stage: the CML-to-CMOS buffer with its own loads
xbuffer vdd_buffer 0 tank_p tank_n ibias_buffer clk_int clk_out cml2cmos
cwire_clk_int clk_int 0 80f   $ flop clocks of the four dividers and the prescaler, with their route
xphy clk_out clk_phy vdd_buffer 0 phy_load

* Analysis
.options method=trap
.control
* The envelope only is judged here, so 25 steps a cycle are enough
tran 10p 2u 0 25p

* Measures
* Time to 90 % of the final swing, counted from the start of the supply ramp
let vdiff = v(tank_p)-v(tank_n)
meas tran final_swing_pp pp vdiff from=1.95u to=2u
meas tran final_ct avg v(ct) from=1.95u to=2u
let threshold = 0.45*final_swing_pp
meas tran startup_time when vdiff=$&threshold rise=1
echo "final_swing_diff_pp = $&final_swing_pp"
echo "final_ct_v = $&final_ct"
let startup_ns = startup_time * 1e9
echo "startup_ns = $&startup_ns"
.endc
.end
