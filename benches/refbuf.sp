Reference buffer with the four SAFF clocks, the realign flop and the logic clock root

.param vdd=1.8
.include ../cells/saff.spice
.include ../cells/refbuf.spice

.param tper=16.6667n tedge=1n tstart=2n

* Sources
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vdd_saff vdd_saff 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
rref ref_src ref_in 50

* Device under test with its real loads
xdut vdd_dut 0 ref_in ref clk_logic refbuf
xtap0 vdd_saff 0 ref 0 early0 saff
xtap1 vdd_saff 0 ref 0 early1 saff
xtap2 vdd_saff 0 ref 0 early2 saff
xtap3 vdd_saff 0 ref 0 early3 saff
xrealign ref 0 0 0 vdd vdd realign_q sky130_fd_sc_hd__dfxtp_1
xclock_root clk_logic 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_4
xlogic0 early0 0 0 vdd vdd early_logic0 sky130_fd_sc_hd__buf_2
xlogic1 early1 0 0 vdd vdd early_logic1 sky130_fd_sc_hd__buf_2
xlogic2 early2 0 0 vdd vdd early_logic2 sky130_fd_sc_hd__buf_2
xlogic3 early3 0 0 vdd vdd early_logic3 sky130_fd_sc_hd__buf_2

* Analysis
.options method=trap
.tran 5p {tstart+4*tper} 0 10p

* Measures
* The second and third cycles are measured, with the pad edge's 50 % point as reference.
.meas tran delay_ref_rise trig v(ref_in) val={vdd/2} rise=2 targ v(ref) val={vdd/2} rise=2
.meas tran delay_ref_fall trig v(ref_in) val={vdd/2} fall=2 targ v(ref) val={vdd/2} fall=2
.meas tran rise_ref trig v(ref) val={0.1*vdd} rise=2 targ v(ref) val={0.9*vdd} rise=2
.meas tran fall_ref trig v(ref) val={0.9*vdd} fall=2 targ v(ref) val={0.1*vdd} fall=2
.meas tran delay_clk_logic_fall trig v(ref_in) val={vdd/2} rise=2 targ v(clk_logic) val={vdd/2} fall=2
.meas tran delay_clk_logic_rise trig v(ref_in) val={vdd/2} fall=2 targ v(clk_logic) val={vdd/2} rise=2
.meas tran rise_clk_logic trig v(clk_logic) val={0.1*vdd} rise=2 targ v(clk_logic) val={0.9*vdd} rise=2
.meas tran high_clk_logic trig v(clk_logic) val={vdd/2} rise=2 targ v(clk_logic) val={vdd/2} fall=3
.meas tran period_clk_logic trig v(clk_logic) val={vdd/2} rise=2 targ v(clk_logic) val={vdd/2} rise=3
.meas tran duty_clk_logic param='high_clk_logic/period_clk_logic'
.meas tran high_ref trig v(ref) val={vdd/2} rise=2 targ v(ref) val={vdd/2} fall=2
.meas tran duty_ref param='high_ref/period_clk_logic'
.meas tran idd avg i(vdd_dut) from={tstart+tper} to={tstart+3*tper}
.meas tran idd_saff avg i(vdd_saff) from={tstart+tper} to={tstart+3*tper}
.meas tran power_refbuf param='-idd*vdd'
.meas tran power_saff_clock param='-idd_saff*vdd'

.end
