DCO impulse sensitivity and phase noise from charge kicks and .noise at the cycle's bias points

.param vdd=1.8
.param coarse=32 fine=512
.include ../cells/coil.spice
.include ../cells/bias.spice
.include ../cells/dco.spice
.include ../cells/cml2cmos.spice
.include phy_load.spice

* Kick timing, set by the control block from a first run
.param tzero=1 tosc=625p qkick=0.2p qtail=0.4p tkick=10p spacing=16

* Sources
vdco vdd_dco_src 0 {vdd}
rdco vdd_dco_src vdd_dco 0.1
vbias vdd_bias_src 0 {vdd}
rbias vdd_bias_src vdd_bias 0.1
vlogic vdd_logic_src 0 {vdd}
rlogic vdd_logic_src vdd_logic 0.1
vbuffer vdd_buffer_src 0 {vdd}
rbuffer vdd_buffer_src vdd_buffer 0.1

* Code bits and enable through the logic's output buffers
.subckt dco_isf_bit out vdd level=0
vbit in_src 0 {level}
rbit in_src in 1k
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends dco_isf_bit
xenable en vdd_logic dco_isf_bit level={vdd}
xcoarse0 coarse0 vdd_logic dco_isf_bit level={vdd*(floor(coarse/1)-2*floor(coarse/2))}
xcoarse1 coarse1 vdd_logic dco_isf_bit level={vdd*(floor(coarse/2)-2*floor(coarse/4))}
xcoarse2 coarse2 vdd_logic dco_isf_bit level={vdd*(floor(coarse/4)-2*floor(coarse/8))}
xcoarse3 coarse3 vdd_logic dco_isf_bit level={vdd*(floor(coarse/8)-2*floor(coarse/16))}
xcoarse4 coarse4 vdd_logic dco_isf_bit level={vdd*(floor(coarse/16)-2*floor(coarse/32))}
xcoarse5 coarse5 vdd_logic dco_isf_bit level={vdd*(floor(coarse/32)-2*floor(coarse/64))}
xfine0 fine0 vdd_logic dco_isf_bit level={vdd*(floor(fine/1)-2*floor(fine/2))}
xfine1 fine1 vdd_logic dco_isf_bit level={vdd*(floor(fine/2)-2*floor(fine/4))}
xfine2 fine2 vdd_logic dco_isf_bit level={vdd*(floor(fine/4)-2*floor(fine/8))}
xfine3 fine3 vdd_logic dco_isf_bit level={vdd*(floor(fine/8)-2*floor(fine/16))}
xfine4 fine4 vdd_logic dco_isf_bit level={vdd*(floor(fine/16)-2*floor(fine/32))}
xfine5 fine5 vdd_logic dco_isf_bit level={vdd*(floor(fine/32)-2*floor(fine/64))}
xfine6 fine6 vdd_logic dco_isf_bit level={vdd*(floor(fine/64)-2*floor(fine/128))}
xfine7 fine7 vdd_logic dco_isf_bit level={vdd*(floor(fine/128)-2*floor(fine/256))}
xfine8 fine8 vdd_logic dco_isf_bit level={vdd*(floor(fine/256)-2*floor(fine/512))}
xfine9 fine9 vdd_logic dco_isf_bit level={vdd*(floor(fine/512)-2*floor(fine/1024))}

* Charge kicks, triangles of tkick at the base
* Kick k falls (k*spacing + 4 + phase) periods after the reference crossing tzero. tzero = 1 s
* keeps them out of the first run.
.subckt dco_isf_kick node at=0 charge=0
ikick 0 node pwl(0 0 {at} 0 {at+tkick/2} {2*charge/tkick} {at+tkick} 0)
.ends dco_isf_kick

