# Loop model

The loop model is an event-driven C++17 simulator of the whole loop around the Verilated logic. The DCO is a phase that we integrate exactly between code changes, the four taps are dividers and SAFFs that act on the DCO's edges, and the logic is `sscg_logic` itself, built by Verilator from rtl/. Every loop figure that the specification asks of the model (bandwidth, peaking, jitter) comes from here, on parameters that the block benches measure at the same corner, and the same program replays the typical transistor run to check itself against it.

```
make model        # build/bin/sscg_model, with the logic Verilated under build/model/
make test-model   # build/bin/test_model, ends with "N passed, M failed"
build/bin/sscg_model SCENARIO --params tests/cases/model/ss_schematic.params [settings]
signoff sim signoff/sscg.toml model --corner ss   # the model bench: block benches, then the model
```

## Events

Time runs from one event to the next in a queue. Between two events the DCO frequency is constant, so the DCO phase φ (in DCO cycles) is a straight line and the time of any edge is found by inverting it.

| Event | Time | Action |
|---|---|---|
| ref rising edge | ref_in edge + half its 100 ps ramp + refbuf delay + refbuf jitter | releases tap 0 when realign[0] is low, starts or stops the edge record |
| SAFF decision | ref edge + SAFF threshold + SAFF jitter, per tap | early = the tap's output rose less than 13 DCO periods before |
| ref falling edge (clk_logic) | ref_in falling edge + half its ramp + refbuf logic delay | clocks the logic with the four decisions, takes mc, realign and fine |
| code change | clk_logic edge + code latency | new DCO frequency |
| DCO edge counted by a divider | φ = target | output edge queued one divider delay (plus jitter) later |
| divider output edge | as queued | captures mc for the next count; tap 0's arms taps 1 to 3 when their realign is low and starts those it armed on its edge before |
| tap release | retiming edge + retime delay | first count starts |
| noise step | every 1/32 of a reference period | new DCO frequency deviation |
| prescaler edge | every 16th DCO edge | clk_mon edge into the logic port |
| host write | as listed | register write into the logic port |

The model Verilates both `sscg_logic`, the clk-domain core, and the digital top `sscg_digital`. The loop scenarios (replay, tenstep, whole, step, transfer, jitter, bits, relock) run the core with its settings on its ports, as before, so their figures are unchanged. The digital scenarios (cold, dropout, spread, monitor) run the top with every domain: clk on the reference's falling edge, clk_mon on every 16th DCO edge, tap0 on tap 0's output edges and pclk at 50 MHz for the host writes. Every access to either model's ports is in src/model/logic_port.cpp.

### Digital top

A digital run starts as a cold start. Reset is released at time zero with the enable up, the DCO starts after bias_startup_ns + dco_startup_ns, and the settings are written from 50 ns on, as a host would, and applied with CONTROL bit 0. The band search and the fine-range gates count clk_mon against the DCO's per-band frequencies of the parameter file.

| Register | Value | Why |
|---|---|---|
| KP_TRACK | 86 | 504.4 kHz per unit of tap sum at the gain reference span of 15 counts, 93.84 kHz a fine step (attempt 7) |
| KI_TRACK | 76 | 1741.2 Hz alike |
| FILTER | 0x0824 | IIR shift 4, threshold dither over T/6 with spreading off, dither shift 8 |
| MODE | 0x113 or 0x112 | spreading on or off, FIR mode, acquisition gear, enable |

The calibration scales the gains by 15 / span, so a corner's own fine step sets the gains in force, as `--kp-hz` does for the core and for the top in bypass (see Gains). These values are the reset values of `sscg_digital`, so a digital scenario writes only the registers that differ from them (with the chosen settings, the MODE word with spreading off and the apply) and prints how many it wrote as register_writes. With spreading on the product runs from reset with no write at all. `--threshold N` sets the threshold dither's window (0 none, 1 to 3 for T/12, T/6 and T/3, 2 by default on the digital top). On the core it is 0 unless given, because the replay, tenstep and whole scenarios follow transistor runs whose logic had none, and the core turns it off whenever the model drives its triangle.

The reference can drop out for a time (no ref_in edges, so clk stops while the dividers, the prescaler and clk_mon run on) and the DCO can stop and start again, holding its phase.

| Scenario | What it runs | Row |
|---|---|---|
| cold | cold start at eight start phases (DCO phase k/8 and start time k/8 of a reference period later), spreading on and off, 100 µs; the time from reset release to the reference edge from which lock stays high for at least 600 cycles | cold_lock_us, the worst of the sixteen |
| coldplace | the sixteen cold starts at each of 101 DCO places, every frequency of the tuning table moved by -5000 to +5000 ppm in 100 ppm steps, which spans more than a count of the search gate (0.94 %) and of the fine-range gates (0.4 %) | cold_place_worst_us, the worst of the 1616, and cold_place_over_25us, the places whose worst is over 25 µs |
| dropout | 10 µs reference dropout after 4500 + 500 k cycles, k = 0 to 3, spreading on and off; timed from the reference's return by the relock rule below | relock_us, the worst of the eight |
| spread | spreading on, the feed gain in force scaled by 0.8, 1.2 and 1.0 once the calibration sets it; ten periods from the first triangle top after lock | triangle_error_ppm (worst of 0.8 and 1.2), ppr_db (1.0) |
| monitor | spreading off, a host gate of 2048 cycles at 30 µs, four start phases | monitor_error_pct |

Relock is timed from the reference's return to the first reference edge k from which three things hold over the 600 cycles k to k + 599:

- lock stays high in every one of them,
- in every 32-cycle window that starts at k to k + 568, the DCO's mean frequency is within 100 ppm of the grid's,
- in every such window, the mean of the DCO time error lies inside the band [min, max] that the same run's 32-cycle means spanned over the 600 cycles before the dropout, widened by 10 ps on each side.

relock_us is the worst of the eight cases (four dropout phases, spreading on and off). A case with lock low before the dropout, or without a settled edge early enough to hold 600 cycles in the 1,200 cycles recorded after the return, prints nan, and so does the row.

The phase is the DCO's own, against the ideal grid, never a tap. The clk domain stops with the reference, so the modulator and the triangle resume where they stopped, and the grid after the return continues from the stop with the missing cycles left out. While the reference is away the DCO runs on its held code, and the loop brings it back to the grid only to within a whole number of DCO periods, which moves none of its edges. So each 32-cycle mean after the return is first moved by the whole number of DCO periods that brings it nearest the middle of the band. A window's mean frequency is the DCO's phase advance from its first reference edge to the one 32 cycles later, over the grid's advance, so the target is 1.6 GHz with spreading off and follows the triangle with spreading on.

For reference, the scenario also applies the same rule to the same run without the dropout, from the cycle on which the reference would have stopped, and prints that as relock_without_dropout (none when it never holds within the record). It is not a row.

Before, relock was judged against the same run without the dropout, within 20 ps. Two runs of a bang-bang loop stay ±20 to ±40 ps apart once the modulator state has moved, so that rule measured the loop's own wander, and several cases never settled (Design review, review of the corners work, E5).

The triangle error compares 32-cycle averages of the DCO frequency with the ideal 30 kHz triangle, aligned on the cycle at which the logic's fraction leaves its top. The monitor error compares count × 16 × 60 MHz / 2048 with the DCO's mean frequency over the gate's reference cycles.

