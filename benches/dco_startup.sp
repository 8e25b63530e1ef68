DCO start-up from rest with the supply ramped, the real bias block and the tank's thermal noise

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

* Tank noise
* ngspice's devices are silent in transient, so a noiseless tank would start from numerical residue. We
* inject the thermal noise of the coil's loss instead: Q = 10 at 1.6 GHz on 4.0 nH is 402 ohm across the
* tank, 4kT/Rp = 4.1e-23 A^2/Hz at 300 K, scaled here with the absolute temperature. It arrives as one
* 30 ps gaussian kick every 10 ns, which carries the same power (2 q^2 / 10 ns = 4kT/Rp, q = 0.45 fC rms)
* and, unlike trrandom, leaves the time step alone between kicks. Near critical the tank sums tens of
* kicks. The kicks come from scripts/tank-noise with a fixed seed, so every run sees the same noise.
.include tank_noise.spice
rkick kick 0 1k
bnoise tank_p tank_n i = 15.1u * v(kick) * sqrt((temper + 273.15) / 300.15)   $ 0.45 fC over 30 ps

* Device under test with the real bias block
xbias vdd_bias 0 en ibias ibias_buffer bias
cwire_ibias_buffer ibias_buffer 0 15f   $ 150 um of met2 from the bias block
xdco vdd_dco 0 tank_p tank_n ct ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil

* Routing mismatch between the tank wires
cwire_mismatch tank_p 0 2f

* Next stage: the CML-to-CMOS buffer with its own loads
xbuffer vdd_buffer 0 tank_p tank_n ibias_buffer clk_int clk_out cml2cmos
cwire_clk_int clk_int 0 80f   $ flop clocks of the four dividers and the prescaler, with their route
xphy clk_out clk_phy vdd_buffer 0 phy_load

* Analysis
.options method=trap trtol=40
.control
* The envelope only is judged here, so we step at most 60 ps (10 steps a cycle) and loosen trtol. Trap
* then reads the frequency about 3 % low, and the settled swing moves by 0.1 % against 40 ps.
let record_end = 8u
let check = 2.5u
save v(tank_p) v(tank_n) v(ct) l.xcoil.lp#branch l.xcoil.ln#branch
stop when time > $&check
tran 60p $&record_end 0 60p

* Record length
* The run stops at 2.5 us and every 0.5 us after, and ends at the first stop where the tank has started
* and its swing has moved by less than 2 % over the last 0.5 us, or at 8 us. That keeps the cost of the
* corners that start early down to what they need.
let vdiff = v(tank_p) - v(tank_n)
let record = time[length(time) - 1]
let final_from = record - 50n
let earlier_from = record - 550n
let earlier_to = record - 500n
meas tran final_swing_pp pp vdiff from=$&final_from to=$&record
meas tran earlier_swing_pp pp vdiff from=$&earlier_from to=$&earlier_to
let swing_change_pct = 100 * abs(final_swing_pp - earlier_swing_pp) / final_swing_pp
let started = final_swing_pp gt 0.1
let settled = swing_change_pct lt 2
let more = (not (started and settled)) and (record lt record_end - 1n)
while more
  delete all
  let check = check + 0.5u
  stop when time > $&check
  resume
  let vdiff = v(tank_p) - v(tank_n)
  let record = time[length(time) - 1]
  let final_from = record - 50n
  let earlier_from = record - 550n
  let earlier_to = record - 500n
  meas tran final_swing_pp pp vdiff from=$&final_from to=$&record
  meas tran earlier_swing_pp pp vdiff from=$&earlier_from to=$&earlier_to
  let swing_change_pct = 100 * abs(final_swing_pp - earlier_swing_pp) / final_swing_pp
  let started = final_swing_pp gt 0.1
  let settled = swing_change_pct lt 2
  let more = (not (started and settled)) and (record lt record_end - 1n)
end

* Measures
let itail = l.xcoil.ln#branch - l.xcoil.lp#branch
meas tran final_tail avg itail from=$&final_from to=$&record
meas tran final_ct avg v(ct) from=$&final_from to=$&record
let final_tail_ma = final_tail * 1e3
let record_us = record * 1e6
echo "record_us = $&record_us"
echo "final_swing_diff_pp = $&final_swing_pp"
echo "final_ct_v = $&final_ct"
echo "final_tail_ma = $&final_tail_ma"
echo "swing_change_pct = $&swing_change_pct"

* A tank that has not started or a swing still moving by 2 % in 0.5 us prints no start-up time
echo "tank_started = $&started"
echo "swing_settled = $&settled"
if started and settled
  let threshold = 0.45 * final_swing_pp
  meas tran startup_time when vdiff=$&threshold rise=1
  let startup_ns = startup_time * 1e9
  echo "startup_ns = $&startup_ns"

* Time under critical
* Between kicks the tank rings freely, so the swing 7 to 9 ns after a kick against 1 to 3 ns after it
* says whether the tank loses or gains. We bisect over the kicks, from 205 ns to the last kick before
* the swing reaches 0.5 % of its final value, for the first kick after which it gains.
  let growth_level = 0.005 * final_swing_pp
  meas tran growth_time when vdiff=$&growth_level rise=1
  let low = 20
  let high = floor((growth_time - 5n) / 10n) - 1
  let index = low
  let bracket = 0
  while bracket lt 2
    let early_from = 5n + index * 10n + 1n
    let early_to = early_from + 2n
    let late_from = early_from + 6n
    let late_to = early_from + 8n
    meas tran ring_early pp vdiff from=$&early_from to=$&early_to
    meas tran ring_late pp vdiff from=$&late_from to=$&late_to
    if index eq low
      let low_gains = ring_late gt ring_early
      let index = high
    else
      let high_gains = ring_late gt ring_early
    end
    let bracket = bracket + 1
  end
  if high_gains and (not low_gains) and (high gt low + 1)
    while high - low gt 1
      let index = floor((low + high) / 2)
      let early_from = 5n + index * 10n + 1n
      let early_to = early_from + 2n
      let late_from = early_from + 6n
      let late_to = early_from + 8n
      meas tran ring_early pp vdiff from=$&early_from to=$&early_to
      meas tran ring_late pp vdiff from=$&late_from to=$&late_to
      if ring_late gt ring_early
        let high = index
      else
        let low = index
      end
    end
    let critical_from = 5n + high * 10n
    let critical_to = critical_from + 10n
    meas tran critical_tail avg itail from=$&critical_from to=$&critical_to
    let critical_ns = critical_from * 1e9
    let critical_tail_ma = critical_tail * 1e3
    let growth_ns = startup_ns - critical_ns
    let critical_share_pct = 100 * critical_ns / startup_ns
    echo "critical_ns = $&critical_ns"
    echo "critical_tail_ma = $&critical_tail_ma"
    echo "growth_ns = $&growth_ns"
    echo "critical_share_pct = $&critical_share_pct"
  end
end
rusage time
.endc
.end