* Tank kicks across one cycle
xkick0 tank_p dco_isf_kick at={tzero+(0*spacing+4+0.02083)*tosc} charge={qkick}
xkick1 tank_p dco_isf_kick at={tzero+(1*spacing+4+0.06250)*tosc} charge={qkick}
xkick2 tank_p dco_isf_kick at={tzero+(2*spacing+4+0.10417)*tosc} charge={qkick}
xkick3 tank_p dco_isf_kick at={tzero+(3*spacing+4+0.14583)*tosc} charge={qkick}
xkick4 tank_p dco_isf_kick at={tzero+(4*spacing+4+0.18750)*tosc} charge={qkick}
xkick5 tank_p dco_isf_kick at={tzero+(5*spacing+4+0.22917)*tosc} charge={qkick}
xkick6 tank_p dco_isf_kick at={tzero+(6*spacing+4+0.27083)*tosc} charge={qkick}
xkick7 tank_p dco_isf_kick at={tzero+(7*spacing+4+0.31250)*tosc} charge={qkick}
xkick8 tank_p dco_isf_kick at={tzero+(8*spacing+4+0.35417)*tosc} charge={qkick}
xkick9 tank_p dco_isf_kick at={tzero+(9*spacing+4+0.39583)*tosc} charge={qkick}
xkick10 tank_p dco_isf_kick at={tzero+(10*spacing+4+0.43750)*tosc} charge={qkick}
xkick11 tank_p dco_isf_kick at={tzero+(11*spacing+4+0.47917)*tosc} charge={qkick}
xkick12 tank_p dco_isf_kick at={tzero+(12*spacing+4+0.52083)*tosc} charge={qkick}
xkick13 tank_p dco_isf_kick at={tzero+(13*spacing+4+0.56250)*tosc} charge={qkick}
xkick14 tank_p dco_isf_kick at={tzero+(14*spacing+4+0.60417)*tosc} charge={qkick}
xkick15 tank_p dco_isf_kick at={tzero+(15*spacing+4+0.64583)*tosc} charge={qkick}
xkick16 tank_p dco_isf_kick at={tzero+(16*spacing+4+0.68750)*tosc} charge={qkick}
xkick17 tank_p dco_isf_kick at={tzero+(17*spacing+4+0.72917)*tosc} charge={qkick}
xkick18 tank_p dco_isf_kick at={tzero+(18*spacing+4+0.77083)*tosc} charge={qkick}
xkick19 tank_p dco_isf_kick at={tzero+(19*spacing+4+0.81250)*tosc} charge={qkick}
xkick20 tank_p dco_isf_kick at={tzero+(20*spacing+4+0.85417)*tosc} charge={qkick}
xkick21 tank_p dco_isf_kick at={tzero+(21*spacing+4+0.89583)*tosc} charge={qkick}
xkick22 tank_p dco_isf_kick at={tzero+(22*spacing+4+0.93750)*tosc} charge={qkick}
xkick23 tank_p dco_isf_kick at={tzero+(23*spacing+4+0.97917)*tosc} charge={qkick}

* Doubled kicks where the sensitivity peaks, for the linearity check
xkick24 tank_p dco_isf_kick at={tzero+(24*spacing+4+0.02083)*tosc} charge={2*qkick}
xkick25 tank_p dco_isf_kick at={tzero+(25*spacing+4+0.47917)*tosc} charge={2*qkick}
xkick26 tank_p dco_isf_kick at={tzero+(26*spacing+4+0.52083)*tosc} charge={2*qkick}
xkick27 tank_p dco_isf_kick at={tzero+(27*spacing+4+0.97917)*tosc} charge={2*qkick}

* Kicks into the centre tap, for the tail's sensitivity
xkick28 ct dco_isf_kick at={tzero+(28*spacing+4+0.06250)*tosc} charge={qtail}
xkick29 ct dco_isf_kick at={tzero+(29*spacing+4+0.18750)*tosc} charge={qtail}
xkick30 ct dco_isf_kick at={tzero+(30*spacing+4+0.31250)*tosc} charge={qtail}
xkick31 ct dco_isf_kick at={tzero+(31*spacing+4+0.43750)*tosc} charge={qtail}
xkick32 ct dco_isf_kick at={tzero+(32*spacing+4+0.56250)*tosc} charge={qtail}
xkick33 ct dco_isf_kick at={tzero+(33*spacing+4+0.68750)*tosc} charge={qtail}
xkick34 ct dco_isf_kick at={tzero+(34*spacing+4+0.81250)*tosc} charge={qtail}
xkick35 ct dco_isf_kick at={tzero+(35*spacing+4+0.93750)*tosc} charge={qtail}

