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

The kick analysis is checked by `tests/noise/run.sh` (make target test-noise in mk/noise.mk), which cuts the kicks and the control block from the bench and runs them on an ideal tank of the coil's 4.0 nH, where Γ = 0.5 cos x: isf_rms must be 0.336 to 0.372, isf_dc within ±0.02, isf_diff_rms 0.672 to 0.742, isf_tail_rms under 0.01 with ct held, kick_linearity 1.95 to 2.05, the first kick's Γ 0.45 to 0.52 and the null kicks' shift within ±2 mrad. A tank that does not oscillate must stop the bench with an error. The same script checks the spectral fit (below). The present version passes all 23 of the script's cases for this bench. With a 10 ps step cap or with 6 % kicks and shorter lines, the held centre tap read 0.014 to 0.018 and the linearity 1.93, which is why the bench keeps 9 ps, 8 % and 16 periods a kick.

## DCO noise sources

For `.noise` the three tank nodes are held by noiseless 1 mΩ resistors to voltage sources, which are open (1e12 Ω) during the transients. The held nodes take every device's noise current, and the voltage across a resistor is that current. The bias points are the tank voltages one period before each kick, so they follow the real cycle, including the centre tap's swing. The sources are split by where and at what frequency they enter:

| Source | Node | How it is taken |
|---|---|---|
| pair | tank_p | at seven offsets from 1 to 100 MHz, three a decade, at each of the 24 tank points, less a held copy of the coil |
| tail | ct | at the same offsets at each of the 8 centre-tap points, less the held coil copy. This includes the tail device's own noise, and that of the reference diode, the bias block and the 200 kΩ filter resistor. Their noise reaches the tail gate only through the 200 kΩ and 1.8 pF low-pass (a pole at about 0.44 MHz) and is then multiplied by the mirror |
| coil loss | across the tank | a copy of the coil with its ends held and ct open, 1 MHz from the carrier |
| banks and buffer input | across the tank | what the held tank takes 1 MHz from the carrier beyond the pair's 100 MHz floor and the held coil, at the cycle's mean bias |

Because of the pole, the tail's noise does not follow white plus 1/f. At tt it falls from 578 to 48 pA/√Hz between 1 and 10 MHz, a factor of 145 in density, and a white-plus-1/f fit through those two points gives a negative white part (failure note on the DCO noise fit after the tail filter). The bench therefore fits every source without assuming a shape for it. The white floor of a bias point is its density at 100 MHz. The excess over the floor is taken at each offset on the spectrum's envelope from 100 MHz down, so it is never negative and a bump at a higher offset is carried down to the lower ones. The tables give the mean over the cycle points. A negative floor, a spectrum that is missing or has the wrong number of points, or a sweep that does not run through 1, 10 and 100 MHz stops the bench with an error.

## DCO phase noise

Each source goes through Hajimiri's form, L(Δf) = Γ_rms² (i_n²/Δf) / (2 q_max² Δω²), with i_n²/Δf the one-sided density of a current into a node and Γ the sensitivity of that node. Cyclostationary sources are weighted point by point, as the mean of Γ(x)² S(x) for the white floor and as the square of the mean of Γ(x) √E(x) for the excess E, the baseband noise that goes through the upconversion of the Γ_dc term. The pair has one device at each tank node, so its tank_p share counts twice. Coil and bank losses act across the tank and use isf_diff. The bench's own phase PSD at an offset f is

S_φ(f) = [Σ mean(Γ² S_white) + Σ mean(Γ √E(f))²] / (4π² q_max² f²).

The model takes the one-sided phase PSD

S_φ(f) = a_white/f² + a_flicker/f³, with L(f) = S_φ(f)/2,

where a_white (rad² Hz) is the sum of the white terms, Σ mean(Γ² S_white)/(4π² q_max²), and a_flicker (rad² Hz²) is the sum over the sources of the largest f mean(Γ √E(f))²/(4π² q_max²) over the seven offsets. For a white-plus-1/f source this is the usual flicker term, taken at 1 MHz. For the filtered tail, whose excess falls faster than 1/f, it is set at 1 MHz and lies above the bench's own PSD at the higher offsets. Either way the model's PSD is never below the bench's own at any offset from 1 to 100 MHz. The bench prints the smallest ratio of the two as psd_margin_min_db and stops with an error when it is below zero, when a term is negative or missing, or when a_white is not positive. dco_jitter_fs integrates the model's S_φ from 1 to 100 MHz, before any loop.

