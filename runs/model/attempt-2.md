# Loop settings, attempt 2

Release corrected by whole DCO cycles, taps 1 and 3 staggered onto the falling DCO edge, same Kp and Ki as attempt 1 in hertz, IIR shift 4, dither shift 8.

Every figure below is from the loop model (runs/model/run-attempt), on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params. The spread-on cases have the triangle driven by the model, because the logic has no triangle or two-point feed yet. Device-noise values are placeholders, and every figure that uses them says so.

Command, from the project's root:

```
runs/model/run-attempt 2 --compensate 1 --stagger 1 --kp-hz 392000 --ki-hz 1750 --iir 4 --dither 8
```

Raw output: runs/model/attempt-2.txt.

## Settings as the logic gets them

| Corner | Preload coarse, fine | Fine step (kHz) | kp_track (1/16 LSB) | ki_track (1/4096 LSB) |
|---|---|---|---|---|
| tt | 32, 660 | 115.42 | 54 | 62 |
| ss | 51, 519 | 112.98 | 56 | 63 |
| ff | 20, 498 | 105.79 | 59 | 68 |

## Phase transfer, noiseless

| Corner | Spreading | Stimulus | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| tt | off | 5ps | 1.142 | 0.01 |
| tt | off | 20ps | 0.543 | -0.34 |
| tt | on | 5ps | 0.405 | 0.90 |
| tt | on | 20ps | 0.454 | 1.39 |
| ss | off | 5ps | 1.102 | -0.55 |
| ss | off | 20ps | 0.494 | -0.14 |
| ss | on | 5ps | 0.416 | 1.94 |
| ss | on | 20ps | 0.449 | 1.01 |
| ff | off | 5ps | 1.101 | -0.13 |
| ff | off | 20ps | 0.508 | -0.08 |
| ff | on | 5ps | 0.426 | 0.69 |
| ff | on | 20ps | 0.454 | 1.26 |

## Jitter, 1 to 100 MHz, from the DCO's own edges

Deterministic figures come from noiseless runs. A source's run has that source alone on top of the deterministic pattern, and its share is the quadrature difference from the noiseless run (negative where the run came out lower, which is the scatter of the estimate).

| Corner | Spreading | Figure | ps rms |
|---|---|---|---|
| tt | off | deterministic | 2.766 |
| tt | off | deterministic, 1 to 2 MHz | 2.351 |
| tt | off | deterministic, 2 to 5 MHz | 1.418 |
| tt | off | deterministic, 5 to 10 MHz | 0.310 |
| tt | off | deterministic, 10 to 20 MHz | 0.122 |
| tt | off | deterministic, 20 to 100 MHz | 0.062 |
| tt | on (triangle driven by the model) | deterministic | 2.175 |
| tt | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.503 |
| tt | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.530 |
| tt | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.330 |
| tt | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.137 |
| tt | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.071 |
| ss | off | deterministic | 2.766 |
| ss | off | deterministic, 1 to 2 MHz | 2.348 |
| ss | off | deterministic, 2 to 5 MHz | 1.421 |
| ss | off | deterministic, 5 to 10 MHz | 0.311 |
| ss | off | deterministic, 10 to 20 MHz | 0.120 |
| ss | off | deterministic, 20 to 100 MHz | 0.059 |
| ss | off | with dco white alone (placeholder noise), share -0.771 | 2.656 |
| ss | off | with dco flicker alone (placeholder noise), share -0.266 | 2.753 |
| ss | off | with refbuf alone (placeholder noise), share -0.877 | 2.623 |
| ss | off | with saff alone (placeholder noise), share -0.281 | 2.751 |
| ss | off | with divider alone (placeholder noise), share -0.546 | 2.711 |
| ss | off | total, every source (placeholder noise) | 2.773 |
| ss | on (triangle driven by the model) | deterministic | 2.228 |
| ss | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.539 |
| ss | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.568 |
| ss | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.332 |
| ss | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.145 |
| ss | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.071 |
| ss | on (triangle driven by the model) | with dco white alone (placeholder noise), share 0.389 | 2.261 |
| ss | on (triangle driven by the model) | with dco flicker alone (placeholder noise), share -0.342 | 2.201 |
| ss | on (triangle driven by the model) | with refbuf alone (placeholder noise), share 0.189 | 2.236 |
| ss | on (triangle driven by the model) | with saff alone (placeholder noise), share 0.268 | 2.244 |
| ss | on (triangle driven by the model) | with divider alone (placeholder noise), share -0.079 | 2.226 |
| ss | on (triangle driven by the model) | total, every source (placeholder noise) | 2.270 |
| ff | off | deterministic | 2.629 |
| ff | off | deterministic, 1 to 2 MHz | 2.195 |
| ff | off | deterministic, 2 to 5 MHz | 1.410 |
| ff | off | deterministic, 5 to 10 MHz | 0.297 |
| ff | off | deterministic, 10 to 20 MHz | 0.108 |
| ff | off | deterministic, 20 to 100 MHz | 0.059 |
| ff | on (triangle driven by the model) | deterministic | 2.309 |
| ff | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.641 |
| ff | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.582 |
| ff | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.332 |
| ff | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.138 |
| ff | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.070 |

## Model checks at the slow corner

| Check | Figure |
|---|---|
| release state 0: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.509, 2.739 |
| release state 1: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.522, 2.717 |
| release state 2: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.519, 2.717 |
| release state 3: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.494, 2.766 |
| release state 4: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.507, 2.704 |
| release state 5: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.500, 2.766 |
| release state 6: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.516, 2.766 |
| release state 7: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.525, 2.608 |
| spread of the bandwidth over the eight states (%) | 6.09 |
| spread of the jitter over the eight states (%) | 5.80 |
| bit-use violations in 23956 captures | 0 |

## Result

The corrected release makes the eight states alike (bandwidth 6 %, jitter 6 %, of the order of the estimate's own scatter) and the stagger halves the threshold steps. Jitter at ss with spreading on is 2.27 ps, but the bandwidth with spreading on is 0.41 to 0.45 MHz at every corner, under the 0.52 MHz floor and the specification's 0.5 MHz.
