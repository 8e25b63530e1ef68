DCO at mid-code with the real bias: frequency, swing, levels and supply

.param vdd=1.8
.param coarse=32 fine=512
.include ../cells/coil.spice
.include ../cells/dco.spice
.include ../cells/cml2cmos.spice
.include phy_load.spice

* Sources
vdco vdd_dco_src 0 {vdd}
rdco vdd_dco_src vdd_dco 0.1
vlogic vdd_logic_src 0 {vdd}
rlogic vdd_logic_src vdd_logic 0.1
vbuffer vdd_buffer_src 0 {vdd}
rbuffer vdd_buffer_src vdd_buffer 0.1
vbias vdd_bias_src 0 {vdd}
rbias vdd_bias_src vdd_bias 0.1
ven en_src 0 {vdd}
ren en_src en_in 1k
xen en_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* Code bits through the logic's output buffers
.subckt dco_tuning_bit out vdd level=0
vbit in_src 0 {level}
rbit in_src in 1k
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends dco_tuning_bit
xcoarse0 coarse0 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/1)-2*floor(coarse/2))}
xcoarse1 coarse1 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/2)-2*floor(coarse/4))}
xcoarse2 coarse2 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/4)-2*floor(coarse/8))}
xcoarse3 coarse3 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/8)-2*floor(coarse/16))}
xcoarse4 coarse4 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/16)-2*floor(coarse/32))}
xcoarse5 coarse5 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/32)-2*floor(coarse/64))}
xfine0 fine0 vdd_logic dco_tuning_bit level={vdd*(floor(fine/1)-2*floor(fine/2))}
xfine1 fine1 vdd_logic dco_tuning_bit level={vdd*(floor(fine/2)-2*floor(fine/4))}
xfine2 fine2 vdd_logic dco_tuning_bit level={vdd*(floor(fine/4)-2*floor(fine/8))}
xfine3 fine3 vdd_logic dco_tuning_bit level={vdd*(floor(fine/8)-2*floor(fine/16))}
xfine4 fine4 vdd_logic dco_tuning_bit level={vdd*(floor(fine/16)-2*floor(fine/32))}
xfine5 fine5 vdd_logic dco_tuning_bit level={vdd*(floor(fine/32)-2*floor(fine/64))}
xfine6 fine6 vdd_logic dco_tuning_bit level={vdd*(floor(fine/64)-2*floor(fine/128))}
xfine7 fine7 vdd_logic dco_tuning_bit level={vdd*(floor(fine/128)-2*floor(fine/256))}
xfine8 fine8 vdd_logic dco_tuning_bit level={vdd*(floor(fine/256)-2*floor(fine/512))}
xfine9 fine9 vdd_logic dco_tuning_bit level={vdd*(floor(fine/512)-2*floor(fine/1024))}

* Device under test with the real bias block on its own supply
xbias vdd_bias 0 en ibias ibias_buffer bias
cwire_ibias_buffer ibias_buffer 0 15f   $ 150 um of met2 from the bias block
xdco vdd_dco 0 tank_p tank_n ct ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil

* Next stage: the CML-to-CMOS buffer with its own loads
xbuffer vdd_buffer 0 tank_p tank_n ibias_buffer clk_int clk_out cml2cmos
cwire_clk_int clk_int 0 80f   $ flop clocks of the four dividers and the prescaler, with their route
xphy clk_out clk_phy vdd_buffer 0 phy_load

* Kick: 2.5 pC across the tank in the first 150 ps, close to its final amplitude
ikick tank_n tank_p pwl(0 0 50p 25m 100p 25m 150p 0)

* Analysis
.options method=trap
.control
set num_threads=1
tran 5p 30n 0 12.5p

* Measures over cycles 12 to 42
let vdiff = v(tank_p) - v(tank_n)
meas tran t_start when vdiff=0 rise=12
meas tran t_stop when vdiff=0 rise=42
let frequency = 30 / (t_stop - t_start) / 1e9
meas tran swing_pp pp vdiff from=t_start to=t_stop
meas tran ct_avg avg v(ct) from=t_start to=t_stop
meas tran tank_max max v(tank_p) from=t_start to=t_stop
meas tran tank_min min v(tank_p) from=t_start to=t_stop
meas tran idd avg i(vdco) from=t_start to=t_stop
meas tran ibias_avg avg i(vbias) from=t_start to=t_stop
meas tran tail_gate avg v(xdco.tail_gate) from=t_start to=t_stop
meas tran bank_reference avg v(xdco.bank_reference) from=t_start to=t_stop
meas tran bank_low avg v(xdco.bank_low) from=t_start to=t_stop
let supply_ma = -idd * 1000
let power_mw = -idd * v(vdd_dco)[0] * 1000
let bias_power_uw = -ibias_avg * v(vdd_bias)[0] * 1e6
echo "frequency_ghz = $&frequency"
echo "swing_diff_vpp = $&swing_pp"
echo "ct_v = $&ct_avg"
echo "tank_peak_v = $&tank_max"
echo "tank_trough_v = $&tank_min"
echo "dco_supply_ma = $&supply_ma"
echo "dco_power_mw = $&power_mw"
echo "bias_power_uw = $&bias_power_uw"
echo "tail_gate_v = $&tail_gate"
echo "bank_reference_v = $&bank_reference"
echo "bank_low_v = $&bank_low"
.endc
.end
