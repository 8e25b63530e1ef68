SAFF decision threshold noise from .noise at its switching point

.param vdd=1.8
.include ../cells/saff.spice

.param tper=16.6667n tclk=2n tedge=100p

* Sources
* The data edge reaches the pin through the divider's output inverter, as in the decision bench. The
* source resistors stand for other blocks, so they are noiseless here.
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tclk-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_src clk_drive r=50 noisy=0
xclkbuf clk_drive 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vd d_src 0 pulse({vdd} 0 {tclk+tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rd d_src d_drive r=50 noisy=0
xdinv d_drive 0 0 vdd vdd d sky130_fd_sc_hd__inv_2
cwire_d d 0 8f   $ divider output wire, 60 um of met1

* Device under test with its real loads
xdut vdd_dut 0 clk d q saff
xlogic q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2
xtap1 vdd 0 clk 0 q1 saff
xtap2 vdd 0 clk 0 q2 saff
xtap3 vdd 0 clk 0 q3 saff
xrealign clk 0 0 0 vdd vdd realign_q sky130_fd_sc_hd__dfxtp_1
cwire_ref clk 0 24f   $ the ref star from the reference buffer

* Copy for .noise, data pin driven from a swept source
* The decision compares d_true with d_bar, so its threshold is the data level where they cross.
vstatic static_d 0 0 ac 1
xstatic vdd_dut 0 0 static_d static_q saff
cwire_static_d static_d 0 8f   $ as cwire_d

* Analysis
* KLU breaks .noise.
.options method=trap sparse
.csparam supply={vdd} vdd_half={vdd/2} tper={tper} tclk={tclk}

.control
set num_threads=1
set noaskquit

* Results kept in the constants plot, so that later analyses can read them
setplot const
let data_trip = 0
let sigma = 0

* Threshold
* A coarse sweep finds where d_true and d_bar cross, and a fine one places it to 20 uV. The DC runs
* come first, so that no transient state steers them.
dc vstatic 0 $&supply 5m
let split = v(xstatic.d_true) - v(xstatic.d_bar)
meas dc coarse_trip when split=0 cross=1
let from = coarse_trip - 5m
let to = coarse_trip + 5m
dc vstatic $&from $&to 20u
let split = v(xstatic.d_true) - v(xstatic.d_bar)
meas dc trip when split=0 cross=1
let const.data_trip[0] = trip
setplot const
alter vstatic dc = $&data_trip
noise v(xstatic.d_true,xstatic.d_bar) vstatic dec 20 1e6 1e10
setplot previous
set spectrum_plot = $curplot
setplot const

* First data edge at the pin
let from = tclk
let to = tclk + tper/4 + 1n
tran 5p $&to 0 5p
let low = 0.1*supply
let high = 0.9*supply
let below = data_trip - 0.05
let above = data_trip + 0.05
meas tran data_low when v(d)=$&low rise=1 from=$&from to=$&to
meas tran data_high when v(d)=$&high rise=1 from=$&from to=$&to
meas tran cross_below when v(d)=$&below rise=1 from=$&from to=$&to
meas tran cross_above when v(d)=$&above rise=1 from=$&from to=$&to
set edge_plot = $curplot
setplot const
let data_rise = {$edge_plot}.data_high - {$edge_plot}.data_low
let slew = 0.1/({$edge_plot}.cross_above - {$edge_plot}.cross_below)

* Input-referred noise of the data path at the threshold, integrated from 1 MHz to the edge's own
* bandwidth, half over its 10-90 % time at the pin, and divided by the pin's slope there
let bandwidth = 0.5/data_rise
setplot $spectrum_plot
let width = frequency*(10^(1/40) - 10^(-1/40))
let inside = frequency le bandwidth
let const.sigma[0] = sqrt(mean(inoise_spectrum^2*width*inside)*length(frequency))
setplot const
let saff_jitter_fs = sigma/slew*1e15
let threshold_noise_uv = sigma*1e6
let data_trip_v = data_trip
let data_slew_v_ns = slew*1e-9
let data_bandwidth_ghz = bandwidth/1e9
echo "data_trip_v = $&data_trip_v"
echo "data_slew_v_ns = $&data_slew_v_ns"
echo "data_bandwidth_ghz = $&data_bandwidth_ghz"
echo "threshold_noise_uv = $&threshold_noise_uv"
echo "saff_jitter_fs = $&saff_jitter_fs"
.endc

.end
