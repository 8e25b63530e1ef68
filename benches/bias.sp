Bias block: supply ramp, enable toggle and output currents into their real loads
.include ../cells/bias.spice
.include ../cells/cml2cmos.spice
.param vdd=1.8

* Sources
* Supply ramps from 0 in 200 ns with en already high, en falls at 2 us and rises again at 3.5 us.
vsupply supply 0 pwl(0 0 10n 0 210n {vdd})
rsupply supply vdd 0.2
vload load 0 pwl(0 0 10n 0 210n {vdd})
rload load vddload 0.2
ven en_src 0 pwl(0 0 10n 0 210n {vdd} 2u {vdd} 2.0001u 0 3.5u 0 3.5001u {vdd})
ren en_src en_in 1k
xendriver en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Device under test
xdut vdd 0 en ibias_dco ibias_buf bias

* Loads: DCO tail diode stand-in, and the buffer with its tank inputs at rest
vmeas_dco dco_pin ibias_dco 0
xdcodiode dco_pin dco_pin vddload vddload sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
cwire_dco dco_pin 0 20f   $ 200 um of met2 to the DCO tail
vmeas_buf buf_pin ibias_buf 0
xbuffer vddload 0 tank_p tank_n buf_pin clk_int clk_out cml2cmos
cwire_buf buf_pin 0 20f   $ 200 um of met2 to the buffer
vtank tank_src 0 0.9
rtankp tank_src tank_p 175
rtankn tank_src tank_n 175

* Analysis
.options method=trap
.tran 1n 5u 0 2n

* Measures
.control
run
let idco = i(vmeas_dco)
let ibuf = i(vmeas_buf)
let idd = -i(vsupply)

meas tran idco_a avg idco from=1.8u to=2u
meas tran ibuf_a avg ibuf from=1.8u to=2u
meas tran idd_on avg idd from=1.8u to=2u
meas tran idco_off avg idco from=3.3u to=3.5u
meas tran ibuf_off avg ibuf from=3.3u to=3.5u
meas tran idd_off avg idd from=3.3u to=3.5u
meas tran idco_again avg idco from=4.8u to=5u
meas tran vdco_pin avg v(dco_pin) from=1.8u to=2u
meas tran vbuf_pin avg v(buf_pin) from=1.8u to=2u
meas tran vsup avg v(vdd) from=1.8u to=2u

let ion = idco_a * 1e6
let ibon = ibuf_a * 1e6
let ioff = idco_off * 1e9
let iboff = ibuf_off * 1e9
let ddoff = idd_off * 1e9
let power = idd_on * vsup * 1e6
let dropdco = vsup - vdco_pin
let dropbuf = vsup - vbuf_pin
let iratio = idco_again / idco_a
echo "ibias_dco_ua = $&ion"
echo "ibias_buf_ua = $&ibon"
echo "ibias_dco_off_na = $&ioff"
echo "ibias_buf_off_na = $&iboff"
echo "supply_off_na = $&ddoff"
echo "bias_power_uw = $&power"
echo "dco_pin_drop_v = $&dropdco"
echo "buf_pin_drop_v = $&dropbuf"
echo "reenable_ratio = $&iratio"

* start-up: from the supply's 10 % point and from the enable edge to 95 % of the final current
let vstart = 0.1 * vsup
let vramp = 0.9 * vsup
let ifinal = 0.95 * idco_a
meas tran tramp when v(vdd)=$&vstart rise=1
meas tran tsettle when idco=$&ifinal rise=1
let startup = (tsettle - tramp) * 1e9
echo "startup_supply_ns = $&startup"
meas tran tenable when v(en)=$&vramp rise=1 td=3u
meas tran tresettle when idco=$&ifinal rise=1 td=3u
let restart = (tresettle - tenable) * 1e9
echo "startup_enable_ns = $&restart"
.endc
.end
