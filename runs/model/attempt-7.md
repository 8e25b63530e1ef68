# Loop settings, attempt 7

With the fine step taken as the calibration counts it (calibrated-step.md), the spreading-on 5 ps case at ss fell to 0.503 MHz in one of its eight start cycles, under the loop's window of 0.52 to 0.64 MHz. Attempt 7 raises the reset value of KP_TRACK from 82 to 86 and keeps KI_TRACK at 76, with everything else as in attempt 6 (corrected release in the logic, T/2 stagger on taps 1 and 3, IIR shift 4, dither shift 8, threshold dither over T/6 with spreading off).

In hertz per unit of tap sum at the gain reference step of 93.84 kHz (15 counts over the fine range), the registers are Kp 504.4 kHz and Ki 1741.2 Hz. The model is given them that way (`--kp-hz 504400 --ki-hz 1741.2`), so that it writes the same gains in bypass as the calibration puts in force from the registers, R × 15 / span.

Every figure below is from the loop model on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params, with runs/model/run-rows (every model row of the model bench's stage two), the relock row by the rule of the model's documentation. Raw output: attempt-7-tt.txt, attempt-7-ss.txt and attempt-7-ff.txt.

```
runs/model/run-rows build/bin/sscg_model tests/cases/model/C_schematic.params C OUT \
    --stagger 1 --kp-hz 504400 --ki-hz 1741.2 --iir 4 --dither 8 --threshold 2
```

## Choice of Kp

Kp was chosen on the slowest case, the spreading-on 5 ps transfer at ss, from three candidates run with Ki at 1750 Hz (ki_track 64 in force at ss, raw output attempt-7-candidates-ss.txt). KP_TRACK 86 leaves the lowest of the 32 sweeps 4 % over the floor while the spreading-on cases stay under 0.64 MHz.

| KP_TRACK | kp_track in force at ss | Lowest bandwidth (MHz) | Spreading on, highest (MHz) | Spreading off 20 ps, highest (MHz) | Worst peaking (dB) |
|---|---|---|---|---|---|
| 85 | 71 | 0.529 | 0.620 | 0.642 | 1.74 |
| 86 | 72 | 0.543 | 0.611 | 0.649 | 1.80 |
| 88 | 73 | 0.547 | 0.636 | 0.658 | 2.23 |

## Settings as the logic gets them

| Corner | Band, fine | Fine step (kHz) | kp_track (1/16 LSB) | ki_track (1/4096 LSB) | Feed (1/64 LSB) |
|---|---|---|---|---|---|
| tt | 32, 660 | 112.610 | 72 | 63 | 34100 |
| ss | 51, 519 | 112.610 | 72 | 63 | 34100 |
| ff | 20, 498 | 106.354 | 76 | 67 | 36106 |

## Phase transfer over eight start cycles

| Corner | Spreading off, 5 ps (MHz) | Spreading off, 20 ps (MHz) | Spreading on, 5 ps (MHz) | Spreading on, 20 ps (MHz) | bandwidth_mhz | peaking_db |
|---|---|---|---|---|---|---|
| tt | 1.235 to 1.295 | 0.661 to 0.687 | 0.563 to 0.629 | 0.560 to 0.602 | 0.560 | 1.91 |
| ss | 1.220 to 1.270 | 0.631 to 0.650 | 0.550 to 0.626 | 0.554 to 0.600 | 0.550 | 1.69 |
| ff | 1.194 to 1.277 | 0.641 to 0.660 | 0.543 to 0.638 | 0.560 to 0.610 | 0.543 | 1.93 |

The worst peaking is in the spreading-on 5 ps case at every corner.

## Jitter at ss, spreading on

2.861 ps deterministic and 2.973 ps with the placeholder device noise of the parameter file, against 2.632 and 2.757 ps at KP_TRACK 82 with the calibrated step (calibrated-step.md).

## Other rows

| Row | tt | ss | ff |
|---|---|---|---|
| cold_lock_us (worst of sixteen) | 21.019 | 22.452 | 20.502 |
| relock_us (worst of eight) | nan | nan | nan |
| triangle_error_ppm | 236.4 | 246.6 | 221.0 |
| ppr_db | 15.83 | 15.89 | 15.83 |
| monitor_error_pct | 0.0098 | 0.0098 | 0.0195 |
| relock_bandwidth_spread_pct, relock_jitter_spread_pct (core) | 1.08, 2.56 | 2.01, 2.10 | 2.27, 1.24 |
| bit_use_violations | 0 | 0 | 0 |

relock_us is nan at every corner under the new relock rule, which relock-e5.md explains.

## On the model bench's parameter file at ss

On runs/model/ss-model-bench.params (band 53, fine step 118.866 kHz from counts 241 and 260, measured device noise) the same settings give kp_track 68 and ki_track 60 in force and these rows (raw output attempt-7-bench-params-ss.txt):

| Row | KP_TRACK 82 | KP_TRACK 86 |
|---|---|---|
| bandwidth_mhz | 0.477 | 0.530 |
| peaking_db | 1.32 | 2.07 |
| spreading off, 5 ps (MHz) | 1.085 to 1.150 | 1.137 to 1.180 |
| spreading off, 20 ps (MHz) | 0.546 to 0.563 | 0.560 to 0.580 |
| spreading on, 5 ps (MHz) | 0.477 to 0.608 | 0.530 to 0.610 |
| spreading on, 20 ps (MHz) | 0.502 to 0.557 | 0.530 to 0.579 |
| jitter_deterministic_ps | 2.561 | 2.721 |
| jitter_ps (measured noise) | 2.615 | 2.714 |
| relock_bandwidth_spread_pct, relock_jitter_spread_pct | 3.52, 2.68 | 2.72, 1.60 |
| triangle_error_ppm | 182.5 | 176.0 |

Here every case of attempt 7 lies in the window of 0.52 to 0.64 MHz, the lowest at 0.530 MHz, and the peaking is just over the plan's 2 dB. With the gains of the local slope, 14 % higher than the calibration sets them, this file gave 2.959 ps (calibrated-step.md), the 2.96 ps of the last sign-off run.

## Result

The bandwidth row is back inside 0.52 to 0.64 MHz at every corner (0.543 to 0.560 MHz) and the worst peaking is under 2 dB (1.69 to 1.93 dB) on the tests/cases files. On the model bench's file at ss the row is 0.530 MHz with 2.07 dB and 2.71 ps. Every spreading-on case lies within the window. With spreading off the 20 ps case now runs at 0.631 to 0.687 MHz, over the window's top at all three corners (at KP_TRACK 82 only tt was over it, at 0.654 MHz), and the 5 ps case at 1.19 to 1.30 MHz as before. No single Kp holds both ends: at KP_TRACK 82 the spreading-on 5 ps case at ss was already under the floor while the spreading-off 20 ps case at tt was over the top. The jitter row at ss moves from 2.76 to 2.97 ps (placeholder noise), further from the specification's 2.5 ps.