## Equations

DCO. The frequency at coarse k and fine code c is f(k, c) (1 + offset) + δf(t). For the band of the measured fine curve it is piecewise linear through the curve's points, and for every other band it is the parabola through the band's three table points. The phase is φ(t) = φ0 + ∫ f dt, exact between events, and a divider or recorded edge at phase n is at t = t_now + (n − φ_now) / f.

Noise. Phase noise is S_φ(f) = a_white / f² + a_flicker / f³ (rad²/Hz, one-sided), so the frequency noise is white with a_white Hz²/Hz plus flicker a_flicker / f. The white part is a new Gaussian value every step dt with variance a_white / (2 dt), which makes the phase a random walk. The flicker part is the sum of nine first-order processes with corners two a decade from 10 kHz to 100 MHz, each of variance a_flicker ln √10, which gives 1/f between the corners. Refbuf, SAFF and divider jitter are white Gaussian delays on each edge. Each source has its own seeded stream (xoshiro256**), so a source gives the same sequence alone as in the total run.

Divider. A divider counts DCO edges at phases n + s, where s is 0, or the clk_int high time for a tap staggered onto the falling edge. Released at time t_r, its first counted edge is the first one after t_r + divider_sync, and it rises on the (26 + mc)-th counted edge, taking mc as it is just after the release. After that every output edge captures mc for the next count, so the next edge is the counted edge + 26 + mc. The output follows the counted edge by the tap's divider delay.

Release as built. realign[0] falls on a clk_logic edge and tap 0 is released on the next ref edge. realign[k] falls k edges later, tap 0's next output edge arms tap k, and tap k is released on the tap 0 edge after that. With the divider_sync in the parameter files, taps 1 to 3 start on the DCO edge after tap 0's counted edge, as the typical transistor run shows.

Corrected release. Tap k is released as built, and once tap k and tap 0 have both risen in the same reference cycle m, tap k's next count is changed by the whole number of DCO cycles that brings its offset from tap 0 nearest to −Σ(b − f), the sum over the bits of tap 0's last k counts. That is the offset the FIR means tap k to have. Its fractional part is fixed by the fraction (k·f mod 1), so after the correction the offsets are the same at every start. At the slow corner the corrections over the eight delay-line states were −1 to +2 cycles.