* Null kicks of a millionth of the charge, for the shift that the kicks' time steps alone make
xkick36 tank_p dco_isf_kick at={tzero+(36*spacing+4+0.12500)*tosc} charge={qkick*1e-6}
xkick37 tank_p dco_isf_kick at={tzero+(37*spacing+4+0.37500)*tosc} charge={qkick*1e-6}
xkick38 tank_p dco_isf_kick at={tzero+(38*spacing+4+0.62500)*tosc} charge={qkick*1e-6}
xkick39 tank_p dco_isf_kick at={tzero+(39*spacing+4+0.87500)*tosc} charge={qkick*1e-6}

* Device under test with its real bias and loads
xbias vdd_bias 0 en ibias_dco ibias_buffer bias
xdco vdd_dco 0 tank_p tank_n ct ibias_dco coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil
xbuffer vdd_buffer 0 tank_p tank_n ibias_buffer clk_int clk_out cml2cmos
cwire_clk_int clk_int 0 80f   $ flop clocks of the four dividers and the prescaler, with their route
xphy clk_out clk_phy vdd_buffer 0 phy_load

* Forcing for .noise
* Noiseless and open (1e12) during the transient. The noise runs drop them to 1 mohm, which holds
* the tank at one bias point of the cycle and turns the short-circuit noise current into a voltage.
vforce_p force_p 0 0.6 ac 1
rforce_p tank_p force_p r=1e12 noisy=0
vforce_n force_n 0 0.6
rforce_n tank_n force_n r=1e12 noisy=0
vforce_ct force_ct 0 0.6
rforce_ct ct force_ct r=1e12 noisy=0

* Coil copies for its own noise
* With all three ends held, a copy gives the coil's share of the held tank's noise, to be taken off.
* With ct open, it gives the coil's loss across the tank near the carrier.
xcoil_held held_p held_n held_ct coil
rheld_p held_p 0 r=1e-3 noisy=0
rheld_n held_n 0 r=1e-3 noisy=0
rheld_ct held_ct 0 r=1e-3 noisy=0
xcoil_open open_p open_n open_ct coil
ropen_p open_p 0 r=1e-3 noisy=0
ropen_n open_n 0 r=1e-3 noisy=0

* A 0.1 V differential start puts the tank near its final amplitude
.ic v(tank_p)=0.63 v(tank_n)=0.53 v(ct)=0.58

* Analysis
* KLU breaks .noise, so the sparse solver is kept for the whole deck.
.options method=trap sparse
.csparam spacing={spacing} tkick={tkick}
.control
set num_threads=1
set noaskquit

* Free-running period, no kicks
tran 9p 20n 0 9p
let vdiff = v(tank_p)-v(tank_n)
meas tran rise_first when vdiff=0 rise=1 from=10n
meas tran rise_second when vdiff=0 rise=2 from=10n
meas tran rise_last when vdiff=0 rise=last from=10n
let cycles = floor((rise_last-rise_first)/(rise_second-rise_first)+0.5)
let period_free = (rise_last-rise_first)/cycles
meas tran swing_free pp vdiff from=$&rise_first to=$&rise_last
let charge = 0.08*swing_free/2/((2*pi/period_free)^2*4n)
set tzero = "$&rise_last"
set tosc = "$&period_free"
let charge_tail = 2*charge
set qkick = "$&charge"
set qtail = "$&charge_tail"

* Kicked run
* The tank kicks carry 8 % of the tank's charge amplitude, so the amplitude of each corner sees the
* same relative step.
alterparam tzero = $tzero
alterparam tosc = $tosc
alterparam qkick = $qkick
alterparam qtail = $qtail
reset
let tstop = $tzero + (40*spacing+2)*$tosc
tran 9p $&tstop 0 9p
set isf_plot = $curplot
let vdiff = v(tank_p)-v(tank_n)
let tzero = $tzero
let tosc = $tosc

* Amplitude and tank charge before the first kick
let from = tzero - 8*tosc
let to = tzero + 4*tosc
meas tran swing_pp pp vdiff from=$&from to=$&to

