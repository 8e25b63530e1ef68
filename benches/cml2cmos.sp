Tank-to-CMOS buffer with the loop clock and PHY clock-tree loads
.include ../cells/bias.spice
.include ../cells/cml2cmos.spice
.include phy_load.spice
.param vdd=1.8
.param fosc=1.6g
.param vtank=0.9
.param atank=0.5

* Sources
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vbiassupply biassupply 0 {vdd}
rbiassupply biassupply vddbias 0.2
vphy phy 0 {vdd}
rphy phy vddphy 0.2
ven en_src 0 {vdd}
ren en_src en 1k

* Tank seen from outside: antiphase sines through about the tank's own impedance
vtankp srcp 0 sin({vtank} {atank} {fosc} 0 0 0)
vtankn srcn 0 sin({vtank} {atank} {fosc} 0 0 180)
rtankp srcp tank_p 175
rtankn srcn tank_n 175
ctankp tank_p 0 50f   $ tank node wiring to the buffer
ctankn tank_n 0 50f

* Bias block with a stand-in for the DCO tail diode
xbias vddbias 0 en ibias_dco ibias bias
xdcodiode ibias_dco ibias_dco vddbias vddbias sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Device under test
xdut vdd 0 tank_p tank_n ibias clk_int clk_out cml2cmos

* Loop clock load: five TSPC clock inputs and 40 fF of wire
xlp1 tspc1 clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xln1 tspc1 clk_int 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 tspc2 clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xln2 tspc2 clk_int 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp3 tspc3 clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xln3 tspc3 clk_int 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp4 tspc4 clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xln4 tspc4 clk_int 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp5 tspc5 clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xln5 tspc5 clk_int 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_clk_int clk_int 0 40f   $ clk_int route to the four dividers and the prescaler

* PHY clock-tree load
xphy clk_out clk_phy vddphy 0 phy_load

* Analysis
.options method=trap
.tran 1p 24n 0 2p

* Measures
.control
run
let tstart = 12n
let tstop = 24n
meas tran vsup avg v(vdd) from=$&tstart to=$&tstop
let vhalf = vsup / 2
let vlow = 0.1 * vsup
let vhigh = 0.9 * vsup
meas tran isup avg i(vsupply) from=$&tstart to=$&tstop
let power_mw = -isup * vsup * 1000
echo "supply_power_mw = $&power_mw"

* duty cycle over ten periods at each output
foreach node clk_int clk_out clk_phy
  meas tran trise1 when v($node)=$&vhalf rise=1 td=$&tstart
  meas tran trise11 when v($node)=$&vhalf rise=11 td=$&tstart
  let period = (trise11 - trise1) / 10
  let hightime = 0
  let k = 1
  while k <= 10
    let tr = trise1 + (k - 1) * period - 0.25 * period
    meas tran tup when v($node)=$&vhalf rise=1 td=$&tr
    meas tran tdown when v($node)=$&vhalf fall=1 td=$&tup
    let hightime = hightime + tdown - tup
    let k = k + 1
  end
  let duty = 100 * hightime / 10 / period
  echo "{$node}_duty_pct = $&duty"
  meas tran vmax max v($node) from=$&tstart to=$&tstop
  meas tran vmin min v($node) from=$&tstart to=$&tstop
  let swing = vmax - vmin
  echo "{$node}_swing_v = $&swing"
  meas tran tr10 when v($node)=$&vlow rise=2 td=$&tstart
  meas tran tr90 when v($node)=$&vhigh rise=1 td=$&tr10
  meas tran tf90 when v($node)=$&vhigh fall=2 td=$&tstart
  meas tran tf10 when v($node)=$&vlow fall=1 td=$&tf90
  let trise = (tr90 - tr10) * 1e12
  let tfall = (tf10 - tf90) * 1e12
  echo "{$node}_rise_ps = $&trise"
  echo "{$node}_fall_ps = $&tfall"
  let freq = 1e-9 / period
  echo "{$node}_freq_ghz = $&freq"
end

* delay from the tank crossing to each output, both in phase with tank_n
let vdiff = v(tank_n) - v(tank_p)
meas tran tin when vdiff=0 rise=1 td=$&tstart
meas tran tint when v(clk_int)=$&vhalf rise=1 td=$&tin
meas tran tout when v(clk_phy)=$&vhalf rise=1 td=$&tin
let delay_int = (tint - tin) * 1e12
let delay_phy = (tout - tin) * 1e12
echo "clk_int_delay_ps = $&delay_int"
echo "clk_phy_delay_ps = $&delay_phy"
.endc
.end
