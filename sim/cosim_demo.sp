Logic through d_cosim, open loop with late taps then balanced taps

* Run in the build folder, beside sscg_cosim.so and preload.mem
.param vdd=1.8

* Sources
vclk clk_src 0 pulse(0 {vdd} 8.333n 100p 100p 8.233n 16.667n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
* early: all taps late until 600 ns, then taps 0 and 1 early
ve0 early0 0 pwl(0 0 600n 0 600.1n {vdd})
ve1 early1 0 pwl(0 0 600n 0 600.1n {vdd})
ve2 early2 0 0
ve3 early3 0 0
* tap 0 at the reference rate, rising with the reference, so the slip check sees one edge a cycle
vtap0 tap0 0 pulse(0 {vdd} 16.667n 100p 100p 8.233n 16.667n)

* Logic
aadc [clk rst_n early0 early1 early2 early3 tap0] [d_clk d_rst d_e0 d_e1 d_e2 d_e3 d_tap0] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

alogic [d_clk d_rst d_e0 d_e1 d_e2 d_e3 d_tap0]
+ [d_mc0 d_mc1 d_mc2 d_mc3 d_ra0 d_ra1 d_ra2 d_ra3
+  d_c0 d_c1 d_c2 d_c3 d_c4 d_c5
+  d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9
+  d_lock d_acq d_s0 d_s1 d_s2 d_s3] sscg
.model sscg d_cosim simulation="./sscg_cosim.so" delay=10p

adac [d_mc0 d_mc1 d_mc2 d_mc3 d_ra0 d_ra1 d_ra2 d_ra3
+ d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_lock]
+ [mc0 mc1 mc2 mc3 ra0 ra1 ra2 ra3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 lock] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)

* Analysis
.tran 50p 1.2u

* Measures
.control
run
let code = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6) + 128*v(f7) + 256*v(f8) + 512*v(f9)) / 1.8
meas tran realign0_fall when v(ra0)=0.9 fall=1
meas tran realign3_fall when v(ra3)=0.9 fall=1
meas tran fine_first_rise when code=512.5 rise=1
meas tran fine_at_600n find code at=599n
meas tran fine_at_end find code at=1.19u
let release_spacing_cycles = (realign3_fall - realign0_fall) / 16.667n
let fine_rise_after_release_cycles = (fine_first_rise - realign3_fall) / 16.667n
echo "realign0_fall = $&realign0_fall"
echo "release_spacing_cycles = $&release_spacing_cycles"
echo "fine_rise_after_release_cycles = $&fine_rise_after_release_cycles"
echo "fine_at_600n = $&fine_at_600n"
echo "fine_at_end = $&fine_at_end"
.endc
.end