* Results kept in the constants plot, so that the noise plots can read them
setplot const
let qkick = $qkick
let qtail = $qtail
let amplitude = 0
let frequency = 0
let tosc = 0
let c_tank = 0
let q_max = 0
compose phase values 0.02083 0.06250 0.10417 0.14583 0.18750 0.22917 0.27083 0.31250 0.35417 0.39583
+ 0.43750 0.47917 0.52083 0.56250 0.60417 0.64583 0.68750 0.72917 0.77083 0.81250 0.85417 0.89583
+ 0.93750 0.97917 0.02083 0.47917 0.52083 0.97917 0.06250 0.18750 0.31250 0.43750 0.56250 0.68750
+ 0.81250 0.93750 0.12500 0.37500 0.62500 0.87500
let kick_phase = vector(40)
let kick_shift = vector(40)
let bias_p = vector(40)
let bias_n = vector(40)
let bias_ct = vector(40)
setplot $isf_plot
let const.amplitude[0] = swing_pp/2
let const.tosc[0] = tosc
let const.frequency[0] = 1/tosc
let const.c_tank[0] = 1/((2*pi/tosc)^2*4n)
let const.q_max[0] = swing_pp/2/((2*pi/tosc)^2*4n)

* Phase shift of each kick
* Each line of crossings is taken over 6 periods before the kick and over the periods from 8.5 to 15
* after it, when the amplitude has settled. Both are carried to the kick's centre.
let failed = 0
let k = 0
while k < 40
  let tk = tzero + (k*spacing + 4 + phase[k])*tosc + tkick/2
  let from = tk - 6.5*tosc
  let before_first = -1
  let before_last = -1
  let after_first = -1
  let after_last = -1
  meas tran before_first when vdiff=0 rise=1 from=$&from to=$&tk
  meas tran before_last when vdiff=0 rise=last from=$&from to=$&tk
  let from = tk + 8.5*tosc
  let to = tk + 15*tosc
  meas tran after_first when vdiff=0 rise=1 from=$&from to=$&to
  meas tran after_last when vdiff=0 rise=last from=$&from to=$&to
  if before_first lt 0 or before_last lt 0 or after_first lt 0 or after_last lt 0
    let failed = failed + 1
  end
  let before_period = (before_last-before_first)/floor((before_last-before_first)/tosc+0.5)
  let after_period = (after_last-after_first)/floor((after_last-after_first)/tosc+0.5)
  let theta_before = (tk-before_last)/before_period
  let theta_after = (tk-after_first)/after_period
  let advance = theta_after - theta_before
  let const.kick_shift[k] = 2*pi*(advance - floor(advance+0.5))
  let const.kick_phase[k] = theta_before - floor(theta_before)

* Tank voltages one period before the kick, at the same point of the cycle
  let tbias = tk - before_period
  meas tran vp find v(tank_p) at=$&tbias
  meas tran vn find v(tank_n) at=$&tbias
  meas tran vct find v(ct) at=$&tbias
  let const.bias_p[k] = vp
  let const.bias_n[k] = vn
  let const.bias_ct[k] = vct
  let k = k + 1
end
if failed > 0
  echo "dco_isf: $&failed kicks have no crossing on one side"
  quit 1
end
setplot const

* Null kicks
* The time steps that a kick's breakpoints force move the numerical phase a little, the same for
* every kick. The mean shift of the null kicks is taken off every kick.
let null_shift = mean(kick_shift[36,39])
let kick_shift = kick_shift - null_shift

* Impulse sensitivity
* Tank kicks 0 to 23 cover the cycle, 24 to 27 repeat four of them at twice the charge, 28 to 35
* go into the centre tap.
let gamma_tank = kick_shift[0,23]*q_max/qkick
let gamma_opposite = vector(24)
let i = 0
while i < 24
  let gamma_opposite[i] = gamma_tank[(i+12)-24*floor((i+12)/24)]
  let i = i + 1
end
let gamma_diff = gamma_tank - gamma_opposite
let gamma_tail = kick_shift[28,35]*q_max/qtail

