# Model rows with the calibrated fine step

The model used to scale Kp, Ki and the two-point feed by the fine curve's slope over ±8 codes around the preload. The product's calibration scales them by the whole fine range instead, counted as prescaler edges (DCO / 16) in two 150-cycle gates at fine 0 and fine 1023 (Design review, review of the corners work, E1). The model now takes its fine step that way, from the parameter file's frequencies at fine 0 and 1023 of the preload band, each count rounded to a whole number: step = (count(1023) − count(0)) × 16 × 60 MHz / (150 × 1023).

Every model row of the model bench's stage two was run with the loop settings of the logic's reset values (`--stagger 1 --kp-hz 480000 --ki-hz 1750 --iir 4 --dither 8 --threshold 2`, with `--compensate 0` on the core) on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params. The script is runs/model/run-rows, once with the model built from the branch's starting commit 0064946 (before) and once with the calibrated step (after, commit 87d08e4, still with the 20 ps relock rule). The bandwidth and peaking rows are the transfer on the digital top in bypass over eight start cycles, noiseless, and the jitter row is at ss alone with spreading on. Raw output: calibrated-step-before-{tt,ss,ff}.txt and calibrated-step-after-{tt,ss,ff}.txt.

## Gains in force

| Corner | Band, fine | Fine step before (kHz, local) | Counts at fine 0 and 1023 | Fine step after (kHz) | kp_track before, after | ki_track before, after | Feed (1/64 LSB) after |
|---|---|---|---|---|---|---|---|
| tt | 32, 660 | 115.42 | 239, 257 | 112.610 | 67, 68 | 62, 64 | 34100 |
| ss | 51, 519 | 112.98 | 241, 259 | 112.610 | 68, 68 | 63, 64 | 34100 |
| ff | 20, 498 | 105.79 | 242, 259 | 106.354 | 73, 72 | 68, 67 | 36106 |

On these parameter files the whole-range step is within 3 % of the local slope, so the gains move by one step at most. The review's 14 % at ss (101.25 against 117.6 kHz) is on the model bench's own parameter file, whose band 53 is curved more.

## Rows

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bandwidth_mhz | 0.531 | 0.538 | 0.529 | 0.503 | 0.530 | 0.535 |
| peaking_db | 2.17 | 2.01 | 2.24 | 1.92 | 2.04 | 1.74 |
| spreading off, 5 ps (MHz) | 1.199 to 1.276 | 1.217 to 1.287 | 1.175 to 1.242 | 1.182 to 1.240 | 1.184 to 1.253 | 1.175 to 1.251 |
| spreading off, 20 ps (MHz) | 0.630 to 0.640 | 0.636 to 0.654 | 0.609 to 0.627 | 0.608 to 0.624 | 0.620 to 0.644 | 0.622 to 0.638 |
| spreading on, 5 ps (MHz) | 0.555 to 0.612 | 0.544 to 0.599 | 0.529 to 0.590 | 0.503 to 0.591 | 0.530 to 0.611 | 0.536 to 0.588 |
| spreading on, 20 ps (MHz) | 0.531 to 0.577 | 0.538 to 0.584 | 0.539 to 0.584 | 0.525 to 0.578 | 0.541 to 0.590 | 0.535 to 0.588 |
| jitter_deterministic_ps (ss, spreading on) | | | 2.703 | 2.632 | | |
| jitter_ps (ss, spreading on, placeholder noise) | | | 2.718 | 2.757 | | |
| bit_use_violations | 0 | 0 | 0 | 0 | 0 | 0 |
| relock_bandwidth_spread_pct | 3.15 | 4.53 | 3.37 | 4.35 | 4.54 | 2.63 |
| relock_jitter_spread_pct | 2.03 | 2.78 | 1.28 | 1.67 | 1.75 | 1.61 |
| cold_lock_us | 21.019 | 21.019 | 22.452 | 22.452 | 20.502 | 20.502 |
| relock_us (20 ps rule) | nan | nan | nan | nan | nan | nan |
| triangle_error_ppm | 213.4 | 213.4 | 239.9 | 239.9 | 207.5 | 207.5 |
| ppr_db | 15.82 | 15.82 | 15.95 | 15.95 | 15.77 | 15.77 |
| monitor_error_pct | 0.0098 | 0.0098 | 0.0098 | 0.0098 | 0.0195 | 0.0195 |

The digital scenarios (cold, dropout, spread, monitor) do not change, because there the logic's own calibration sets the gains from the registers, as before. The loop scenarios move by one gain step and by the feed. At ss the spreading-on 5 ps case now falls to 0.503 MHz in one of its eight starts, under the loop's window of 0.52 to 0.64 MHz though inside the specification's 0.5 MHz, so the reset gains were chosen again (attempt-7.md). The worst peaking falls at every corner, to 1.74 to 2.01 dB.

## On the model bench's parameter file at ss

The review's figures come from the model bench's own parameter file at ss (runs/model/ss-model-bench.params, band 53 from the dco_bands bench, measured device noise). The same rows were run on it with the same script, before and after (raw output calibrated-step-bench-params-before-ss.txt and calibrated-step-bench-params-after-ss.txt). There the preload is coarse 53, fine 531, the counts at fine 0 and 1023 are 241 and 260 (240.8 and 259.6 periods), and the fine step goes from 101.25 kHz by the local slope to 118.866 kHz, against the review's 117.6 kHz without the rounding of the counts.

| Row | before | after |
|---|---|---|
| kp_track, ki_track in force | 76, 71 | 65, 60 |
| bandwidth_mhz | 0.577 | 0.477 |
| peaking_db | 2.20 | 1.32 |
| spreading off, 5 ps (MHz) | 1.187 to 1.241 | 1.085 to 1.150 |
| spreading off, 20 ps (MHz) | 0.603 to 0.624 | 0.546 to 0.563 |
| spreading on, 5 ps (MHz) | 0.577 to 0.641 | 0.477 to 0.608 |
| spreading on, 20 ps (MHz) | 0.588 to 0.611 | 0.502 to 0.557 |
| jitter_deterministic_ps | 2.996 | 2.561 |
| jitter_ps (measured noise) | 2.959 | 2.615 |
| relock_bandwidth_spread_pct, relock_jitter_spread_pct | 4.25, 2.24 | 3.52, 2.68 |

At the reset Kp of 480 kHz the bandwidth falls under the specification's 0.5 MHz on this file, which is the loop that was built. The digital rows (cold lock 21.369 µs, triangle error 182.5 ppm, peak power reduction 15.85 dB, monitor 0.0196 %) do not change.
