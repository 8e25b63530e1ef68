Divider 26/27 at the top of the coarse range, counts and supply power

.include ../cells/divider.spice
.include ../cells/saff.spice
.param vdd=1.8
.param fclk=1.94e9 fpower=1.6e9
.csparam fclk={fclk}
.csparam supply={vdd}

* Sources
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 40p 40p {0.5/fclk-40p} {1/fclk})
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vmc mc_src 0 pwl(0 0 38n 0 38.1n {vdd})
rmc mc_src mc_in 1k
xmcbuf mc_in 0 0 vdd vdd mc sky130_fd_sc_hd__buf_2
vrealign realign_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rrealign realign_src realign 1k

* Device under test with its loads
* Tap 0's load: the SAFF data input, the clocks of the three realign flops, and the wire
vdiv vdd_div 0 {vdd}
xdiv vdd_div 0 clk mc realign out divider
xsaff vdd 0 0 out early saff
xflop1 out 0 vdd 0 0 vdd vdd flop1_q sky130_fd_sc_hd__dfstp_1
xflop2 out 0 vdd 0 0 vdd vdd flop2_q sky130_fd_sc_hd__dfstp_1
xflop3 out 0 vdd 0 0 vdd vdd flop3_q sky130_fd_sc_hd__dfstp_1
cwire_out out 0 20f

* Second copy at 1.6 GHz on its own supply
vpclk pclk_src 0 pulse(0 {vdd} 0 40p 40p {0.5/fpower-40p} {1/fpower})
rpclk pclk_src pclk_in 50
xpclkbuf pclk_in 0 0 vdd vdd pclk sky130_fd_sc_hd__clkbuf_4
vpdiv vdd_pdiv 0 {vdd}
xpdiv vdd_pdiv 0 pclk mc realign pout divider
xpsaff vdd 0 0 pout pearly saff
xpflop1 pout 0 vdd 0 0 vdd vdd pflop1_q sky130_fd_sc_hd__dfstp_1
xpflop2 pout 0 vdd 0 0 vdd vdd pflop2_q sky130_fd_sc_hd__dfstp_1
xpflop3 pout 0 vdd 0 0 vdd vdd pflop3_q sky130_fd_sc_hd__dfstp_1
cwire_pout pout 0 20f

* Analysis
.options method=trap
.tran 10p 75n

* Measures
.control
run
meas tran mc0_start when v(out)={vdd/2} rise=1 > /dev/null
meas tran mc0_end when v(out)={vdd/2} rise=2 > /dev/null
meas tran mc1_start when v(out)={vdd/2} rise=3 > /dev/null
meas tran mc1_end when v(out)={vdd/2} rise=4 > /dev/null
meas tran power_start when v(pout)={vdd/2} rise=2 > /dev/null
meas tran power_end when v(pout)={vdd/2} rise=4 > /dev/null
meas tran idd avg i(vpdiv) from=power_start to=power_end > /dev/null
let count_mc0 = floor((mc0_end - mc0_start)*fclk + 0.5)
let count_mc1 = floor((mc1_end - mc1_start)*fclk + 0.5)
let idd_ua = -1e6*idd
let power_mw = -1e3*idd*supply
echo "count_mc0 = $&count_mc0"
echo "count_mc1 = $&count_mc1"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