* Cycle averages weight each kick by half the span to its neighbours, because the kicks drift a
* little from their nominal points over the run and an even mean would then bias Gamma_dc.
let tank_phase = kick_phase[0,23]
let tail_phase = kick_phase[28,35]
let tank_weight = vector(24)
let tail_weight = vector(8)
let i = 0
while i < 24
  let next = tank_phase[(i+1)-24*floor((i+1)/24)] + (i eq 23)
  let previous = tank_phase[(i+23)-24*floor((i+23)/24)] - (i eq 0)
  let tank_weight[i] = (next - previous)/2
  let i = i + 1
end
let i = 0
while i < 8
  let next = tail_phase[(i+1)-8*floor((i+1)/8)] + (i eq 7)
  let previous = tail_phase[(i+7)-8*floor((i+7)/8)] - (i eq 0)
  let tail_weight[i] = (next - previous)/2
  let i = i + 1
end
let isf_rms = sqrt(mean(gamma_tank^2*tank_weight)*24)
let isf_dc = mean(gamma_tank*tank_weight)*24
let isf_diff_rms = sqrt(mean(gamma_diff^2*tank_weight)*24)
let isf_tail_rms = sqrt(mean(gamma_tail^2*tail_weight)*8)
let isf_tail_dc = mean(gamma_tail*tail_weight)*8
let single = abs(kick_shift[0])+abs(kick_shift[11])+abs(kick_shift[12])+abs(kick_shift[23])
let doubled = abs(kick_shift[24])+abs(kick_shift[25])+abs(kick_shift[26])+abs(kick_shift[27])
let kick_linearity = doubled/single
let phase_spread = vecmax(abs(kick_phase[0,23]-phase[0,23]))

* Noise sources at the cycle's bias points
* The held tank takes every device's noise current. The pair's share is what enters tank_p less the
* held coil copy's, and the tail's is what enters ct, less the same. Each is read at seven offsets,
* three a decade from 1 to 100 MHz, kept point after point in one vector per source.
alter rforce_p r=1e-3
alter rforce_n r=1e-3
alter rforce_ct r=1e-3
let count = 7
let last = count - 1
let offsets = vector(count)*0
let pair_s = vector(24*count)*0
let tail_s = vector(8*count)*0
let coil_held_p = vector(count)*0
let coil_held_ct = vector(count)*0
let mean_bias_s = vector(count)*0
let coil_held_p_carrier = 0
let coil_loss = 0
let mean_bias_carrier = 0
let m = 0

* Loops over a noise plot keep their index in the constants plot, where the noise plot's own names
* fall back to, so that the index is the same vector on both plots.
noise v(held_p) vforce_p dec 3 1e6 1e8
setplot previous
let const.m = length(onoise_spectrum)
if m ne count
  echo "dco_isf: the noise sweep gave $&m offsets, not 7"
  quit 1
end
let const.m = 0
while m < count
  let const.offsets[m] = real(frequency[m])
  let const.coil_held_p[m] = onoise_spectrum[m]^2*1e6
  let const.m = m + 1
end
if abs(offsets[0]/1e6-1) gt 1e-6 or abs(offsets[3]/1e7-1) gt 1e-6 or abs(offsets[last]/1e8-1) gt 1e-6
  echo "dco_isf: the noise sweep does not run through 1, 10 and 100 MHz"
  quit 1
end
noise v(held_ct) vforce_p dec 3 1e6 1e8
setplot previous
let const.m = 0
while m < count
  let const.coil_held_ct[m] = onoise_spectrum[m]^2*1e6
  let const.m = m + 1
end
setplot const

let k = 0
while k < 36
  let value = bias_p[k]
  alter vforce_p dc = $&value
  let value = bias_n[k]
  alter vforce_n dc = $&value
  let value = bias_ct[k]
  alter vforce_ct dc = $&value
  if k lt 24
    noise v(tank_p,force_p) vforce_p dec 3 1e6 1e8
    setplot previous
    let const.m = 0
    while m < count
      let const.pair_s[k*count+m] = onoise_spectrum[m]^2*1e6 - coil_held_p[m]
      let const.m = m + 1
    end
    setplot const
  end
  if k ge 28
    noise v(ct,force_ct) vforce_p dec 3 1e6 1e8
    setplot previous
    let const.m = 0
    while m < count
      let const.tail_s[(k-28)*count+m] = onoise_spectrum[m]^2*1e6 - coil_held_ct[m]
      let const.m = m + 1
    end
    setplot const
  end
  let k = k + 1
