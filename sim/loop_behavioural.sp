Behavioural closed loop around the logic, tracking gear, reference phase step

* Run in the build folder beside sscg_cosim.so, loop_dividers.so, preload.mem and loop_case.inc.
* Behavioural on purpose: DCO, dividers and detectors are XSPICE or Verilog models.
.param vdd=1.8
.param fref=60e6 fdco=1.6e9
* Case, written by run_loop.sh: DCO offset at the preloaded code 512 (ppm), reference
* phase step at cycle 24 (ps, positive delays the reference), DCO start phase (degrees),
* fine gain (Hz/LSB), divider and SAFF delays (s), and the reference source vref, rising at
* (n + 1/2)/fref and later by the step from edge 24 on
.param offset=0 step=250 start=0 kfine=94e3 divider_delay=10p saff_delay=20p
.include loop_case.inc
.param fine0={512 - offset*1e-6*fdco/kfine}
.param tstep={24/fref}
.param ftarget={fref*(26 + 11184811/16777216)}

* Reference
rref_source ref_source ref_in 50
aref [ref_in] [d_ref] adc
aclk d_ref d_clk inv
.model inv d_inverter(rise_delay=100p fall_delay=100p)
vrst rst_n 0 pwl(0 0 70n 0 70.1n {vdd})
arst [rst_n] [d_rst] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* Logic, with divider 0's output for its slip check
alogic [d_clk d_rst d_e0 d_e1 d_e2 d_e3 d_div0]
+ [d_mc0 d_mc1 d_mc2 d_mc3 d_ra0 d_ra1 d_ra2 d_ra3
+  d_c0 d_c1 d_c2 d_c3 d_c4 d_c5
+  d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9
+  d_lock d_acq d_s0 d_s1 d_s2 d_s3] sscg
.model sscg d_cosim simulation="./sscg_cosim.so" delay=10p

adac [d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_lock d_ra3 d_s0 d_s1 d_s2 d_s3
+ d_ref d_dco d_div0 d_div1 d_div2 d_div3 d_mc0 d_mc1 d_mc2 d_mc3]
+ [f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 lock ra3 s0 s1 s2 s3 ref dco div0 div1 div2 div3 mc0 mc1 mc2 mc3] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=10p t_fall=10p)

* DCO, frequency linear in the fine code
bcode code 0 v=(v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6)
+ + 128*v(f7) + 256*v(f8) + 512*v(f9)) / {vdd}
adco code d_dco dco
.model dco d_osc(cntl_array=[0 1023] freq_array=[{fdco - fine0*kfine} {fdco + (1023 - fine0)*kfine}]
+ duty_cycle=0.5 init_phase={start} rise_delay=1p fall_delay=1p)

* Dividers and detectors
adiv [d_dco d_ref d_mc0 d_mc1 d_mc2 d_mc3 d_ra0 d_ra1 d_ra2 d_ra3] [d_div0 d_div1 d_div2 d_div3] dividers
.model dividers d_cosim simulation="./loop_dividers.so" delay={divider_delay}
+ irreversible=2
asaff0 d_div0 d_ref null null d_e0 null saff
asaff1 d_div1 d_ref null null d_e1 null saff
asaff2 d_div2 d_ref null null d_e2 null saff
asaff3 d_div3 d_ref null null d_e3 null saff
.model saff d_dff(clk_delay={saff_delay} set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)

* Phase of the DCO and of the reference against their ideal clocks, in ps
bdco 0 dco_phase i=(({fdco} + (v(code) - {fine0})*{kfine}) - {ftarget}) / {ftarget}
cdco dco_phase 0 1p
rdco dco_phase 0 1e15
vref_phase ref_phase 0 pwl(0 0 {tstep} 0 {tstep+1p} {-step})
berr error 0 v=v(dco_phase) - v(ref_phase)

* Analysis
.tran 10p 2.84u uic

* Measures
.control
run
let tref = 1/60e6
let tstop = 2.835u
let step_cycle = 24

* DCO phase error once a reference cycle, from the step on. The taps carry the
* modulator's phase pattern as well, so settling is judged on the DCO's own phase.
let cycles = floor(tstop / tref) - step_cycle
let samples = vector(cycles)
let n = 0
while n < cycles
  let t_sample = (step_cycle + n) * tref + 1n
  meas tran sample find v(error) at=$&t_sample
  let samples[n] = sample
  let n = n + 1
end
let last = cycles - 1
let final_error = mean(samples[cycles - 32, last])

* Settled once the error stays within 20 ps of its final mean
let settle_cycles = 0
let n = 0
while n < cycles
  if abs(samples[n] - final_error) > 20
    let settle_cycles = n + 1
  end
  let n = n + 1
end
let peak_excursion_ps = vecmax(abs(samples - final_error))

echo "dco_settle_cycles = $&settle_cycles"
echo "peak_excursion_ps = $&peak_excursion_ps"

* Waveforms for loopmeas
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.dat v(ref) v(div0) v(div1) v(div2) v(div3) v(dco) v(lock)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(mc0) v(mc1) v(mc2) v(mc3)
echo "loop_done = 1"
.endc
.end
