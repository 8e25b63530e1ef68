Reference buffer edge jitter from .noise at its switching points

.param vdd=1.8
.include ../cells/saff.spice
.include ../cells/refbuf.spice

.param tper=16.6667n tedge=1n tstart=2n

* Sources
* The reference source is taken as noiseless, so its 50 ohm is too.
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vdd_saff vdd_saff 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper}) ac 1
rref ref_src ref_in r=50 noisy=0

* Device under test with its real loads
xdut vdd_dut 0 ref_in ref clk_logic refbuf
xtap0 vdd_saff 0 ref 0 early0 saff
xtap1 vdd_saff 0 ref 0 early1 saff
xtap2 vdd_saff 0 ref 0 early2 saff
xtap3 vdd_saff 0 ref 0 early3 saff
xrealign ref 0 0 0 vdd vdd realign_q sky130_fd_sc_hd__dfxtp_1
xclock_root clk_logic 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_4

* Output holds for .noise
* Open and noiseless in the transient. Dropped to 1 mohm, a hold keeps its output at mid-swing and
* turns the driver's noise current into a voltage.
vhold_ref hold_ref 0 {vdd/2}
rhold_ref ref hold_ref r=1e12 noisy=0
vhold_logic hold_logic 0 {vdd/2}
rhold_logic clk_logic hold_logic r=1e12 noisy=0

* Analysis
* KLU breaks .noise.
.options method=trap sparse
.csparam supply={vdd} vdd_half={vdd/2} tper={tper} tstart={tstart}

.control
set num_threads=1
set noaskquit

* Results kept in the constants plot, so that later analyses can read them
setplot const
let input_trip = 0
let input_stage_v = 0
let input_stage_ns_v = 0
let ref_current = 0
let ref_noise = 0
let logic_current = 0
let logic_noise = 0
let sigma_input = 0
let level = 0

* Input stage
* The Schmitt stage's trip is found by bisection of operating points, each started from the state
* of the rising edge's branch (the .nodeset below). A DC sweep through the hysteresis depends on its
* own history and, in the HSPICE-compatible mode, lands on a spurious middle branch. The noise is
* taken 20 mV below the trip and referred to ref_in from ns, the node between the input nfets where
* the decision forms, whose gain stays moderate on either branch.
let lower = 0
let upper = supply
let step = 0
while step < 16
  let middle = (lower + upper)/2
  alter vref dc = $&middle
  op
  let const.level[0] = v(xdut.sch)
  setplot const
  if level gt vdd_half
    let lower = middle
  else
    let upper = middle
  end
  let step = step + 1
end
let const.input_trip[0] = upper
let input_bias = upper - 20m
alter vref dc = $&input_bias
op
let const.input_stage_v[0] = v(xdut.sch)
let const.input_stage_ns_v[0] = v(xdut.ns)
setplot const
if input_stage_v lt vdd_half
  echo "noise_refbuf: the input stage is not on the rising edge's branch at its trip"
  quit 1
end
noise v(xdut.ns) vref dec 20 1e6 1e10
setplot previous
set spectrum_plot = $curplot

* Output drivers held at mid-swing
* The input goes where the transient has it at each output's crossing, set further below.
setplot const

* Edges at the pins, first rising edge of ref_in
alter vref dc = 0
let from = 0
let to = tstart + 3n
tran 5p $&to 0 5p
let low = 0.1*supply
let high = 0.9*supply
meas tran input_low when v(ref_in)=$&low rise=1 from=$&from to=$&to
meas tran input_high when v(ref_in)=$&high rise=1 from=$&from to=$&to
meas tran ref_low when v(ref)=$&low rise=1 from=$&from to=$&to
meas tran ref_high when v(ref)=$&high rise=1 from=$&from to=$&to
meas tran ref_cross when v(ref)=vdd_half rise=1 from=$&from to=$&to
meas tran logic_high when v(clk_logic)=$&high fall=1 from=$&from to=$&to
meas tran logic_low when v(clk_logic)=$&low fall=1 from=$&from to=$&to
meas tran logic_cross when v(clk_logic)=vdd_half fall=1 from=$&from to=$&to
meas tran input_at_ref find v(ref_in) at=$&ref_cross
meas tran input_at_logic find v(ref_in) at=$&logic_cross
set edge_plot = $curplot
setplot const
let input_rise = {$edge_plot}.input_high - {$edge_plot}.input_low
let ref_rise = {$edge_plot}.ref_high - {$edge_plot}.ref_low
let logic_fall = {$edge_plot}.logic_low - {$edge_plot}.logic_high
let input_at_ref = {$edge_plot}.input_at_ref
let input_at_logic = {$edge_plot}.input_at_logic

