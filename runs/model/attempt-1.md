# Loop settings, attempt 1

Settings of the recorded typical transistor run: release as built (taps 1 to 3 on tap 0's edges), no stagger, Kp 3.5 LSB and Ki 1/64 LSB at 112 kHz, IIR shift 3, smallest dither.

Every figure below is from the loop model (runs/model/run-attempt), on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params. The spread-on cases have the triangle driven by the model, because the logic has no triangle or two-point feed yet. Device-noise values are placeholders, and every figure that uses them says so.

Command, from the project's root:

```
runs/model/run-attempt 1 --kp-hz 392000 --ki-hz 1750 --iir 3 --dither 25
```

Raw output: runs/model/attempt-1.txt.

## Settings as the logic gets them

| Corner | Preload coarse, fine | Fine step (kHz) | kp_track (1/16 LSB) | ki_track (1/4096 LSB) |
|---|---|---|---|---|
| tt | 32, 660 | 115.42 | 54 | 62 |
| ss | 51, 519 | 112.98 | 56 | 63 |
| ff | 20, 498 | 105.79 | 59 | 68 |

## Phase transfer, noiseless

| Corner | Spreading | Stimulus | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| tt | off | 5ps | 2.230 | 4.57 |
| tt | off | 20ps | 1.603 | 1.96 |
| tt | on | 5ps | 0.664 | 0.63 |
| tt | on | 20ps | 0.640 | 0.65 |
| ss | off | 5ps | 2.375 | 4.27 |
| ss | off | 20ps | 1.619 | 1.91 |
| ss | on | 5ps | 0.747 | 1.84 |
| ss | on | 20ps | 0.681 | 0.85 |
| ff | off | 5ps | 2.254 | 4.57 |
| ff | off | 20ps | 1.613 | 1.99 |
| ff | on | 5ps | 0.657 | 1.59 |
| ff | on | 20ps | 0.660 | 0.92 |

## Jitter, 1 to 100 MHz, from the DCO's own edges

Deterministic figures come from noiseless runs. A source's run has that source alone on top of the deterministic pattern, and its share is the quadrature difference from the noiseless run (negative where the run came out lower, which is the scatter of the estimate).

| Corner | Spreading | Figure | ps rms |
|---|---|---|---|
| tt | off | deterministic | 8.398 |
| tt | off | deterministic, 1 to 2 MHz | 5.061 |
| tt | off | deterministic, 2 to 5 MHz | 6.635 |
| tt | off | deterministic, 5 to 10 MHz | 0.883 |
| tt | off | deterministic, 10 to 20 MHz | 0.273 |
| tt | off | deterministic, 20 to 100 MHz | 0.194 |
| tt | on (triangle driven by the model) | deterministic | 6.306 |
| tt | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 4.472 |
| tt | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 4.354 |
| tt | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.844 |
| tt | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.256 |
| tt | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.190 |
| ss | off | deterministic | 8.571 |
| ss | off | deterministic, 1 to 2 MHz | 5.477 |
| ss | off | deterministic, 2 to 5 MHz | 6.525 |
| ss | off | deterministic, 5 to 10 MHz | 0.886 |
| ss | off | deterministic, 10 to 20 MHz | 0.263 |
| ss | off | deterministic, 20 to 100 MHz | 0.192 |
| ss | off | with dco white alone (placeholder noise), share 0.521 | 8.587 |
| ss | off | with dco flicker alone (placeholder noise), share -1.540 | 8.432 |
| ss | off | with refbuf alone (placeholder noise), share -1.681 | 8.405 |
| ss | off | with saff alone (placeholder noise), share -0.069 | 8.571 |
| ss | off | with divider alone (placeholder noise), share -0.926 | 8.521 |
| ss | off | total, every source (placeholder noise) | 8.222 |
| ss | on (triangle driven by the model) | deterministic | 6.445 |
| ss | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 4.420 |
| ss | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 4.599 |
| ss | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.859 |
| ss | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.264 |
| ss | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.197 |
| ss | on (triangle driven by the model) | with dco white alone (placeholder noise), share 1.322 | 6.579 |
| ss | on (triangle driven by the model) | with dco flicker alone (placeholder noise), share 1.798 | 6.691 |
| ss | on (triangle driven by the model) | with refbuf alone (placeholder noise), share 1.192 | 6.554 |
| ss | on (triangle driven by the model) | with saff alone (placeholder noise), share 1.356 | 6.586 |
| ss | on (triangle driven by the model) | with divider alone (placeholder noise), share 1.064 | 6.532 |
| ss | on (triangle driven by the model) | total, every source (placeholder noise) | 6.659 |
| ff | off | deterministic | 8.223 |
| ff | off | deterministic, 1 to 2 MHz | 5.386 |
| ff | off | deterministic, 2 to 5 MHz | 6.139 |
| ff | off | deterministic, 5 to 10 MHz | 0.901 |
| ff | off | deterministic, 10 to 20 MHz | 0.268 |
| ff | off | deterministic, 20 to 100 MHz | 0.191 |
| ff | on (triangle driven by the model) | deterministic | 6.596 |
| ff | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 4.681 |
| ff | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 4.556 |
| ff | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.856 |
| ff | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.261 |
| ff | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.194 |

## Model checks at the slow corner

| Check | Figure |
|---|---|
| release state 0: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 1.374, 4.277 |
| release state 1: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.424, 3.934 |
| release state 2: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | nan, 3.881 |
| release state 3: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 1.619, 8.571 |
| release state 4: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.397, 4.177 |
| release state 5: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 2.085, 8.241 |
| release state 6: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 1.585, 4.545 |
| release state 7: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | nan, 3.868 |
| spread of the bandwidth over the eight states (%) | nan |
| spread of the jitter over the eight states (%) | 90.69 |
| bit-use violations in 23956 captures | 0 |

## Result

This repeats the limit cycle of the first closed loop: about 8.5 ps of deterministic jitter with spreading off and 6.4 ps with it on, 2.2 to 2.4 MHz and 4.3 to 4.6 dB at 5 ps with spreading off. The eight release states give 3.9 to 8.6 ps and 0.40 to 2.1 MHz, and two of them have no -3 dB point in the sweep (nan), so the release is not repeatable.
