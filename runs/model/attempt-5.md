# Loop settings, attempt 5

As attempt 3 with Kp 470 kHz and dither shift 10, the best of a sweep of Kp 460 to 500 kHz, Ki 0 and 1750 Hz and dither shifts 8 to 10 at IIR shift 4 (slow corner, spreading on).

Every figure below is from the loop model (runs/model/run-attempt), on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params. The spread-on cases have the triangle driven by the model, because the logic has no triangle or two-point feed yet. Device-noise values are placeholders, and every figure that uses them says so.

Command, from the project's root:

```
runs/model/run-attempt 5 --compensate 1 --stagger 1 --kp-hz 470000 --ki-hz 1750 --iir 4 --dither 10
```

Raw output: runs/model/attempt-5.txt.

## Settings as the logic gets them

| Corner | Preload coarse, fine | Fine step (kHz) | kp_track (1/16 LSB) | ki_track (1/4096 LSB) |
|---|---|---|---|---|
| tt | 32, 660 | 115.42 | 65 | 62 |
| ss | 51, 519 | 112.98 | 67 | 63 |
| ff | 20, 498 | 105.79 | 71 | 68 |

## Phase transfer, noiseless

| Corner | Spreading | Stimulus | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| tt | off | 5ps | 1.184 | 0.98 |
| tt | off | 20ps | 0.755 | 0.73 |
| tt | on | 5ps | 0.515 | 1.21 |
| tt | on | 20ps | 0.544 | 1.15 |
| ss | off | 5ps | 1.169 | 1.33 |
| ss | off | 20ps | 0.751 | 0.78 |
| ss | on | 5ps | 0.592 | 1.14 |
| ss | on | 20ps | 0.560 | 1.18 |
| ff | off | 5ps | 1.178 | 0.95 |
| ff | off | 20ps | 0.753 | 0.72 |
| ff | on | 5ps | 0.626 | 1.12 |
| ff | on | 20ps | 0.563 | 1.12 |

## Jitter, 1 to 100 MHz, from the DCO's own edges

Deterministic figures come from noiseless runs. A source's run has that source alone on top of the deterministic pattern, and its share is the quadrature difference from the noiseless run (negative where the run came out lower, which is the scatter of the estimate).

| Corner | Spreading | Figure | ps rms |
|---|---|---|---|
| tt | off | deterministic | 3.238 |
| tt | off | deterministic, 1 to 2 MHz | 2.687 |
| tt | off | deterministic, 2 to 5 MHz | 1.773 |
| tt | off | deterministic, 5 to 10 MHz | 0.295 |
| tt | off | deterministic, 10 to 20 MHz | 0.153 |
| tt | off | deterministic, 20 to 100 MHz | 0.092 |
| tt | on (triangle driven by the model) | deterministic | 2.671 |
| tt | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.819 |
| tt | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.915 |
| tt | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.357 |
| tt | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.149 |
| tt | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.078 |
| ss | off | deterministic | 3.407 |
| ss | off | deterministic, 1 to 2 MHz | 2.921 |
| ss | off | deterministic, 2 to 5 MHz | 1.720 |
| ss | off | deterministic, 5 to 10 MHz | 0.301 |
| ss | off | deterministic, 10 to 20 MHz | 0.149 |
| ss | off | deterministic, 20 to 100 MHz | 0.093 |
| ss | off | with dco white alone (placeholder noise), share 0.564 | 3.454 |
| ss | off | with dco flicker alone (placeholder noise), share -0.846 | 3.301 |
| ss | off | with refbuf alone (placeholder noise), share -0.733 | 3.328 |
| ss | off | with saff alone (placeholder noise), share -0.475 | 3.374 |
| ss | off | with divider alone (placeholder noise), share -0.437 | 3.379 |
| ss | off | total, every source (placeholder noise) | 3.513 |
| ss | on (triangle driven by the model) | deterministic | 2.636 |
| ss | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.763 |
| ss | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.919 |
| ss | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.361 |
| ss | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.151 |
| ss | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.079 |
| ss | on (triangle driven by the model) | with dco white alone (placeholder noise), share 0.748 | 2.740 |
| ss | on (triangle driven by the model) | with dco flicker alone (placeholder noise), share 0.472 | 2.678 |
| ss | on (triangle driven by the model) | with refbuf alone (placeholder noise), share -0.543 | 2.580 |
| ss | on (triangle driven by the model) | with saff alone (placeholder noise), share 0.330 | 2.657 |
| ss | on (triangle driven by the model) | with divider alone (placeholder noise), share 0.305 | 2.654 |
| ss | on (triangle driven by the model) | total, every source (placeholder noise) | 2.665 |
| ff | off | deterministic | 3.178 |
| ff | off | deterministic, 1 to 2 MHz | 2.647 |
| ff | off | deterministic, 2 to 5 MHz | 1.727 |
| ff | off | deterministic, 5 to 10 MHz | 0.298 |
| ff | off | deterministic, 10 to 20 MHz | 0.134 |
| ff | off | deterministic, 20 to 100 MHz | 0.082 |
| ff | on (triangle driven by the model) | deterministic | 2.692 |
| ff | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.836 |
| ff | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.927 |
| ff | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.370 |
| ff | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.147 |
| ff | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.080 |

## Model checks at the slow corner

| Check | Figure |
|---|---|
| release state 0: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.754, 3.433 |
| release state 1: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.753, 3.267 |
| release state 2: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.753, 3.422 |
| release state 3: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.751, 3.407 |
| release state 4: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.752, 3.281 |
| release state 5: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.752, 3.418 |
| release state 6: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.751, 3.418 |
| release state 7: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.754, 3.322 |
| spread of the bandwidth over the eight states (%) | 0.44 |
| spread of the jitter over the eight states (%) | 4.92 |
| bit-use violations in 23956 captures | 0 |

## Result

The jitter at ss with spreading on is 2.64 ps deterministic and 2.67 ps with placeholder noise, no better than attempt 3 within the estimate's scatter, and the 5 ps spread-on case at tt drops to 0.515 MHz, under the 0.52 MHz floor. The relock spread is 0.4 % in bandwidth and 4.9 % in jitter. With IIR shift 4, no setting in the sweep held the floor with less than 2.56 ps of deterministic jitter.
