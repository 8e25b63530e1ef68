# Noise sources and impulse sensitivity

The loop model adds device noise to the DCO phase and to the edges of the reference buffer, the SAFFs and the dividers, as seeded random processes. Their sizes come from four benches run at the same corner as the model. ngspice has no periodic noise analysis and its devices make no noise in a transient, so every figure on this page is an estimate built from simulated sensitivities and `.noise` at bias points taken from the oscillating or switching circuit. None of them is a measured random jitter.

| Bench | Deck | What it gives the model |
|---|---|---|
| dco_isf | benches/dco_isf.sp | impulse sensitivity of the tank and the centre tap, noise sources into the tank, phase noise as a_white and a_flicker |
| noise_refbuf | benches/noise_refbuf.sp | rms jitter of one ref and one clk_logic edge |
| noise_saff | benches/noise_saff.sp | rms noise of the decision threshold, in time at the d pin |
| noise_divider | benches/noise_divider.sp | rms jitter of one out edge |

## DCO impulse sensitivity

The DCO runs on its real bias block, coil and CML-to-CMOS buffer with the PHY load, at coarse 32 and fine 512, with every code bit from a kit buf_2. A first transient of 20 ns, with the tank started near its final amplitude, gives the free-running period and a reference rising zero crossing of tank_p - tank_n. The second transient repeats the first and then applies 40 charge kicks, one every 16 periods:

| Kicks | Node | Charge | Cycle points |
|---|---|---|---|
| 0 to 23 | tank_p | q, 8 % of q_max from the first run | (k + 0.5)/24 of a period after a rising crossing |
| 24 to 27 | tank_p | 2q | repeats of kicks 0, 11, 12 and 23 |
| 28 to 35 | ct | 2q | (k + 0.5)/8 |
| 36 to 39 | tank_p | q/10⁶ (null kicks) | (k + 0.5)/4 |

Each kick is a 10 ps current triangle. The zero crossings from 6.5 periods before the kick and from 8.5 to 15 periods after it (when the amplitude has settled) each give a straight line, and both lines are carried to the kick's centre. Their difference is the phase shift, positive for an advance, and the kick's place in the cycle is measured on the line before it. The time step is capped at 9 ps, about 70 steps a period. The breakpoints of each kick force short time steps, which move the numerical phase by about a milliradian on their own. The null kicks measure that shift (null_shift_mrad), and it is taken off every kick. A milliradian is a few percent of a kick's shift, which is why the kicks are as large as 8 % of q_max. The doubled kicks show that this is still linear.

The sensitivity is normalised as Γ(x) = Δφ q_max / q, with q_max = C_tank V_amplitude. C_tank = 1/(ω² L) is the differential tank capacitance for the coil's 4.0 nH, and V_amplitude is the peak of tank_p - tank_n. A charge q into one tank node moves the differential voltage by q/(2 C_tank), so for a sinusoidal tank this Γ is 0.5 cos x and its rms 0.354. We keep that single-node form because every noise source below enters at one node. The usual statement for a differential tank works on the half circuit, with 2 C_tank from each node to the virtual ground and half the differential swing, and its q_max, 2 C_tank × V_amplitude/2, is the same number, so the factor 2 in Hajimiri's form below applies unchanged. isf_diff is Γ(x) - Γ(x + π), the sensitivity to a current across the tank, taken from tank kicks half a period apart. isf_tail is the same from the centre-tap kicks. kick_linearity is the sum of the four doubled kicks' shifts over that of the four single ones at the same cycle points, which must be 2.

The kicks drift a little from their nominal points over the run, so every cycle average weights each kick by half the span to its neighbours on the measured phases. An even mean biased Gamma_dc by -0.03 on an ideal tank (failure note on the impulse sensitivity mean).