end

* Tank loss near the carrier
* The coil's loss comes from the open copy. The banks and the buffer input are what the held tank
* takes at the carrier beyond the pair's 100 MHz floor and the held coil, at the cycle's mean bias.
* That difference is printed with its sign (in pA^2/Hz) and counts only where it is positive.
let offset = frequency + 1e6
let offset_end = offset + 1e6
noise v(open_p) vforce_p lin 2 $&offset $&offset_end
setplot previous
let const.coil_loss[0] = onoise_spectrum[0]^2*1e6
noise v(held_p) vforce_p lin 2 $&offset $&offset_end
setplot previous
let const.coil_held_p_carrier[0] = onoise_spectrum[0]^2*1e6
let value = mean(bias_p[0,23])
alter vforce_p dc = $&value
let value = mean(bias_n[0,23])
alter vforce_n dc = $&value
let value = mean(bias_ct[0,23])
alter vforce_ct dc = $&value
noise v(tank_p,force_p) vforce_p dec 3 1e6 1e8
setplot previous
let const.m = 0
while m < count
  let const.mean_bias_s[m] = onoise_spectrum[m]^2*1e6
  let const.m = m + 1
end
noise v(tank_p,force_p) vforce_p lin 2 $&offset $&offset_end
setplot previous
let const.mean_bias_carrier[0] = onoise_spectrum[0]^2*1e6
setplot const
let bank_loss = mean_bias_carrier - coil_held_p_carrier - (mean_bias_s[last] - coil_held_p[last])

* Spectral fit
* Each bias point's density is split into a white floor, its value at the top offset, and the
* excess over that floor, which is baseband noise upconverted through the sensitivity's mean. The
* excess is taken on the spectrum's envelope from the top offset down, so it is never negative
* and a bump at a higher offset is carried down to the lower ones. The filtered tail falls faster
* than 1/f above its pole, so no two-point 1/f fit holds for it. Each source's a_flicker is instead
* the largest f^3 S_phi(f) of its excess over the offsets, a bound that holds at every offset.
let count = length(offsets)
let last = count - 1
* A failed let keeps the old value, so a missing spectrum leaves given at 0.
let given = 0
let given = (count gt 1)*(length(pair_s) eq 24*count)*(length(tail_s) eq 8*count)
if given eq 0
  echo "dco_isf: the spectra do not have 24 and 8 bias points at every offset"
  quit 1
end
let a_white = -1
let a_flicker = -1
let a_white_pair = -1
let a_white_tail = -1
let a_white_coil = -1
let a_white_banks = -1
let a_flicker_pair = -1
let a_flicker_tail = -1
let psd_margin_min_db = -1
let pair_white = vector(24)*0
let tail_white = vector(8)*0
let pair_excess = vector(24*count)*0
let tail_excess = vector(8*count)*0
let pair_bound = vector(24)*0
let tail_bound = vector(8)*0
let k = 0
while k < 24
  let envelope = pair_s[k*count+last]
  let pair_white[k] = envelope
  let m = last
  while m ge 0
    let value = pair_s[k*count+m]
    let envelope = envelope + (value-envelope)*(value gt envelope)
    let pair_excess[k*count+m] = envelope - pair_white[k]
    let pair_bound[k] = pair_bound[k] + (pair_excess[k*count+m]*offsets[m]-pair_bound[k])*(pair_excess[k*count+m]*offsets[m] gt pair_bound[k])
    let m = m - 1
  end
  let k = k + 1
end
let k = 0
while k < 8
  let envelope = tail_s[k*count+last]
  let tail_white[k] = envelope
  let m = last
  while m ge 0
    let value = tail_s[k*count+m]
    let envelope = envelope + (value-envelope)*(value gt envelope)
    let tail_excess[k*count+m] = envelope - tail_white[k]
    let tail_bound[k] = tail_bound[k] + (tail_excess[k*count+m]*offsets[m]-tail_bound[k])*(tail_excess[k*count+m]*offsets[m] gt tail_bound[k])
    let m = m - 1
  end
  let k = k + 1
