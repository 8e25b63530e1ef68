Prescaler divide-by-16 at the top of the coarse range with margin, and at 1.6 and 1.4 GHz

.param vdd=1.8
.include ../cells/prescaler.spice

.param fclk=1.94g tedge=50p
.param tstop={11*16/fclk} tstep={1/(50*fclk)}

* Sources
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_src clk_drive 50
xclkbuf clk_drive 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cwire_clk clk 0 10f   $ clk_int branch to the prescaler, 80 um of met2

* Device under test with its real load
xdut vdd_dut 0 clk out prescaler
xmonitor out 0 0 vdd vdd clk_mon sky130_fd_sc_hd__clkbuf_4

* Analysis
.options method=trap
.tran {tstep} {tstop} 0 {tstep}

* Measures
* The first two output cycles are left out while the dynamic nodes settle.
.csparam vdd_half={vdd/2}

.control
set noaskquit
let cycles = 8

foreach mhz 1940 1600 1400
  alterparam fclk = {$mhz*1e6}
  reset
  run
  let out_first = 3
  let out_last = out_first + cycles
  meas tran tout_first when v(out)=vdd_half rise=$&out_first
  meas tran tout_last when v(out)=vdd_half rise=$&out_last
  meas tran tout_fall when v(out)=vdd_half fall=1 td=$&tout_first
  meas tran tclk_first when v(clk)=vdd_half rise=20
  let clk_last = 20 + 16*cycles
  meas tran tclk_last when v(clk)=vdd_half rise=$&clk_last
  let period_out = (tout_last - tout_first)/cycles
  let period_clk = (tclk_last - tclk_first)/(16*cycles)
  let ratio = period_out/period_clk
  let duty = (tout_fall - tout_first)/period_out
  meas tran idd_dut avg i(vdd_dut) from=$&tout_first to=$&tout_last
  let power = -idd_dut*vdd_half*2
  if $mhz = 1940
    echo "ratio = $&ratio"
    echo "power = $&power"
  end
  echo "ratio_$mhz = $&ratio"
  echo "duty_$mhz = $&duty"
  echo "power_$mhz = $&power"
  destroy all
end
.endc

.end