The kick analysis is checked by `tests/noise/run.sh` (make target test-noise in mk/noise.mk), which cuts the kicks and the control block from the bench and runs them on an ideal tank of the coil's 4.0 nH, where Γ = 0.5 cos x: isf_rms must be 0.336 to 0.372, isf_dc within ±0.02, isf_diff_rms 0.672 to 0.742, isf_tail_rms under 0.01 with ct held, kick_linearity 1.95 to 2.05, the first kick's Γ 0.45 to 0.52 and the null kicks' shift within ±2 mrad. A tank that does not oscillate must stop the bench with an error. The present version passes all nine cases. With a 10 ps step cap or with 6 % kicks and shorter lines, the held centre tap read 0.014 to 0.018 and the linearity 1.93, which is why the bench keeps 9 ps, 8 % and 16 periods a kick.

## DCO noise sources

For `.noise` the three tank nodes are held by noiseless 1 mΩ resistors to voltage sources, which are open (1e12 Ω) during the transients. The held nodes take every device's noise current, and the voltage across a resistor is that current. The bias points are the tank voltages one period before each kick, so they follow the real cycle, including the centre tap's swing. The sources are split by where and at what frequency they enter:

| Source | Node | How it is taken |
|---|---|---|
| pair | tank_p | at 1 and 10 MHz at each of the 24 tank points, less a held copy of the coil |
| tail | ct | at 1 and 10 MHz at each of the 8 centre-tap points, less the held coil copy. This includes the reference diode and the bias block, which reach the tail through the mirror |
| coil loss | across the tank | a copy of the coil with its ends held and ct open, 1 MHz from the carrier |
| banks and buffer input | across the tank | what the held tank takes 1 MHz from the carrier beyond the pair's white noise and the held coil, at the cycle's mean bias |

White and flicker parts of each point come from S(f) = S_white (1 + f_c/f) through its 1 and 10 MHz values. The tables give the mean over the cycle points.

## DCO phase noise

Each source goes through Hajimiri's form, L(Δf) = Γ_rms² (i_n²/Δf) / (2 q_max² Δω²), with i_n²/Δf the one-sided density of a current into a node and Γ the sensitivity of that node. Cyclostationary sources are weighted point by point, as the mean of Γ(x)² S(x) for white noise and as the square of the mean of Γ(x) √S(x) for flicker, which then goes through the upconversion of the Γ_dc term. The pair has one device at each tank node, so its tank_p share counts twice. Coil and bank losses act across the tank and use isf_diff. The model takes the one-sided phase PSD

S_φ(f) = a_white/f² + a_flicker/f³, with L(f) = S_φ(f)/2,

where a_white (rad² Hz) and a_flicker (rad² Hz²) are the sums over the sources, a_white = Σ mean(Γ² S_white)/(4π² q_max²) and a_flicker = Σ mean(Γ √K)²/(4π² q_max²) with K = S_white f_c. dco_jitter_fs integrates S_φ from 1 to 100 MHz, before any loop.