end
let lowest_pair = vecmin(pair_white)
let lowest_tail = vecmin(tail_white)
if lowest_pair lt 0 or lowest_tail lt 0 or coil_loss lt 0
  echo "dco_isf: a white floor is negative (pair $&lowest_pair, tail $&lowest_tail, coil $&coil_loss A^2/Hz)"
  quit 1
end

* Phase noise, Hajimiri's form per source
* The pair's devices sit one on each tank side, so the tank_p figure counts twice. Coil and bank
* losses act across the tank, through the difference of the two sides' sensitivities. The excess
* is taken through each source's sensitivity weighted by its own noise amplitude over the cycle.
let scale = 1/(4*pi^2*q_max^2)
let a_white_pair = 2*mean(gamma_tank^2*pair_white*tank_weight)*24*scale
let a_white_tail = mean(gamma_tail^2*tail_white*tail_weight)*8*scale
let a_white_coil = isf_diff_rms^2*coil_loss*scale
let a_white_banks = isf_diff_rms^2*bank_loss*(bank_loss gt 0)*scale
let low_pair = vector(count)*0
let low_tail = vector(count)*0
let m = 0
while m < count
  let sum_pair = 0
  let k = 0
  while k < 24
    let sum_pair = sum_pair + gamma_tank[k]*sqrt(pair_excess[k*count+m])*tank_weight[k]
    let k = k + 1
  end
  let sum_tail = 0
  let k = 0
  while k < 8
    let sum_tail = sum_tail + gamma_tail[k]*sqrt(tail_excess[k*count+m])*tail_weight[k]
    let k = k + 1
  end
  let low_pair[m] = 2*sum_pair^2*scale
  let low_tail[m] = sum_tail^2*scale
  let m = m + 1
end
let a_flicker_pair = vecmax(low_pair*offsets)
let a_flicker_tail = vecmax(low_tail*offsets)
let a_white = a_white_pair + a_white_tail + a_white_coil + a_white_banks
let a_flicker = a_flicker_pair + a_flicker_tail

* The model's phase PSD against the bench's own at every offset
let psd_bench = (a_white + low_pair + low_tail)/offsets^2
let psd_model = (a_white + a_flicker/offsets)/offsets^2
let psd_margin_min_db = 10*log10(vecmin(psd_model/psd_bench))
if not (a_white gt 0 and a_white lt 1e30 and a_flicker ge 0 and a_flicker lt 1e30)
  echo "dco_isf: the fit gave a_white = $&a_white and a_flicker = $&a_flicker"
  quit 1
end
if not (a_white_pair ge 0 and a_white_tail ge 0 and a_white_coil ge 0 and a_white_banks ge 0 and a_flicker_pair ge 0 and a_flicker_tail ge 0)
  echo "dco_isf: a term of the fit is negative or missing"
  quit 1
end
if not (psd_margin_min_db gt -1e-6)
  echo "dco_isf: the fitted phase PSD falls $&psd_margin_min_db dB below the bench's own"
  quit 1
end
let pn_1m = (a_white/1e12 + a_flicker/1e18)/2
let pn_10m = (a_white/1e14 + a_flicker/1e21)/2
let dco_pn_1mhz_dbc = 10*log10(pn_1m)
let dco_pn_10mhz_dbc = 10*log10(pn_10m)
let pn_corner_hz = a_flicker/a_white

* Free-running DCO jitter over the specification's band of 1 to 100 MHz, before the loop
let dco_jitter_fs = sqrt(a_white*(1/1e6 - 1/1e8) + a_flicker/2*(1/1e12 - 1/1e16))/(2*pi*frequency)*1e15

* Source densities, mean over the cycle's bias points
* Offsets 0, 3 and 6 of the sweep are 1, 10 and 100 MHz. A source's corner is that of its flicker
* bound over its white floor.
let pair_1m = vector(24)*0
let pair_10m = vector(24)*0
let tail_1m = vector(8)*0
let tail_10m = vector(8)*0
let k = 0
while k < 24
  let pair_1m[k] = pair_s[k*count]
  let pair_10m[k] = pair_s[k*count+3]
  let k = k + 1