* Input-referred noise of the input stage, integrated from 1 MHz to the edge's own bandwidth, half
* over its 10-90 % time at the pin, and divided by the pin's slope
let bandwidth = 0.5/input_rise
setplot $spectrum_plot
let width = frequency*(10^(1/40) - 10^(-1/40))
let inside = frequency le bandwidth
let const.sigma_input[0] = sqrt(mean(inoise_spectrum^2*width*inside)*length(frequency))
setplot const
let slew_input = 0.8*supply/input_rise
let jitter_input = sigma_input/slew_input

* Output drivers
* Held at mid-swing with the input where the transient has it at that output's crossing, the driver's
* noise current (white, at 100 MHz) is integrated over the time the output takes from its start to
* mid-swing, taken as 0.625 of its 10-90 % time, and divided by the charging current.
alter rhold_ref r=1e-3
alter vref dc = $&input_at_ref
op
let const.ref_current[0] = abs(v(ref)-v(hold_ref))/1e-3
noise v(ref,hold_ref) vref lin 2 100e6 200e6
setplot previous
let const.ref_noise[0] = onoise_spectrum[0]^2*1e6
setplot const
let jitter_ref_driver = sqrt(ref_noise*0.625*ref_rise/2)/ref_current
alter rhold_ref r=1e12
alter rhold_logic r=1e-3
alter vref dc = $&input_at_logic
op
let const.logic_current[0] = abs(v(clk_logic)-v(hold_logic))/1e-3
noise v(clk_logic,hold_logic) vref lin 2 100e6 200e6
setplot previous
let const.logic_noise[0] = onoise_spectrum[0]^2*1e6
setplot const
let jitter_logic_driver = sqrt(logic_noise*0.625*logic_fall/2)/logic_current

* Figures
let refbuf_jitter_fs = sqrt(jitter_input^2 + jitter_ref_driver^2)*1e15
let refbuf_logic_jitter_fs = sqrt(jitter_input^2 + jitter_logic_driver^2)*1e15
let input_stage_fs = jitter_input*1e15
let ref_driver_fs = jitter_ref_driver*1e15
let logic_driver_fs = jitter_logic_driver*1e15
let input_noise_uv = sigma_input*1e6
let input_bandwidth_ghz = bandwidth/1e9
let input_trip_v = input_trip
let ref_current_ma = ref_current*1e3
let logic_current_ma = logic_current*1e3
echo "input_trip_v = $&input_trip_v"
echo "input_stage_v = $&input_stage_v"
echo "input_stage_ns_v = $&input_stage_ns_v"
echo "input_bandwidth_ghz = $&input_bandwidth_ghz"
echo "input_noise_uv = $&input_noise_uv"
echo "input_stage_fs = $&input_stage_fs"
echo "ref_current_ma = $&ref_current_ma"
echo "ref_driver_fs = $&ref_driver_fs"
echo "logic_current_ma = $&logic_current_ma"
echo "logic_driver_fs = $&logic_driver_fs"
echo "refbuf_jitter_fs = $&refbuf_jitter_fs"
echo "refbuf_logic_jitter_fs = $&refbuf_logic_jitter_fs"
.endc

.nodeset v(xdut.sch)=1.7 v(xdut.ps)=1.7 v(xdut.ns)=0.45
.end