The main assumptions: the held-node noise at each bias point is the noise of the moving circuit at that point (the devices' capacitive currents are left out), the white density at the carrier equals the one at 10 MHz for the transistors, the coil's current into ct and the tank's current into tank_p are not correlated, and the bank loss is taken as a differential source.

## Edge jitter

Each edge block is taken at the point where it switches, and its noise there is turned into time by the slope of the edge. Noise below 1 MHz is left out, because it is a slow wander that the loop model does not take per edge.

| Block | Stage | Operating point | Noise | Slope |
|---|---|---|---|---|
| refbuf | Schmitt input | ref_in 20 mV below the rising trip, found by bisection of operating points started from the rising edge's branch | input-referred from ns, the node between the input nfets, integrated to 0.5/t(10-90) of the ref_in edge at the pin | ref_in at the pin, 0.8 vdd/t(10-90) |
| refbuf | ref and clk_logic drivers | output held at mid-swing, ref_in where the transient has it at that output's crossing | held current at 100 MHz over 0.625 t(10-90) of that output, σ_q² = S τ/2 | driver's current into the held output |
| SAFF | data chain to d_true and d_bar | d where d_true = d_bar, by a 1 mV and a 10 µV sweep | input-referred v(d_true, d_bar), integrated to 0.5/t(10-90) of d | d at the pin, around the threshold |
| divider | out driver | out held at mid-swing, clk low | as the refbuf drivers | as the refbuf drivers |

A DC sweep cannot place the Schmitt stage. Through the hysteresis its result depends on its own history, and in the HSPICE-compatible mode that signoff selects it lands on a spurious middle branch (failure note on the reference buffer's trip search). The noise is therefore read at ns, whose gain from ref_in stays moderate on either branch, rather than at sch, whose gain runs to infinity at the fold. refbuf_jitter_fs is the root sum of squares of the input stage and the ref driver, and refbuf_logic_jitter_fs that of the input stage and the clk_logic driver. The reference source and its 50 Ω are taken as noiseless. The middle inverters of each chain have edges many times faster than the input and are not counted.

The SAFF's figure is the threshold's noise as seen at the d pin. The StrongARM pair itself is not counted, because its latch has no DC operating point during the decision.

The divider's clocked stages have no DC operating point at an edge (node a is dynamic), so only the output driver is counted. At DC the output latch settles in the state of a falling out, with x high, so the figure is that of the pull-down driver over the falling edge. The rising edge, on which the SAFF decides, has a pull-up of the same width but needs a held high on a, which no DC operating point gives. Until it is measured, the model takes the falling edge's figure for both. Note that the falling edge is slow at ss (x is restored through a weak keeper), which makes that figure pessimistic there.

## Results

All figures are from the schematic netlists, run through `signoff sim` at each locked corner (tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C). The DCO figures are at coarse 32 and fine 512 on the real bias. Densities are one-sided, and the noise sources' figures are means over the cycle's bias points.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DCO frequency (GHz) | 1.584 | 1.497 | 1.654 | schematic, dco_isf bench |
| differential amplitude (V peak) | 0.961 | 0.517 | 1.405 | schematic, dco_isf bench |
| q_max (fC) | 2425 | 1460 | 3252 | schematic, dco_isf bench |
| kick charge q (fC) | 194 | 117 | 260 | schematic, dco_isf bench |
| kick_linearity (2q against q) | 1.991 | 2.024 | 2.171 | schematic, dco_isf bench |
| isf_rms, tank_p | 0.391 | 0.390 | 0.479 | schematic, dco_isf bench |
| isf_dc, tank_p | -0.004 | 0.051 | -0.169 | schematic, dco_isf bench |
| isf_diff_rms, across the tank | 0.701 | 0.700 | 0.840 | schematic, dco_isf bench |
| isf_tail_rms, ct | 0.164 | 0.126 | 0.388 | schematic, dco_isf bench |
| isf_tail_dc, ct | -0.036 | 0.027 | -0.458 | schematic, dco_isf bench |
| pair into tank_p at 1 MHz (pA/√Hz) | 110 | 141 | 95 | schematic, dco_isf bench |
| pair into tank_p at 10 MHz (pA/√Hz) | 45 | 57 | 42 | schematic, dco_isf bench |
| pair flicker corner (MHz) | 12.1 | 12.8 | 8.3 | schematic, dco_isf bench |
| tail into ct at 1 MHz (pA/√Hz) | 2537 | 2381 | 2685 | schematic, dco_isf bench |
| tail into ct at 10 MHz (pA/√Hz) | 1579 | 1587 | 1569 | schematic, dco_isf bench |
| tail flicker corner (MHz) | 2.13 | 1.61 | 2.73 | schematic, dco_isf bench |
| coil loss across the tank (pA/√Hz) | 6.4 | 9.7 | 4.2 | schematic, dco_isf bench |
| banks and buffer input (pA²/Hz) | 19.1 | -123.1 | 19.5 | schematic, dco_isf bench |
| a_white (rad² Hz) | 238.3 | 409.6 | 687.1 | schematic, dco_isf bench |
| of which tail | 237.6 | 406.5 | 686.9 | schematic, dco_isf bench |
| of which pair | 0.50 | 2.55 | 0.12 | schematic, dco_isf bench |
| of which coil | 0.09 | 0.54 | 0.03 | schematic, dco_isf bench |
| of which banks | 0.04 | 0 (negative difference) | 0.03 | schematic, dco_isf bench |
| a_flicker (rad² Hz²) | 2.55e+07 | 2.93e+07 | 2.62e+09 | schematic, dco_isf bench |
| of which tail | 2.55e+07 | 2.91e+07 | 2.62e+09 | schematic, dco_isf bench |
| of which pair | 2.55e+04 | 2.17e+05 | 1.23e+04 | schematic, dco_isf bench |
| phase noise at 1 MHz (dBc/Hz) | -98.8 | -96.6 | -87.8 | schematic, dco_isf bench |
| phase noise at 10 MHz (dBc/Hz) | -119.2 | -116.9 | -113.2 | schematic, dco_isf bench |
| free-running jitter, 1 to 100 MHz (fs) | 1584 | 2179 | 4293 | schematic, dco_isf bench |
| bench wall time (s) | 292 | 269 | 352 | schematic, dco_isf bench |

At every corner the tail carries almost all of the noise, and most of the tail's noise is the bias block's, multiplied by the mirror (failure note on the DCO phase noise set by the bias block). Free-running, the DCO alone would put 1.6 ps (tt) to 2.2 ps (ss) into the 1 to 100 MHz band, against the 0.8 ps that the jitter budget allows it (SSCG architecture, Budgets). The loop high-passes this only below about 0.6 MHz, so these figures stand as they are for the band.

Two figures are weak. At ss the bank term comes out negative (the pair's white noise at the carrier is below its 10 MHz fit), so the banks count zero there. At ff the swing is 2.8 V peak to peak, the doubled kicks give 2.17 instead of 2, and the kick points drift by 0.11 of a cycle, so the ff sensitivities (above all isf_tail_dc, which sets a_flicker) are outside the linear range that the bench checks and must not be used until the DCO's amplitude at ff is brought down.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| refbuf Schmitt input (fs) | 307 | 1158 | 403 | schematic, noise_refbuf bench |
| refbuf ref driver (fs) | 22 | 28 | 22 | schematic, noise_refbuf bench |
| refbuf clk_logic driver (fs) | 42 | 61 | 31 | schematic, noise_refbuf bench |
| refbuf_jitter_fs, ref edge | 308 | 1159 | 404 | schematic, noise_refbuf bench |
| refbuf_logic_jitter_fs, clk_logic edge | 310 | 1160 | 404 | schematic, noise_refbuf bench |
| refbuf bench wall time (s) | 7 | 10 | 21 | schematic, noise_refbuf bench |
| SAFF threshold noise at d (µV rms) | 1500 | 1791 | 1205 | schematic, noise_saff bench |
| d slope at the threshold (V/ns) | 18.3 | 14.6 | 20.6 | schematic, noise_saff bench |
| saff_jitter_fs | 82 | 122 | 59 | schematic, noise_saff bench |
| SAFF bench wall time (s) | 34 | 47 | 152 | schematic, noise_saff bench |
| divider out fall, 10-90 % (ps) | 187 | 1203 | 107 | schematic, noise_divider bench |
| divider out rise, 10-90 % (ps) | 164 | 203 | 136 | schematic, noise_divider bench |
| divider_jitter_fs, falling out | 244 | 837 | 118 | schematic, noise_divider bench |
| divider bench wall time (s) | 44 | 35 | 41 | schematic, noise_divider bench |

The reference buffer's figure is set by its Schmitt input on the 1 ns pad edge. At ss it reaches 1.16 ps, which on its own exceeds the 0.8 ps that the same budget allows the refbuf, SAFF and divider together. The divider's figure is for the falling edge, whose 10-90 % time is 1.2 ns at ss.

## Running

```
signoff sim signoff/sscg.toml dco_isf --corner tt
signoff sim signoff/sscg.toml noise_refbuf --corner ss
```

The DCO bench's second transient is about 45,000 time steps, 4.5 to 6 minutes on one core (ff is the longest). The three edge benches are short transients with a handful of DC and noise analyses.
