* Centre-tapped tank coil, pi model
* Stand-in for a drawn spiral, so ideal L, R and C are used. Two 1.25 nH halves with k = 0.6 give
* 4.0 nH differential. The series resistance sets Q = 10 at 1.6 GHz and 27 C at the differential port,
* shunt capacitance included (1.985 ohm a half).
*
* The resistance follows top metal. We take tc1 = 3.5e-3/K, tc2 = -7.5e-7/K^2 about 30 C and the
* sheet resistance corner (sw_sky130_fd_pr__res_generic_m5_rs, 27.5 mohm/sq typical) from the PDK's
* sky130_fd_pr__res_generic_m5 model in the combined ngspice library (continuous models_resistors and
* parameters_res_*). The value below is the 30 C resistance, 1.985 / 0.98949.
.subckt coil p n ct

.param rhalf = {2.0061 * sw_sky130_fd_pr__res_generic_m5_rs / 0.0275}

* Windings
rp p wp coil_met5 r={rhalf}
lp wp ct 1.25n
ln ct wn 1.25n
rn wn n coil_met5 r={rhalf}
kpn lp ln 0.6

* Spiral to substrate
* About 1.1 mm of 10 um met5 in two turns: 73 fF of area and 177 fF of fringe, split as a pi
cp p 0 62f
cct ct 0 125f
cn n 0 62f

.model coil_met5 r tc1=3.5e-3 tc2=-7.5e-7 tnom=30
.ends coil
