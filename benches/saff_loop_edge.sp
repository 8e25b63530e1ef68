SAFF decision threshold on the divider's own output edge and the reference buffer's ref, as in the loop

.param vdd=1.8
.include ../cells/saff.spice
.include ../cells/divider.spice
.include ../cells/refbuf.spice
.include ../cells/analog_top.spice

* Timing
* The divider counts 26 clk periods from its release. ref_in's 100 ps edge, the loop bench's, starts
* tref after time zero. The first run finds tap 0's rising edge, and a bisection on tref then finds
* the tap's lead on ref, both at vdd/2 on the SAFF's pins, at which the decision turns.
.param tclk=625p trelease=1n tref=30n tedge=100p tstop=32n
.param clk_rise=81.78p clk_fall=72.28p
.csparam vdd_half={vdd/2}
.csparam tedge={tedge}

* Sources
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
* clk has clk_int's 10 to 90 % edges from the cml2cmos bench (tt here), which model-bench passes for
* its corner. The precharge of a_n2 follows clk's falling edge, and the tap's rise follows a_n2.
vclk clk 0 pulse(0 {vdd} 0 {clk_rise/0.8} {clk_fall/0.8} {tclk/2-(clk_rise+clk_fall)/1.6} {tclk})
vrealign realign_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
xrealign realign_src 0 0 vdd vdd realign sky130_fd_sc_hd__buf_2
vref ref_src 0 pulse(0 {vdd} {tref} {tedge} {tedge} 8n 16.6667n)
rref ref_src ref_in 50

* Tap 0 and its loads from the analog top
* The divider's output stage pulls x through three series nfets, so out rises far slower than the
* bench's inverter drives d in the saff deck. The data chain's delay follows that edge.
xdiv vdd 0 clk 0 realign out divider
xdut vdd_dut 0 ref out early saff
xlogic early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2
xhold1 out 0 vdd 0 0 vdd vdd hold1 sky130_fd_sc_hd__dfstp_1
xhold2 out 0 vdd 0 0 vdd vdd hold2 sky130_fd_sc_hd__dfstp_1
xhold3 out 0 vdd 0 0 vdd vdd hold3 sky130_fd_sc_hd__dfstp_1
xstart1 vdd 0 out arm1 start_b1 start_gate
xstart2 vdd 0 out arm2 start_b2 start_gate
xstart3 vdd 0 out arm3 start_b3 start_gate
xtap0_p1 tap0_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap0_n1 tap0_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm1 0 tap0_b 0 0 vdd vdd held1 arm1 sky130_fd_sc_hd__dlxbp_1
xarm2 0 tap0_b 0 0 vdd vdd held2 arm2 sky130_fd_sc_hd__dlxbp_1
xarm3 0 tap0_b 0 0 vdd vdd held3 arm3 sky130_fd_sc_hd__dlxbp_1
cwire_out out 0 20f
cwire_tap0_b tap0_b 0 1f
cwire_start_b1 start_b1 0 2f
cwire_start_b2 start_b2 0 2f
cwire_start_b3 start_b3 0 2f

* Released taps hold arm high, so each start gate switches with the tap and its output swings the
* start gate inputs of a divider, here their two gates alone
xstart_load_p1 vdd start_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xstart_load_n1 0 start_b1 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xstart_load_p2 vdd start_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xstart_load_n2 0 start_b2 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xstart_load_p3 vdd start_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xstart_load_n3 0 start_b3 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ref and its loads
xrefbuf vdd 0 ref_in ref clk_logic refbuf
xtap1 vdd 0 ref 0 early1 saff
xtap2 vdd 0 ref 0 early2 saff
xtap3 vdd 0 ref 0 early3 saff
xhold0 ref 0 vdd 0 0 vdd vdd hold0 sky130_fd_sc_hd__dfstp_1
xclock_root clk_logic 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_4

* Analysis
.options method=trap
.tran 2p {tstop} 0 5p

.control
set noaskquit
set num_threads=1

* Tap edge
* ref is held off past the stop, so the first run sees the tap alone. Vectors live in one run's
* plot, so whatever the next run needs is kept in a variable.
let tfar = 60e-9
alterparam tref = $&tfar
reset
run
meas tran tap_edge when v(out)=vdd_half rise=1
meas tran tap_low when v(out)=0.18 rise=1
meas tran tap_high when v(out)=1.62 rise=1
let tap_rise = (tap_high - tap_low) * vdd_half / 0.9
let stop_after = tap_edge + 1.5e-9
set tap_edge = $&tap_edge
set tap_rise = $&tap_rise
set stop_after = $&stop_after

* Bisection
* offset is the tap's 50 % crossing less ref's, so the SAFF calls the tap early below the
* threshold. The first two runs check the ends, the rest halve the bracket. The reference
* buffer's delay, about 220 ps at tt, is taken from each run for the next.
set early_offset = -120e-12
set late_offset = 20e-12
set ref_delay = 220e-12
set ref_rise = 0
let step = 0
set step = 0
while step < 9
  if step eq 0
    let offset = $late_offset
  else
    if step eq 1
      let offset = $early_offset
    else
      let offset = ($early_offset + $late_offset) / 2
    end
  end
  let tref_new = $tap_edge - offset - $ref_delay - tedge / 2
  set tref_set = $&tref_new
  alterparam tref = $&tref_new
  alterparam tstop = $stop_after
  reset
  run
  meas tran ref_edge when v(ref)=vdd_half rise=1
  meas tran tap_now when v(out)=vdd_half rise=1
  meas tran ref_low when v(ref)=0.18 rise=1
  meas tran ref_high when v(ref)=1.62 rise=1
  let ref_rise = (ref_high - ref_low) * vdd_half / 0.9
  let ref_delay = ref_edge - $tref_set - tedge / 2
  let measured = tap_now - ref_edge
  let tsample = ref_edge + 1e-9
  meas tran q_end find v(early) at=$&tsample
  let called_early = q_end gt vdd_half
  set ref_rise = $&ref_rise
  set ref_delay = $&ref_delay
  let step = $step
  if step eq 0
    if called_early
      echo "saff_loop_edge: the tap is called early at its latest offset"
      quit 1
    end
    set late_offset = $&measured
  end
  if step eq 1
    if called_early eq 0
      echo "saff_loop_edge: the tap is called late at its earliest offset"
      quit 1
    end
    set early_offset = $&measured
  end
  if step gt 1
    if called_early
      set early_offset = $&measured
    else
      set late_offset = $&measured
    end
  end
  let step = step + 1
  set step = $&step
end

let threshold = ($early_offset + $late_offset) / 2
let bracket = $late_offset - $early_offset
let tap_rise = $tap_rise
let ref_rise = $ref_rise
let early_side = $early_offset
let late_side = $late_offset
echo "tap_rise = $&tap_rise"
echo "ref_rise = $&ref_rise"
echo "threshold_early_side = $&early_side"
echo "threshold_late_side = $&late_side"
echo "threshold_bracket = $&bracket"
echo "threshold = $&threshold"
.endc

.end