The fit is checked by the same test script on the ideal tank's sensitivities, with spectra given in place of the `.noise` runs and a noise amplitude of 1 + cos x over the cycle, so that the excess goes through a mean sensitivity of 0.25. A source low-passed at 0.44 MHz and a bump at 46 MHz must each give a_flicker within 5 % of its known value (the first sets the bound at 1 MHz, the second at 46 MHz) with a margin of 0 to 0.01 dB, a 1/f source with a 1 MHz corner must give its flicker within 5 %, the white floor must be within 3 % of 2 isf_rms² S, and a negative floor and a missing pair spectrum must stop the fit.

The main assumptions: the held-node noise at each bias point is the noise of the moving circuit at that point (the devices' capacitive currents are left out), the white density at the carrier is at most the one at 100 MHz for the transistors, the coil's current into ct and the tank's current into tank_p are not correlated, and the bank loss is taken as a differential source.

## Edge jitter

Each edge block is taken at the point where it switches, and its noise there is turned into time by the slope of the edge. Noise below 1 MHz is left out, because it is a slow wander that the loop model does not take per edge.

| Block | Stage | Operating point | Noise | Slope |
|---|---|---|---|---|
| refbuf | Schmitt input | ref_in 20 mV below the rising trip, found by bisection of operating points started from the rising edge's branch | input-referred from ns, the node between the input nfets, integrated to 0.5/t(10-90) of the ref_in edge at the pin | ref_in at the pin, 0.8 vdd/t(10-90) |
| refbuf | ref and clk_logic drivers | output held at mid-swing, ref_in where the transient has it at that output's crossing | held current at 100 MHz over 0.625 t(10-90) of that output, σ_q² = S τ/2 | driver's current into the held output |
| SAFF | data chain to d_true and d_bar | d where d_true = d_bar, by a 1 mV and a 10 µV sweep | input-referred v(d_true, d_bar), integrated to 0.5/t(10-90) of d | d at the pin, around the threshold |
| divider | out pull-up driver | out held at mid-swing, clk low, a, m and q2 held at their levels at out's rising crossing | as the refbuf drivers, over 0.625 t(10-90) of the rising out | as the refbuf drivers |

A DC sweep cannot place the Schmitt stage. Through the hysteresis its result depends on its own history, and in the HSPICE-compatible mode that signoff selects it lands on a spurious middle branch (failure note on the reference buffer's trip search). The noise is therefore read at ns, whose gain from ref_in stays moderate on either branch, rather than at sch, whose gain runs to infinity at the fold. refbuf_jitter_fs is the root sum of squares of the input stage and the ref driver, and refbuf_logic_jitter_fs that of the input stage and the clk_logic driver. The reference source and its 50 Ω are taken as noiseless. The middle inverters of each chain have edges many times faster than the input and are not counted.

The SAFF's figure is the threshold's noise as seen at the d pin. The StrongARM pair itself is not counted, because its latch has no DC operating point during the decision.

The divider's clocked stages have no DC operating point at an edge (node a is dynamic), so only the output driver is counted, on the rising edge of out, on which the SAFF decides. out rises while the pass chain from mb pulls x low, and a is then high only by its own charge, because clk is low and a_n2 is precharged. For the operating point the bench therefore holds a at the level that the transient has at out's rising mid-swing crossing, through a noiseless 1 mΩ resistor that is open in the transient. It holds m and q2 in the same way, so that mb and s2 are driven by their own gates and their noise, and that of the pass chain, reaches x. A nodeset on the half flag and j2 did not do, because at ff the operating point needs gmin stepping, which dropped the nodeset and landed with j2 high and m near mid-rail. The bench stops with an error when the held output is not pulled up or x is above 10 % of the supply. `tests/noise/run.sh` runs the bench's hold, noise and jitter code on a stand-in divider whose output is a 2 kΩ resistor into 100 fF, with a falling edge twice as slow as the rising one. It must read 74.9 fs within 3 %, and a stand-in pulled down at DC or with x high must stop the bench. The model takes this figure for both edges of out, because only the rising one is sampled.

## Results

All figures are from the schematic netlists, from one run of each of the four benches through `signoff sim signoff/sscg.toml BENCH --corner tt,ss,ff` at the locked corners (tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C), on the DCO with its tail filter. Two corners ran side by side, which the wall times include, except for the divider bench, whose three corners ran one after another. The refbuf and SAFF figures are those of the run before the tail filter within a few percent. The divider's figures are from the bench on the rising edge of out. The DCO figures are at coarse 32 and fine 512 on the real bias. Densities are one-sided, and the noise sources' figures are means over the cycle's bias points.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DCO frequency (GHz) | 1.579 | 1.487 | 1.661 | schematic, dco_isf bench |
| differential amplitude (V peak) | 0.708 | 0.305 | 1.137 | schematic, dco_isf bench |
| q_max (fC) | 1797 | 875 | 2610 | schematic, dco_isf bench |
| kick charge q (fC) | 144 | 70 | 209 | schematic, dco_isf bench |
| kick_linearity (2q against q) | 1.979 | 1.985 | 2.212 | schematic, dco_isf bench |
| isf_rms, tank_p | 0.376 | 0.383 | 0.489 | schematic, dco_isf bench |
| isf_dc, tank_p | 0.009 | 0.036 | -0.188 | schematic, dco_isf bench |
| isf_diff_rms, across the tank | 0.698 | 0.721 | 0.826 | schematic, dco_isf bench |
| isf_tail_rms, ct | 0.115 | 0.090 | 0.432 | schematic, dco_isf bench |
| isf_tail_dc, ct | -0.0004 | 0.032 | -0.383 | schematic, dco_isf bench |
| pair into tank_p at 1 MHz (pA/√Hz) | 124 | 122 | 94 | schematic, dco_isf bench |
| pair into tank_p at 10 MHz (pA/√Hz) | 49 | 50 | 40 | schematic, dco_isf bench |
| pair into tank_p at 100 MHz, its white floor (pA/√Hz) | 24 | 27 | 23 | schematic, dco_isf bench |
| pair corner of the flicker bound (MHz) | 31.5 | 24.7 | 19.1 | schematic, dco_isf bench |
| tail into ct at 1 MHz (pA/√Hz) | 578 | 455 | 735 | schematic, dco_isf bench |
| tail into ct at 10 MHz (pA/√Hz) | 48 | 42 | 57 | schematic, dco_isf bench |
| tail into ct at 100 MHz, its white floor (pA/√Hz) | 18 | 19 | 17 | schematic, dco_isf bench |
| tail corner of the flicker bound (MHz) | 1013 | 544 | 1807 | schematic, dco_isf bench |
| coil loss across the tank (pA/√Hz) | 6.4 | 9.7 | 4.2 | schematic, dco_isf bench |
| banks and buffer input (pA²/Hz) | 6.1 | -93.3 | 4.5 | schematic, dco_isf bench |
| a_white (rad² Hz) | 0.783 | 6.52 | 0.642 | schematic, dco_isf bench |
| of which pair | 0.567 | 4.79 | 0.379 | schematic, dco_isf bench |
| of which tail | 0.034 | 0.102 | 0.207 | schematic, dco_isf bench |
| of which coil | 0.158 | 1.63 | 0.045 | schematic, dco_isf bench |
| of which banks | 0.024 | 0 (negative difference) | 0.011 | schematic, dco_isf bench |
| a_flicker (rad² Hz²) | 3.47e+03 | 6.88e+06 | 2.95e+08 | schematic, dco_isf bench |
| of which tail | 785 | 6.79e+06 | 2.94e+08 | schematic, dco_isf bench |
| of which pair | 2.68e+03 | 9.21e+04 | 3.36e+05 | schematic, dco_isf bench |
| psd_margin_min_db, model over bench at the closest offset (dB) | 0.0002 | 0.006 | 0.001 | schematic, dco_isf bench |
| phase noise at 1 MHz (dBc/Hz) | -124.1 | -111.7 | -98.3 | schematic, dco_isf bench |
| phase noise at 10 MHz (dBc/Hz) | -144.1 | -134.4 | -128.2 | schematic, dco_isf bench |
| free-running jitter, 1 to 100 MHz (fs) | 89 | 337 | 1165 | schematic, dco_isf bench |
| bench wall time, two corners side by side (s) | 216 | 210 | 239 | schematic, dco_isf bench |

The tail filter has moved the noise out of the tail. At tt the white floor is set by the pair (0.57 of 0.78 rad² Hz) and the coil, and the phase noise is white down to its corner of 4.4 kHz. At ss the tail's low-passed noise at 1 MHz still sets a_flicker (6.8 × 10⁶ of 6.9 × 10⁶ rad² Hz²), so the corner of the phase noise is near 1 MHz there. The corner of a source's flicker bound is its bound over its white floor. For the tail it is far above the band (1 GHz at tt), which only says that the filtered bias noise at 1 MHz is many times the tail device's own floor. The pair's excess falls slower than 1/f up to about 10 MHz, so its bound is set there rather than at 1 MHz.

Free-running, the DCO puts 89 fs (tt) and 337 fs (ss) into the 1 to 100 MHz band, against the 0.8 ps that the jitter budget allows it (SSCG architecture, Budgets). Before the tail filter the same bench gave 1.6 and 2.2 ps (failure note on the DCO phase noise set by the bias block). Because the tail's excess falls faster than 1/f above its pole, the model's PSD lies above the bench's own at the higher offsets, by up to 1.0 dB at ss and 12 dB at ff. Integrated by hand from the PSD terms that the bench prints in its log, the bench's own PSD gives 89, 320 and 911 fs at tt, ss and ff, against the 89, 337 and 1165 fs that the model is given. The loop high-passes the DCO's noise only below about 0.6 MHz, so these figures stand as they are for the band.

Two figures are weak. At ss the bank term comes out negative (the pair's 100 MHz floor at the cycle's mean bias is above what the held tank takes at the carrier), so the banks count zero there. That is on the safe side, because the pair's floor then already counts more than the carrier shows. At ff the swing is 2.3 V peak to peak, the doubled kicks give 2.21 instead of 2, and the kick points drift by 0.09 of a cycle, so the ff sensitivities (above all isf_tail_dc, which sets a_flicker through the tail) are outside the linear range that the bench checks and must not be used until the DCO's amplitude at ff is brought down.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| refbuf Schmitt input (fs) | 307 | 1158 | 403 | schematic, noise_refbuf bench |
| refbuf ref driver (fs) | 22 | 28 | 22 | schematic, noise_refbuf bench |
| refbuf clk_logic driver (fs) | 42 | 61 | 31 | schematic, noise_refbuf bench |
| refbuf_jitter_fs, ref edge | 308 | 1159 | 404 | schematic, noise_refbuf bench |
| refbuf_logic_jitter_fs, clk_logic edge | 310 | 1160 | 404 | schematic, noise_refbuf bench |
| refbuf bench wall time (s) | 6 | 9 | 18 | schematic, noise_refbuf bench |
| SAFF threshold noise at d (µV rms) | 1500 | 1791 | 1205 | schematic, noise_saff bench |
| d slope at the threshold (V/ns) | 18.3 | 14.6 | 20.6 | schematic, noise_saff bench |
| saff_jitter_fs | 82 | 122 | 59 | schematic, noise_saff bench |
| SAFF bench wall time (s) | 33 | 40 | 142 | schematic, noise_saff bench |
| divider out fall, 10-90 % (ps) | 198 | 1265 | 109 | schematic, noise_divider bench |
| divider out rise, 10-90 % (ps) | 164 | 204 | 137 | schematic, noise_divider bench |
| divider pull-up current at mid-swing (mA) | 0.434 | 0.367 | 0.505 | schematic, noise_divider bench |
| divider pull-up noise at 100 MHz (pA/√Hz) | 6.3 | 6.5 | 9.0 | schematic, noise_divider bench |
| divider_jitter_fs, rising out | 104 | 141 | 117 | schematic, noise_divider bench |
| divider bench wall time (s) | 45 | 46 | 46 | schematic, noise_divider bench |

The reference buffer's figure is set by its Schmitt input on the 1 ns pad edge. At ss it reaches 1.16 ps, which on its own exceeds the 0.8 ps that the same budget allows the refbuf, SAFF and divider together. The divider's figure is for the rising edge of out. The bench's earlier version took the falling edge, through the pull-down driver, and gave 244, 837 and 115 fs at tt, ss and ff (schematic). The pull-up drives less current (0.43 mA against 1.52 mA at tt), but its held output carries much less noise (6.3 pA/√Hz at tt, against about 48 pA/√Hz worked back from the falling edge's figures), and the falling edge at ss is slow (1.27 ns 10-90 %), so the figure is lower at tt and ss and about the same at ff.

## Running

```
signoff sim signoff/sscg.toml dco_isf --corner tt
signoff sim signoff/sscg.toml noise_refbuf --corner ss
```

The DCO bench takes 3.5 to 4 minutes a corner with two corners side by side (ff is the longest), most of it in the second transient. The three edge benches are short transients with a handful of DC and noise analyses.