end
let k = 0
while k < 8
  let tail_1m[k] = tail_s[k*count]
  let tail_10m[k] = tail_s[k*count+3]
  let k = k + 1
end
let pair_1mhz_pa_rthz = sqrt(mean(pair_1m))*1e12
let pair_10mhz_pa_rthz = sqrt(mean(pair_10m))*1e12
let pair_100mhz_pa_rthz = sqrt(mean(pair_white))*1e12
let pair_corner_mhz = mean(pair_bound)/mean(pair_white)/1e6
let tail_1mhz_pa_rthz = sqrt(mean(tail_1m))*1e12
let tail_10mhz_pa_rthz = sqrt(mean(tail_10m))*1e12
let tail_100mhz_pa_rthz = sqrt(mean(tail_white))*1e12
let tail_corner_mhz = mean(tail_bound)/mean(tail_white)/1e6
let coil_loss_pa_rthz = sqrt(coil_loss)*1e12
let bank_loss_pa2_hz = bank_loss*1e24
let offsets_mhz = offsets/1e6
let psd_margin_db = 10*log10(psd_model/psd_bench)

* Figures
let kicks = 40
let null_shift_mrad = null_shift*1e3
let frequency_ghz = frequency/1e9
let amplitude_v = amplitude
let q_max_fc = q_max*1e15
let c_tank_pf = c_tank*1e12
let kick_fc = qkick*1e15
echo "frequency_ghz = $&frequency_ghz"
echo "amplitude_v = $&amplitude_v"
echo "c_tank_pf = $&c_tank_pf"
echo "q_max_fc = $&q_max_fc"
echo "kicks = $&kicks"
echo "null_shift_mrad = $&null_shift_mrad"
echo "kick_fc = $&kick_fc"
echo "kick_linearity = $&kick_linearity"
echo "kick_phase_spread = $&phase_spread"
echo "isf_rms = $&isf_rms"
echo "isf_dc = $&isf_dc"
echo "isf_diff_rms = $&isf_diff_rms"
echo "isf_tail_rms = $&isf_tail_rms"
echo "isf_tail_dc = $&isf_tail_dc"
echo "pair_1mhz_pa_rthz = $&pair_1mhz_pa_rthz"
echo "pair_10mhz_pa_rthz = $&pair_10mhz_pa_rthz"
echo "pair_corner_mhz = $&pair_corner_mhz"
echo "tail_1mhz_pa_rthz = $&tail_1mhz_pa_rthz"
echo "tail_10mhz_pa_rthz = $&tail_10mhz_pa_rthz"
echo "tail_corner_mhz = $&tail_corner_mhz"
echo "pair_100mhz_pa_rthz = $&pair_100mhz_pa_rthz"
echo "tail_100mhz_pa_rthz = $&tail_100mhz_pa_rthz"
echo "coil_loss_pa_rthz = $&coil_loss_pa_rthz"
echo "bank_loss_pa2_hz = $&bank_loss_pa2_hz"
echo "a_white = $&a_white"
echo "a_flicker = $&a_flicker"
echo "a_white_pair = $&a_white_pair"
echo "a_white_tail = $&a_white_tail"
echo "a_white_coil = $&a_white_coil"
echo "a_white_banks = $&a_white_banks"
echo "a_flicker_pair = $&a_flicker_pair"
echo "a_flicker_tail = $&a_flicker_tail"
echo "psd_margin_min_db = $&psd_margin_min_db"
echo "pn_corner_hz = $&pn_corner_hz"
echo "dco_pn_1mhz_dbc = $&dco_pn_1mhz_dbc"
echo "dco_pn_10mhz_dbc = $&dco_pn_10mhz_dbc"
echo "dco_jitter_fs = $&dco_jitter_fs"

* Kick table and phase PSD terms for the log
print kick_phase kick_shift
print offsets_mhz low_pair low_tail psd_margin_db
.endc
.end