Ideal grid. The ideal DCO phase advances 26 + f(n) a reference cycle, with f the fraction (or the model's triangle), and is linear between the unmodulated ref_in edges. The DCO time error at cycle n is (Φ_ideal − φ) / f0 with f0 = 1.6 GHz, positive when the DCO is late. Jitter is taken from the DCO's own rising edges against that grid, never from a tap.

Jitter. The edge errors of 20,000 reference cycles after 1,500 cycles of settling, less their straight-line trend, go through a Hann window and an FFT of the first 2^k edges. The band power from 1 to 100 MHz is summed and normalised by the window's mean square.

Phase transfer. The reference gets A sin(2π f_m t) from cycle 750, and over the 4,000 cycles after cycle 1,500 (two triangle periods) the model projects the DCO time error and the stimulus onto e^(−j2πf_m t). H is their ratio, averaged as a complex number over four runs with the sine a quarter period apart and the DCO started at four phases, so that only the response that follows the stimulus adds up. Every f_m is a multiple of 15 kHz, so the window holds whole periods of both the stimulus and the triangle: 0.105, 0.195, 0.3, 0.405, 0.495, 0.555, 0.615, 0.705, 0.795, 0.9, 1.005, 1.2, 1.5, 1.995, 3.0, 4.005 and 4.995 MHz. The bandwidth is the first fall of |H| through −3 dB, interpolated in log frequency, and a sweep without one prints nan and fails. Peaking is the largest |H| in dB.

Spreading. The core has no triangle and no two-point feed, so in the core scenarios the model drives the fraction input with the 30 kHz triangle (0.6667 down to 0.5333 and back, 2,000 reference cycles a period) and the feed input with (fraction − 2/3) · 60 MHz / fine step, in 1/64 LSB, with the fine step of the calibration (see Gains). Every figure made this way says "model_triangle" in its name or has the note "triangle driven by the model".

Gains. `--kp-hz` and `--ki-hz` give the proportional and integral gains in DCO hertz per unit of tap sum, and `--kp` and `--ki` give them in fine LSB. The model turns hertz into LSB with the fine step as the product's calibration measures it, never with the curve's local slope (Design review, review of the corners work, E1). The calibration counts prescaler edges (DCO / 16) over a gate of 150 reference cycles at fine 0 and again at fine 1023, so for the preload band the model takes

count(c) = round(150 · f(c) / (16 · 60 MHz)), span = count(1023) − count(0), fine step = span · 16 · 60 MHz / (150 · 1023),

from the parameter file's frequencies at fine 0 and 1023. A gate of x prescaler periods holds floor(x) or floor(x) + 1 edges, the second with probability frac(x), so the nearest whole count is the one a gate gives most often. Kp and Ki in force are 16 · Kp / step and 4096 · Ki / step, rounded, and the feed is 64 · 60 MHz / step (613800 / span, as the calibration divides it). The core and the digital top in bypass both take these, and the scenarios print fine_step_khz, feed_gain_64ths, kp_track_sixteenths and ki_track_4096ths. The digital scenarios (cold, dropout, spread, monitor) need none of this, because there the logic's own calibration scales its registers. Given as a register R times 93.84 kHz / 16 (or / 4096 for Ki), a gain in bypass comes out as the calibration's R · 15 / span.

## Parameter file

One `name = value` line a key, with # comments. A comment that contains the word placeholder marks the value as one, and every printed figure that depends on a placeholder noise value carries `_placeholder` in its name. A missing key, an unparsed line, a key given twice or a value that is not finite stops the run with a message and exit status 1.

| Key | Unit | Meaning |
|---|---|---|
| f_c<k>_0, f_c<k>_512, f_c<k>_1023 | GHz | DCO frequency of coarse k at fine 0, 512 and 1023, k = 0 to 63 |
| fine_curve_coarse | | band of the fine curve |
| fine_curve_<code> | GHz | DCO frequency at that fine code in that band, two points or more |
| drift_ppm_per_c | ppm/°C | DCO temperature drift |
| bias_startup_ns, dco_startup_ns | ns | start-up times |
| code_latency_ps | ps | clk_logic edge to the new DCO frequency |
| divider_delay_tap<k>_ps | ps | counted DCO edge to the output edge of tap k |
| divider_sync_ps | ps | the first counted edge is the first after the release plus this |
| retime_delay_ps | ps | release to the divider: hold flop clock to output for tap 0, start gate from tap 0's edge for taps 1 to 3 |
| saff_delay_ps | ps | SAFF resolution, checked against half a reference period |
| saff_threshold_ps | ps | decision instant after the ref edge: the tap's lead on ref, both at vdd/2, at which the SAFF on the divider's own tap edge turns (negative) |
| refbuf_delay_ps | ps | ref_in rising to ref rising, from the 50 % point of the loop bench's 100 ps edge |
| refbuf_logic_delay_ps | ps | ref_in falling to clk_logic rising, likewise |
| clk_int_duty | | high time of clk_int, the stagger's offset |
| dco_white_fm | rad² Hz | a_white |
| dco_flicker_fm | rad² Hz² | a_flicker |
| refbuf_jitter_fs, saff_jitter_fs, divider_jitter_fs | fs rms | white jitter on each edge |

In the model bench the file is written at every corner by scripts/model-params from that corner's block benches (see Model bench below). A key that no bench measures yet comes from src/model/placeholder.params, where each value names its source and says placeholder. A plain key there holds at every corner and `key.ss` overrides it at ss. These keys are placeholders today:

- code latency, retime delay, divider_sync, the four divider delays and the temperature drift,
- the DCO white and flicker FM and the refbuf, SAFF and divider jitter, until the ISF and noise benches exist,
- with the dco_tuning bench, every band other than 0, 31, 32, 33 and 63, interpolated in 1/f² (the slow and fast corners lock on interpolated bands).

tests/cases/model/tt_schematic.params, ss_schematic.params and ff_schematic.params are the earlier hand-written files of the schematic runs, kept for the tests and the recorded attempts. Their typical fine curve comes from the transistor loop bench's own preload trials (code 660 measured, 448 and 576 from its measured 112031 Hz/LSB), because the dco_tuning bench's points give a slope of 115 to 118 kHz/LSB above code 576 while the loop run shows 112 kHz/LSB.

The start-up keys set the DCO's start in the digital scenarios. The drift key is read and checked, but no scenario uses it yet.

## Scenarios

| Scenario | What it runs | Run time (s) |
|---|---|---|
| tenstep | the ten-cycle transistor run of the loop bench started alike, with its step_correction_ps (see Agreement below) | 0.01 |
| lockphase | the ten-cycle transistor run started alike at reference delays 10 ps apart over one DCO period, and the delay whose worst start drift within 30 ps either side is least, optionally with tap 0's release at both ends of a window (see Agreement below) | 0.1 to 0.2 |
| whole | the whole transistor run of the loop bench started alike (options as tenstep, `--cycles`, 600 by default), with the step and without, and the first reference edge from which lock stays high to the end (at least 64 cycles) | 1 |
| replay | the typical transistor run (coarse 32, fine 660, kp 56, ki 64, IIR shift 3, dither 25, 100 ps step at cycle 8), start phase and frequency offset fitted on the tap errors of the cycles before the first update, then the fine codes compared cycle by cycle | 0.5 |
| step | 100 ps reference step after 1,500 cycles, the DCO time error averaged over eight start phases | 0.03 |
| transfer | the four cases at 17 frequencies, four runs each; bandwidth_worst_mhz is the case nearest an end of 0.5 to 2 MHz by ratio; on the digital top `--starts N` repeats every case with the host's writes moved by 0 to N − 1 reference cycles | 3, 19 a start on the top |
| jitter | noiseless run, each source alone and all sources, spreading off and on; with `--spread 1` only the noiseless and the total run with spreading on; `--spectrum PREFIX` writes L(f) of every run in 10 bins a decade from 100 kHz to 100 MHz, and the noiseless and the total run also print how many probe exchanges the lock detector made | 5 |
| bits | 3,000 cycles spreading off and on, bit-use violations, and the lock detector's probe exchanges (Loop logic, Probe of a quiet tap), which are not violations | 0.03 |
| relock | line[0] forced after the three clk_logic edges that start the release, eight states, bandwidth at 20 ps with spreading off and deterministic jitter over 80,000 cycles | 12 |
| cold, dropout, spread, monitor | the digital top, see Digital top; with `--trace FILE` the dropout scenario also writes FILE.relock, the DCO time error against the grid that leaves out the missing cycles, cycle by cycle after the return | 0.4, 0.8, 1.0, 0.2 |

Run times are wall seconds on one core of this machine, at the slow corner with the chosen settings.

## Model bench

Bench `model` of the sign-off configuration runs scripts/model-bench once a corner, with every block as a cell. The script works in two stages.

Stage one runs the block decks one after another through scripts/run-deck, so each one sees this corner's models and netlists, and keeps their figures under `model-blocks/` in the run folder. scripts/model-params then writes the corner's parameter file from those figures, with the placeholders described above. A deck that fails, a figure that is missing, garbled or printed twice with different values, or a divider or prescaler that does not divide as the model does, stops the bench with exit status 1. `scripts/model-bench params FILE` runs stage one alone and leaves the file at FILE, for the loop bench.

| Deck | Keys |
|---|---|
| dco_bands, or dco_tuning where it is missing | f_c<k>_<fine>, the fine curve (the band dco_bands sweeps in fine steps, its nearest_coarse), range_low_ghz, range_high_ghz and band_overlap_mhz |
| bias | bias_startup_ns |
| dco_startup | dco_startup_ns, its start-up from the supply ramp less bias_startup_ns, and the bench's own figure dco_startup_us |
| cml2cmos | clk_int_duty |
| refbuf, run again with the loop bench's 100 ps ref_in edge (refbuf_loop_edge) | refbuf_delay_ps, refbuf_logic_delay_ps, from the second run |
| saff | saff_delay_ps |
| prescaler | divides by 16 at the top of the range, else the bench stops |
| dco_isf | dco_white_fm and dco_flicker_fm (its a_white and a_flicker) |
| noise_refbuf, noise_saff, noise_divider | refbuf_jitter_fs, saff_jitter_fs, divider_jitter_fs |

The dco_startup deck times the DCO from the start of its supply ramp, so its figure holds the bias block's start-up too. The model adds bias_startup_ns and dco_startup_ns, so the writer takes the bias bench's start-up off the deck's figure, and a deck that printed no start-up (a tank that did not start or a swing that did not settle) stops the bench. In the loop bench's partial run the key is a labelled placeholder of 0, because tenstep does not start the DCO from rest. The divider's counts are left to the divider bench, which checks them at every corner and both temperature ends.

ngspice prints a .meas result whose name has 20 characters or more against its `=` sign (`delay_clk_logic_rise=  4.7e-10`). run-deck's reader skips such lines, so the model bench reads them from the deck's log itself.

Stage two runs the model with the settings of attempt 7 (`--compensate 0 --stagger 1 --kp-hz 504400 --ki-hz 1741.2 --iir 4 --dither 8 --threshold 2`), which are the logic's reset values, so Kp and Ki follow the corner's own fine step as the gain calibration makes them. The logic now corrects the release of taps 1 to 3 itself (it flips tap k's mc over its first k counts), so the model's own correction stays off, and the bit-use check skips those k counts. With the logic's correction the transfer at tt is the same as with the model's (0.535 MHz and 1.05 dB, model, tt). It prints these rows:

The bandwidth and peaking rows are judged on the digital top as the product runs it, with the settings written as registers in bypass, because the loop core started on the first cycle after reset hides the spreading-off operating points that other starts give (failure note on the spreading-off bandwidth's dependence on the start). Each of the four cases (spreading off and on, 5 and 20 ps) is swept from eight start cycles, the host's writes moved by 0, 1, ... 7 reference cycles, and the rows are the worst of those 32 sweeps. The set of start cycles was fixed before any of its results were seen and must not be made smaller. The lowest and highest bandwidth and the worst peaking of each case follow the rows for reference. The transfer on the digital top takes about 19 s a start, so the rows take about 2.5 CPU-minutes a corner. The core's transfer and the comparison run on the top that the bench ran before are left out.

Before, the rows were well outside the specification with spreading off, because the modulator ran with the reset dither of 2^-25 until the host's settings applied and the state it reached depended on the start cycle (model, runs/model/bandwidth-start-cycles-before.txt, failure note on the modulator's state at the start). With the chosen settings as the reset values, and the threshold dither, the rows are inside the specification at every corner (model, runs/model/bandwidth-start-cycles-threshold-dither.txt):

| Case | tt before (MHz) | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|---|
| spreading off, 5 ps | 1.025 to 1.252 | 1.199 to 1.276 | 1.175 to 1.242 | 1.184 to 1.253 |
| spreading off, 20 ps | 0.357 to 0.580 | 0.630 to 0.640 | 0.609 to 0.627 | 0.620 to 0.644 |
| spreading on, 5 ps | 0.559 to 0.601 | 0.555 to 0.612 | 0.529 to 0.590 | 0.530 to 0.611 |
| spreading on, 20 ps | 0.545 to 0.565 | 0.531 to 0.577 | 0.539 to 0.584 | 0.541 to 0.590 |
| bandwidth_mhz | 0.357 | 0.531 | 0.529 | 0.530 |
| peaking_db | 2.88 | 2.17 | 2.24 | 2.04 |

Before, ss and ff ran from 0.251 and 0.272 MHz (20 ps, spreading off). The rows do not hold the loop's own window of 0.52 to 0.64 MHz in every case. With spreading off the 5 ps case runs at about twice the 20 ps bandwidth, because the bang-bang detector's gain still falls with the stimulus, and the 5 ps figure of one start moves by about 3 % with the DCO's start phase alone (1.247 and 1.282 MHz at start phases 0.13 and 0.37, tt). The worst peaking, 2.04 to 2.24 dB in the spreading-on 5 ps case, is over the plan's 2 dB though inside the specification's 3 dB.

Those figures had the gains scaled by the fine curve's local slope. With the fine step as the calibration counts it (Gains) the gains move by one step at most on these parameter files, but the spreading-on 5 ps case at ss fell to 0.503 MHz in one start (model, runs/model/calibrated-step.md, which lists every row before and after). The reset KP_TRACK was therefore raised from 82 to 86 (attempt 7), and the rows are now (model, tests/cases/model schematic parameter files, runs/model/attempt-7.md):

| Case | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| spreading off, 5 ps | 1.235 to 1.295 | 1.220 to 1.270 | 1.194 to 1.277 |
| spreading off, 20 ps | 0.661 to 0.687 | 0.631 to 0.650 | 0.641 to 0.660 |
| spreading on, 5 ps | 0.563 to 0.629 | 0.550 to 0.626 | 0.543 to 0.638 |
| spreading on, 20 ps | 0.560 to 0.602 | 0.554 to 0.600 | 0.560 to 0.610 |
| bandwidth_mhz | 0.560 | 0.550 | 0.543 |
| peaking_db | 1.91 | 1.69 | 1.93 |

Every spreading-on case now lies in the window and the worst peaking is under the plan's 2 dB. The calibrated step matters most on the model bench's own file at ss (runs/model/ss-model-bench.params, band 53), where it is 118.866 kHz against the local slope's 101.25 kHz. There KP_TRACK 82 fell to 0.477 MHz, under the specification's 0.5 MHz, and KP_TRACK 86 gives 0.530 MHz, 2.07 dB, and a jitter of 2.721 ps deterministic and 2.714 ps with the measured device noise, against 2.959 ps with the local slope's gains (model, runs/model/calibrated-step.md and attempt-7.md). With spreading off the 20 ps case runs over the window's top at every corner, by up to 7 % at tt, and no single Kp holds both ends: at KP_TRACK 82 the spreading-on floor was missed at ss while the spreading-off 20 ps case at tt was already at 0.654 MHz.

Background gain calibration is not built (Loop logic, Background gain calibration). The block-correlation trim that was tried did not hold these rows at the slow and fast corners, a trim settled without a stimulus cannot bring the 5 ps and 20 ps cases together, and the block correlation running with spreading off took the 20 ps case down to 0.40 MHz (runs/model/threshold-dither-attempts.txt). It was taken out of the logic together with the model's options for it. The transfer still prints, for reference, the normalised correlation of successive half tap sums and of successive 12-cycle block sums over its measured cycles.

| Figure | From |
|---|---|
| range_low_ghz, range_high_ghz | the DCO bench: the lowest and highest of the band ends with the fine code at 0 and 1023 |
| band_overlap_mhz | the dco_bands bench; not printed with dco_tuning, which has bands 0, 31 to 33 and 63 only |
| bandwidth_mhz | transfer on the digital top, `--starts 8`: of the 32 sweeps (four cases, eight start cycles) the one nearest an end of 0.5 to 2 MHz |
| peaking_db | the same runs: the largest peaking of the 32 sweeps |
| jitter_ps | at ss only: jitter with spreading on, the loop's own pattern and every device noise source together |
| jitter_deterministic_ps | at ss only: the same run without device noise, for reference |
| bit_use_violations | bits |
| relock_bandwidth_spread_pct, relock_jitter_spread_pct | relock over the eight delay-line states |

| cold_lock_us, relock_us, triangle_error_ppm, ppr_db, monitor_error_pct | the digital scenarios, see Digital top |
| cold_lock_place_us, cold_lock_place_over_25us | coldplace, cold lock over the DCO's place within a count |

Every model row is preceded by a `#` line that lists the placeholder keys it depends on, and says so when the loop's band is an interpolated one. A digital row that is missing, or whose scenario fails, is printed as nan and the bench then ends with exit status 1. The model exits with status 3 when its run ended with every figure printed but some not finite, and 1 on a failed check or an error. A relock that the dropout scenario could not time within its record (status 3, relock_us = nan) is the one case printed as nan without failing the bench, so signoff judges that row alone as missing while the other rows still count.

The relock check's jitter comes from 80,000-cycle records. With the 20,000 cycles of the jitter scenario the spectrum holds 164 µs of edges, and the estimate scatters by 2 to 3 % rms between DCO start phases at the same state, which alone makes a spread of 6 to 8 % over eight states. At ss the 20,000-cycle spread was 7.4 % at start phase 0 and 7.1 % at 0.5, with the states in a different order, and the 80,000-cycle spread 1.9 % and 2.5 % (model, relock, ss schematic parameter file).

## Agreement with the ten-cycle transistor run

The loop bench runs 28 reference cycles on transistors from codes corrected by a held run of the same deck, with ref_in 300 ps late from its edge 16 on, and measures step_correction_ps on the DCO's own phase (a grid of T_ref / 26.6667 from the ref edge before the step, the clk_int lag at grid edge k · 26.6667, the lag ten cycles after the step less at the step, less ten cycles of the least-squares line through the six cycles before it). The tenstep scenario starts the model from that run's own state and takes exactly the same measure from its own ref and DCO edges:

```
build/bin/sscg_model tenstep --params FILE --coarse C --fine F --frequency-hz HZ --fine-gain-hz G \
    --kp-track KP --ki-track KI --iir 4 --dither 8 --stagger 1 --compensate 1 --offsets O1,O2,O3 \
    --start-edge-ps T --tap0-edge-ps E --step-ps 300 --step-cycle 16 --step-cycles 10 --drift-cycles 6 \
    --transistor-ps P
```

FILE comes from `scripts/model-bench params FILE` at the same corner (bias, buffer, refbuf and SAFF decks). C and F are the corrected codes, HZ the transistor run's mean DCO frequency over cycles 1 to 3 and T one of its clk_int rising edges there, before the fine code first moves. G is the search's fine gain, and the model's band C is made straight through (F, HZ) with slope G. O1 to O3 are each tap's place against tap 0 in whole DCO periods, as the bench's meter finds them. E is tap 0's first edge in the run (the meter's tap0_first_edge_s), and the model moves tap 0's first count by the whole DCO cycle, if any, that puts its own first edge nearest to it (tap0_release_shift_cycles, at most one either way, or the run fails). The gains, IIR shift and dither are those of the transistor deck. The scenario prints step_correction_ps with its drift, and step_agreement_pct = |model − transistors| / |transistors| × 100 against P.

The `lockphase` scenario asks whether a reference phase can start the ten-cycle run in lock. It starts the model from a transistor run's state, runs the ten-cycle run at every reference delay 10 ps apart over one DCO period, and takes the delay whose worst drift within 30 ps either side is least, compared to 0.05 ps a cycle, the middle of the longest run of equal ones. A rule that no delay meets fails. `--reference-delay-ps D` tells tenstep, whole and lockphase that the transistor run's reference came D later, so that its measured start edge stands D earlier against the model's reference. `--tap0-release-ps R` starts tap 0's first count on the first DCO edge R after its releasing ref edge instead of at the placeholders' threshold. hold0's fall less 158 ps fits the first counted edges of the tt, ss and ff records to within 40 ps (runs/loop-start-lock), and `--release-spread-ps 40` tries each delay at both ends of that window. Released so, no delay starts tt or ss in lock (best drifts -0.82 and -3.34 ps a cycle, ff -0.59), because a later reference also releases tap 0 later and the delay only chooses where within one DCO period tap 0 starts. The loop bench therefore runs at the reference's own phase, and the scenario stays as the record of that analysis (failure note on the start placed by the reference's phase).

The reference buffer's delay follows ref_in's edge, because its input is a Schmitt trigger: 444 ps from the 50 % point of the refbuf bench's 1 ns edge and 218 ps for the loop bench's 100 ps edge (schematic, tt). The model times ref as the loop bench drives ref_in, so the model bench runs the refbuf deck a second time at 100 ps and takes both buffer delays from that run. With the 1 ns figure the model's ref came 176 ps late against the loop deck's, every tap looked early, and the typical agreement was 111.8 % (failure note on the model's reference edge). With it mended, the model started from the typical run's state makes every SAFF decision and puts out every fine code that the transistors did, and agrees within 4.6 % (runs/loop-agreement). At ss and ff the starts of the records so far were still pulling in, and the model's codes part from the transistors' before the step (133.6 % and 86.3 %, runs/loop-bypass-try). `tenstep --table FILE` writes the run cycle by cycle in the loop bench's numbering, for a comparison with the transistor record. The model's own release of tap 0, 250 ps before the releasing ref edge (retime_delay_ps plus divider_sync_ps, both placeholders), matches the tt and ff records of the clean-clone CI run on 482e4f5, but at ss the transistors started one DCO edge later, every model tap sat a period early against ref, and the agreement was 129.8 %. With E the model repeats the ss record's decisions and codes through row 21 and agrees within 1.3 % (failure note on tap 0's release at the slow corner, runs/loop-agreement/slow-corner.md).

The SAFF's threshold follows the tap's edge. The saff deck drives d from an inverter, and there the cell is trimmed to 0 ps at tt, but in the loop the divider's output stage raises the tap in about 200 ps and the SAFF then calls a tap early only when it leads ref by about 40 ps. So the model bench runs a second deck, saff_loop_edge, whenever it runs the saff deck. It drives the SAFF from the divider cell with tap 0's loads, clocked with clk_int's edges from the cml2cmos bench, and finds the turning lead by bisection (−43.1 ps at tt, −58.4 ps at ss and −32.0 ps at ff, schematic). With the placeholder of 0 ps the model called a tap 26.7 ps ahead of ref early where the transistors called it late, and the typical agreement was 58.4 %. With the measured threshold the model repeats every decision and fine code of the tt and ss records and agrees within 2.1 % and 3.5 %. The ff record still parts at row 19 (19.9 %, as before), because the divider delay placeholders put every model tap 45 to 80 ps late there (failure note on the SAFF threshold, runs/loop-agreement/typical-corner.md).

The lock rise of the whole run with the product's lock detector comes from `whole` (coarse 32, fine 660, 112266 Hz/LSB, tests/cases/model/tt_schematic.params, logic with the corrected release). At the preload trial's 1599.97 MHz lock rises at ref_in edge 71 (1.185 µs) and stays high, with the 100 ps step and without it, from each of eight start phases and from the start edge at 20277 ps. That is the end of the detector's first whole 64-cycle window after the loop starts at edge 7. With the +354 ppm that the earlier transistor run showed, lock rises at edge 71 to 103 with the step and 71 to 87 without it over the eight start phases. A 300 ps step moves it one part of 16 cycles later, and 1000 ps to edge 135 (model, whole, tt).

## Tests

`make test-model` runs these tests, among others on the digital top, each sized to catch a factor of 2, a swapped sign or the wrong edge:

| Test | Known answer |
|---|---|
| divider count | on a constant-frequency DCO every count is 26 + mc periods, the first included, and a staggered tap counts at phase n + 0.495 |
| open-loop step | a 3 ns step leaves every tap early; with Ki 0 and the IIR bypassed the code sits 4 Kp below the preload and the DCO falls behind by (f0 − f) / f of a reference period a cycle, within 2 % |
| band integration | 10, 1.5 and 90 MHz sines integrate to A/√2 within 1 %, 0.5 and 200 MHz sines to under 2 % of A, a nan sample fails, and a 4 MHz wobble on DCO edges against the spreading grid gives A/√2 within 1 % |
| white FM | phase variance over 64 steps is a_white τ / 2 within 5 % |
| transfer figures | a first-order response gives its corner within 3 %, the largest point sets the peaking, a sweep that never falls gives nan |
| parameter failures | a missing key, a word for a number, a line without a value, inf, a key given twice, trailing text and a missing file each fail, and the program exits non-zero |
| bit use | no violation in 800 cycles spreading off and on, and a repeated bit is counted. A probe's exchange of two bits, one or two counts apart, is counted as an exchange, while two flipped equal bits, a single flipped bit and two exchanges three counts apart are violations |
| worst bandwidth | of 0.52, 1.3, 0.9 and 1.95 MHz the worst is 1.95 in either order, of three low ones the lowest in either order, and a nan case or no case gives nan |
| parameter writer | the typical figures give the refbuf delays (one from a long .meas name), SAFF resolution, the SAFF threshold from its deck on the divider's edge, clk_int duty, the DCO's start-up less the bias's and band 16 interpolated in 1/f², placeholders stay marked and ss takes its own, and the loop bench's partial run marks the start-up a placeholder; a start-up bench that did not run, printed no start-up time or started before the bias, a refbuf run without its second run at the loop bench's edge, a saff run without its deck on the divider's edge, a threshold bracket wider than 2 ps or turned round, a garbled figure, a missing figure, a bench that did not run, a repeated figure that disagrees, an unmarked placeholder and a missing placeholder file each fail |
| start in lock | a reference 250 ps late is the start edge 250 ps earlier, the chosen delay's start drift is within 1 ps a cycle and tenstep repeats it, a DCO 40 ps later gives a delay 40 ps later within 10 ps modulo a DCO period, tap 0 released a DCO period later puts its first edge a period later within 1 ps, and no start edge, a garbled or zero drift rule, a rule that no delay meets and a release spread without a release each fail |
| step correction | a DCO that falls behind 6 ps a cycle from the step on gives 60 ps over ten cycles within 0.2 ps, −60 ps the other way and 30 ps over five; a nan edge, too few cycles, a clock that stops and no clock each fail |
| triangle error | a DCO 100 ppm fast on the ideal triangle reads 100 ppm, eight cycles 300 ppm fast read 75 ppm in a 32-cycle window, the ideal reads 0; a nan phase and a record shorter than the window fail |
| peak power reduction | a tone gives 0 dB, half the record 1 MHz above and half below gives 3 dB, ten periods of the ideal triangle give 15.59 dB as a plain DFT of exactly those periods does (the lines at the turning points stand 3.4 dB above an even spread); a nan phase and a short record fail |
| relock time | a record 200 ps out until cycle 100 and 40 ps after, against a band of 30 to 50 ps before the dropout, settles at cycle 100, and the same a whole DCO period later; half a period off, −40 ps, 11 ps above or below the band and a triangle wobble of 150 ppm never settle, while 9 ps above or below and 50 ppm do; a drop of lock at cycle 300 moves it to 301, and a record that then ends at cycle 901 gives none; an empty record before or after, 599 cycles before, a nan phase and columns of unequal length fail; the worst of two cases is the later in either order, and nan when a case has none |
| lock rise | lock high from cycle 80 gives 80, a drop at 150 gives 151, a high run shorter than the hold or lock low at the end gives none; in `whole` a 1000 ps step makes lock rise later than a 100 ps step |
| ten-cycle scenario | a pinned band is straight with the given gain; at two start phases the 100 ps step makes the correction larger and the fine code lower than the same start without it; a start edge at 3 ns gives the start phase it came from and the same run; the `--table` rows are the loop bench's (row r is reference edge r + 1, with ref 50 ps plus the refbuf delay after the ramp starts and the 300 ps step from edge 16), the DCO at exactly 1.6 GHz from phase 0.2 lags by 3.4 / 1.6 GHz before the release and each row's tap sum comes from its own decisions, and a table that cannot be written fails; a table written from a model run started at phase 0.4 and +200 ppm is fitted back within 0.01 cycles and 10 ppm and gives that run's correction within 1 ps; a garbled table, a table that ends too soon, a table without a tap's column, a frequency without a fine gain, a garbled code and a start edge with a start phase each fail |
| tap 0's first edge | a transistor edge a period after the model's own moves tap 0 and tap 2 a period later (shift 1), a period before moves tap 0 a period earlier (−1), the model's own edge moves nothing, and an edge two periods away fails; through tenstep an edge 630 ps after the table's first tap 0 edge prints a shift of 1 and 630 ps before −1, while 1300 ps later, a garbled edge, an edge before time zero and an edge without a start edge fail |
| reset values | the digital top with no register write at all, spreading on, at ss locks within 25 µs and holds for 600 cycles; the monitor scenario with the chosen settings writes only the mode and the apply |
| spreading-off gain from eight starts | on the digital top at tt with spreading off, the answer to a 20 ps reference sine at 1.2 MHz (above the bandwidth, so in proportion to the loop gain) from start cycles 0 to 7 agrees within 1 dB; with the old reset dither it spreads over 2.0 dB |
| gains from the calibrated fine step | band 32 from 1.5312 to 1.6688 GHz holds 239.25 and 260.75 prescaler periods in a 150-cycle gate, so the counts are 239 and 261 and the step 22 × 6.4 MHz / 1023 = 137.634 kHz; about the preload (fine 500) the curve rises 300 kHz a code. At 480 kHz and 1750 Hz the model must give kp_track 56, ki_track 52 and the feed 613800 / 22 = 27900; the local slope would give 26, counts by floor 58 and no rounding 57. A band whose ends lie within one count fails |
| spreading-off bandwidth from two starts (listed miss) | the first form of the start test: the spreading-off bandwidth at 5 and 20 ps from two start cycles within 5 %. It failed at 5 ps (1.208 against 1.276 MHz, model, tt), where the DCO's start phase alone moves the figure by about 3 %, so it prints a MISS line and is not counted. With the calibrated fine step it passes at tt and prints a pass line, and it stays listed |

## Results

### Model bench at the three corners

The bench's own output is kept in runs/model/bench-tt.txt, bench-ss.txt and bench-ff.txt. All loop figures are from the model on the corner's schematic block benches, with the placeholders listed above. These bench runs predate the calibrated fine step and attempt 7's reset Kp and were not made again with them.

| Figure | tt | ss | ff |
|---|---|---|---|
| range_low_ghz | 1.4055 | 1.3192 | 1.4780 |
| range_high_ghz | 1.8307 | 1.7459 | 1.8858 |
| bandwidth_mhz | 0.535 | 0.530 | 0.525 |
| peaking_db | 1.05 | 1.44 | 1.23 |
| jitter_ps (ss only) | | 3.47 | |
| jitter_deterministic_ps | | 2.70 | |
| bit_use_violations | 0 | 0 | 0 |
| relock spread of bandwidth and jitter (%) | 3.68, 3.06 | 3.62, 1.68 | 1.43, 8.34 |
| CPU time of the bench (min) | 12.8 | 10.3, stopped | 11.4, stopped |

At ss and ff the bench stops in stage one, so sign-off reports every model row there as not measured. run-deck counts any "failed" in a deck's log as a failed run. At ss noise_refbuf and noise_saff reach one of their operating points only through ngspice's transient operating point (gmin and source stepping fail), and at ff noise_refbuf logs "Dynamic gmin stepping failed" before true gmin stepping succeeds. The ss and ff columns above come from the same stage-one figures with the noise decks' own sign-off figures at that corner, run by hand through scripts/model-params and the model (runs/model/hand-ss.txt and hand-ff.txt, with their parameter files beside them). At ff the jitter with spreading on would be 5.62 ps, because the ISF bench gave a_flicker = 2.8 × 10⁹ rad² Hz² there before the tail filter, a hundred times the typical value.

With the redesigned DCO merged, the bench runs dco_bands in place of dco_tuning, and at tt it stops there after 16.6 CPU-minutes (runs/model/bench-tt-bands.txt). The run of band 55 at fine 1023 ends in "timestep too small" at a bank switch's body node, so the deck prints an empty f_c55_1023 and run-deck fails it. Even when it runs through, dco_bands takes 14 to 18 minutes a corner, so the bench with it and the ISF deck (6 minutes) is about 25 CPU-minutes a corner, twice its budget. On the band bench's own typical figures (an earlier hand run of the deck) the fine step at the preload is 125.6 kHz and the model's worst bandwidth falls to 0.484 MHz, in the 5 ps spreading-on case, under the specification's 0.5 MHz (model, transfer, tt, not a bench run).

The measured noise makes the jitter row worse. The DCO's white FM from the ISF bench is 238 rad² Hz at tt and 410 at ss, against the 6.3 and 25 of the placeholders, and it alone adds about 1.5 ps in quadrature at tt. With every measured source the total with spreading on is 3.19 ps at tt and 3.47 ps at ss, against the specification's 2.5 ps (model, jitter, schematic noise benches). These DCO figures are from the DCO before the 0.44 MHz low-pass on its tail gate, when the bias block's noise reached the tank through the mirror. With the filter, the ISF bench gives a_white = 0.78 rad² Hz at tt and 6.5 at ss, below the placeholders, and a_flicker = 3.5 × 10³ and 6.9 × 10⁶ rad² Hz² (2.9 × 10⁸ at ff), with 89 fs and 337 fs of free-running jitter from 1 to 100 MHz (schematic, dco_isf bench). The model has not been run again with them.

### Replay of the typical transistor run

The transistor run was made with the logic as it was before the release correction (failure note on tap offsets that changed from one release to the next). The present tap_control takes one DCO period out of tap 2's first two counts after its release in that run, so the model's tap 2 sits one DCO period earlier against tap 0 than the transistors' did, and no start phase and frequency offset can fit that. The fit misses the ten tap errors of cycles 4 to 7 by 245 ps rms (start phase 0.387 cycles, −1056 ppm), and the model repeats the fine code of 12 of the 79 cycles, cycles 0 to 9 and two later ones, with up to 24 LSB between the two (model, replay, tt, commit 1e0d164, runs/model/replay-tt.txt). The replay drives the core's ports, and none of them turns the correction off in FIR mode, so the replay cannot undo it. The transistor run has to be made again with the present logic before the replay checks the model again.

On a copy of the tree whose tap_control leaves every correction at zero, the replay prints the older model's record line for line (runs/model/replay-tt-before-release-correction.txt, made by runs/model/replay-before-release-correction). Only the fine step differs, 112.61 kHz from the calibration's counts against the local slope's 115.42 kHz, and the replay does not use it because its gains are given in sixteenths and 4096ths and its feed is zero. The rest of this section is from that copy.

Fitted on the ten tap errors of cycles 4 to 7 (before the first update): a DCO start phase of 0.314 cycles and a frequency offset of +378 ppm against the preload trial's 1.6 GHz − 18.75 ppm, with 0.6 ps rms residual. The offset agrees with the DCO period seen in the run's own tap errors (about +400 ppm at code 660), so the preload trial on the analog top did not hold in the closed loop.

With the SAFF threshold of the saff bench (0 ps at tt) the model repeats the fine code of 41 of the 79 cycles, every one of cycles 0 to 25, and stays within 3 LSB after that. The first miss is a cycle where three taps came 19 ps before the reference at the divider output and the transistors still read them late. With a threshold of −15 to −20 ps the match is 62 of 79 and the first miss moves to cycle 32. So in the loop the SAFFs decide about 15 to 20 ps before the ref node's edge, as measured between those two nodes, which the saff bench does not see. The parameter files keep the bench's threshold.

### Loop settings

Seven attempts are recorded in runs/model/attempt-1.md to attempt-7.md. Attempts 1 to 5 were judged on the core, attempts 6 and 7 on the digital top over eight start cycles. Attempts 1 to 6 scaled the gains by the fine curve's local slope, attempt 7 by the calibrated fine step. All figures are from the model at the three schematic corners, noiseless for the transfer, with the triangle driven by the model when spreading is on.

| Attempt | Release, stagger | Kp, Ki (Hz), IIR, dither | Bandwidth, lowest to highest (MHz) | Worst peaking (dB) | Jitter at ss, spreading on (ps) | Relock spread, bandwidth and jitter (%) |
|---|---|---|---|---|---|---|
| 1 | as built, none | 392 k, 1750, 3, 25 | 0.640 to 2.375 | 4.57 | 6.45 deterministic, 6.66 total | nan, 91 |
| 2 | corrected, taps 1 and 3 | 392 k, 1750, 4, 8 | 0.405 to 1.142 | 1.94 | 2.23 deterministic, 2.27 total | 6.1, 5.8 |
| 3 | corrected, taps 1 and 3 | 480 k, 1750, 4, 8 | 0.528 to 1.290 | 1.54 | 2.70 deterministic, 2.72 total | 3.7, 8.2 |
| 4 | corrected, taps 1 and 3 | 621 k, 441, 5, 8 | 0.488 to 0.982 | 3.55 | 1.81 deterministic, 1.89 total | 5.5, 5.5 |
| 5 | corrected, taps 1 and 3 | 470 k, 1750, 4, 10 | 0.515 to 1.184 | 1.33 | 2.64 deterministic, 2.67 total | 0.4, 4.9 |
| 6 | corrected, taps 1 and 3, threshold dither over T/6 with spreading off | 480 k, 1750, 4, 8, as reset values | 0.529 to 1.276 (digital top, eight starts) | 2.24 | as attempt 3 | 3.4, 1.3 |
| 7 | as attempt 6 | 504.4 k, 1741.2, 4, 8, as reset values | 0.543 to 1.295 (digital top, eight starts) | 1.93 | 2.86 deterministic, 2.97 total | 2.0, 2.1 |

Totals use placeholder device noise. Attempt 1 is the first closed loop's settings and repeats the figures of row D1 of the design review (8.5 ps with spreading off, 2.2 MHz and 4.6 dB at 5 ps). The corrected release and the stagger take the deterministic jitter from 6.4 to 2.2 ps at the same gains, but the bandwidth with spreading on falls to 0.41 MHz. Raising Kp to hold 0.52 MHz brings the jitter back to 2.7 ps. A slower IIR pole (attempt 4) gets 1.9 ps at 0.52 MHz, but its pole is under the bandwidth and the spread-on cases peak at 3.2 to 3.6 dB at tt and ff. A sweep of Kp, Ki and dither at IIR shift 4 (attempt 5 is its best point) found no setting that held 0.52 MHz with less than 2.56 ps.

The settings chosen were those of attempt 3: corrected release, T/2 stagger on taps 1 and 3, Kp 480 kHz and Ki 1750 Hz per unit of tap sum (kp_track 67, 68 and 73 and ki_track 62, 63 and 68 at tt, ss and ff by the local slope), IIR shift 4 and dither shift 8. They held every case above 0.52 MHz and under 1.6 dB at every corner. Attempt 7 keeps them but for the gains, now the reset registers KP_TRACK 86 and KI_TRACK 76 (504.4 kHz and 1741.2 Hz), which the calibrated fine step puts in force as kp_track 72, 72 and 76 and ki_track 63, 63 and 67 at tt, ss and ff. The jitter row is not met: the best figure with the bandwidth floor held is 2.72 ps at the slow corner with spreading on (model, placeholder noise), against 2.5 ps. With attempt 7 it is 2.97 ps on the tests/cases file (placeholder noise) and 2.71 ps on the model bench's file with the measured device noise (failure note on the gains scaled by the local slope). Two limits of the loop window are missed as well. The spread-off 5 ps case runs at 1.2 to 1.3 MHz, over the 0.64 MHz top of the window though inside the specification's 2 MHz, and the jitter spread over the eight release states is 8 %, of the order of the estimate's own scatter between DCO start phases (6 % spreading off).

For comparison, FIR mode off (every tap on mc[0], where the release as built already gives the same offsets at every start) with the stagger, Kp 280 kHz and dither shift 10 reaches 2.45 ps deterministic and 2.49 ps with placeholder noise at ss with spreading on, at 0.524 MHz and 2.7 dB, but its floor falls to 0.519 MHz at tt and 0.491 MHz at ff (model, runs/model/fir-off-ss.txt). At matched bandwidth the four-tap FIR buys little over four taps on one bit here, because the jitter is set by the threshold steps and the loop's response to them, not by the modulator's noise.

Where the jitter comes from: almost all of it is deterministic, 1.9 ps in 1 to 2 MHz and 1.9 ps in 2 to 5 MHz, with 0.4 ps above 5 MHz (model, ss, spreading on, attempt 3). The detector's thresholds sit in steps of a sixth of a DCO period (104 ps) with the stagger, and the loop's bang-bang response to those steps is a wander just above the bandwidth. The placeholder device noise adds about 0.3 ps in quadrature. The levers left are in the logic: a modulator dither larger than ±2^-8 (sigma_delta clamps dither_shift at 8), a second filter pole near 1.5 MHz that cuts 1 to 5 MHz without the phase lag of IIR shift 5, and the background gain calibration, which would let the spread-off and spread-on modes run at the same bandwidth.

The chosen detector needs work outside the model. The stagger needs the analog top to retime taps 1 and 3 on the other clk_int edge and a clk_int duty row of 50 ± 1.5 %. The cml2cmos notes record 47.5 % at clk_int at ss, 1.71 V, −40 °C (schematic), outside that row. The corrected release is now in the logic, which flips tap k's mc over its first k counts after a release.

### Model checks

Each tap used each modulator bit exactly once: 0 violations in 23,956 captures at ss, spreading off and on (model, bits). With the release as built the eight delay-line states give 3.9 to 8.6 ps and 0.40 to 2.1 MHz, two with no −3 dB point in the sweep (model, relock, ss, attempt 1), which is the fault of row D3 of the design review. With the corrected release the bandwidth spread is 3.7 % and the jitter spread 8.2 % (attempt 3). With the logic's own correction and the gains of attempt 7 the bandwidth spread is 1.08, 2.01 and 2.27 % and the jitter spread 2.56, 2.10 and 1.24 % at tt, ss and ff, with no bit-use violation at any corner (model, runs/model/attempt-7.md).

### Digital top at the three corners

The cold row is from the present logic (acquisition by the first swing's mean, start code with the bow, runs/model/cold-place.md) on the schematic parameter files of tests/cases/model with dco_startup_ns set to the start-up deck's figures less the bias's (2.24, 3.02 and 1.58 µs). The triangle, peak power reduction and monitor rows are from the logic before the first swing's count went to 128 cycles, on the same files as they stand. The relock rows are from runs/model/run-rows with the logic at its reset values of attempt 7 (model, tt's band values placeholders, runs/model/attempt-7.md and relock-e5.md).

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| cold_place_worst_us (worst of 101 places) | 23.2 | 24.5 | 22.8 | 25 |
| relock_us (worst of eight) | no figure, 2 of 8 cases settle | no figure, 2 of 8 | no figure, 2 of 8 | 3 |
| triangle_error_ppm (feed 20 % low and high) | 252.2 | 243.6 | 194.8 | 500 |
| ppr_db | 15.98 | 15.94 | 15.91 | 10, 15 stretch |
| monitor_error_pct | 0.0098 | 0.0098 | 0.0196 | 0.05 |
| relock_bandwidth_spread_pct (core, eight release states) | 1.08 | 2.01 | 2.27 | 5 |
| relock_jitter_spread_pct (core, 80,000 cycles) | 2.56 | 2.10 | 1.24 | 5 |

Under the relock rule above, the two spreading-off cases that settle (dropout phases 2 and 3) do so 1.267 µs after the return at every corner, when lock rises, and the other six never do within the record. They fail the same rule on the same run without the dropout, from the cycle of the stop, and after the return the 32-cycle mean phase stays within 33 ps of that run's from cycle 200 on (phase 0, every corner). So the rule judges the loop's own course rather than its recovery. With spreading off the band before the dropout is 11 to 12 ps wide where it fails, and the undisturbed loop drifts 66 to 76 ps below it. With spreading on the 32-cycle mean phase carries the tracking error of the triangle, whose 600 cycles before the dropout (0.3 of a period) span about 300 ps, and the undisturbed loop goes 230 to 243 ps above that (model, runs/model/relock-e5.md). At the earlier reset values (KP_TRACK 82, scaled by the local slope), the 20 ps rule let 7, 6 and 5 of the eight cases settle at tt, ss and ff, and cold lock, the triangle error and the peak power reduction were 21.0, 22.5 and 20.5 µs, 213.4, 239.9 and 207.5 ppm and 15.82, 15.95 and 15.77 dB.

Before the threshold dither and the new reset values (runs/model/digital-top-schematic.txt) cold lock took 20.8, 21.1 and 22.7 µs and 3, 5 and 5 of the eight relock cases settled.

Lock is back within 1.27 to 1.80 µs of the reference's return in every relock case at every corner. Under the earlier 20 ps rule the DCO phase often did not settle within 20 ps of the undisturbed run (model, dropout, runs/model/relock-pull-in.txt). Where it settled, it did so 1.27 to 3.78 µs after the return. The realignment leaves the loop up to a DCO period from the point it settles on, which it slews out at about 9 ps a cycle (the integral is held meanwhile, so it no longer overshoots), and after that the two runs drift apart by ±20 to ±40 ps over hundreds of cycles (failure note on relock after the realignment). Before the threshold dither, with spreading off most cases never settled in the record, because the loop came back to a different point among the detector's threshold steps (runs/model/relock-20ps.txt). In one ff case (spreading on, dropout at cycle 5500) the taps are released within 52 ps of the old phase, and the loop then slews about 900 ps in 100 cycles before creeping back (runs/model/digital-top-experiments.txt). The release timing keys (retime_delay_ps, divider_sync_ps) are still placeholders, so these cases should be run again once the divider bench measures them. The monitor counts 3413 (ss) or 3414 against 3413.3, one count being 0.029 %.

With spreading off, the lock detector's toggle rule held lock back until about 35 µs, because the FIR keeps the outer taps beyond the loop's own wander at a fixed fraction of 2/3. The rule now holds only while the fraction moves (failure note on the lock detector's toggle rule with spreading off).

### Loop scenarios on the digital top

`--logic digital` runs the loop scenarios (transfer, jitter, bits, step) on the digital top in bypass. The preloads, gains, IIR shift and dither are written as registers, the span preload equals the gain reference so that the gains in force are the registers, the loop starts in the tracking gear, and the feed gain in force is set to the model's 60 MHz × 64 / fine step once the top has scaled it (the background trim then runs as in the product). The relock, tenstep, whole and replay scenarios stay on the core, because they preset the delay line or count cycles from reset.

At ss the jitter with spreading on is 2.735 ps deterministic on the top against 2.703 ps on the core, and the bit-use check finds no violation in 23,404 captures. The spreading-on bandwidths agree within 0.07 MHz at every corner, but the spreading-off ones do not: with 20 ps the top gives 0.416, 0.307 and 0.287 MHz at tt, ss and ff against 0.610, 0.596 and 0.636 on the core, because with a fixed fraction the loop keeps an operating point that depends on the cycle it started on (failure note on the spreading-off bandwidth's dependence on the start). The bandwidth and peaking rows are now judged on the top over eight start cycles (Model bench).

