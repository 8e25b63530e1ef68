# Loop settings, attempt 4

As attempt 3 with IIR shift 5, Kp 621 kHz (5.5 LSB at 113 kHz) and Ki 441 Hz (1/256 LSB).

Every figure below is from the loop model (runs/model/run-attempt), on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params. The spread-on cases have the triangle driven by the model, because the logic has no triangle or two-point feed yet. Device-noise values are placeholders, and every figure that uses them says so.

Command, from the project's root:

```
runs/model/run-attempt 4 --compensate 1 --stagger 1 --kp-hz 621000 --ki-hz 441 --iir 5 --dither 8
```

Raw output: runs/model/attempt-4.txt.

## Settings as the logic gets them

| Corner | Preload coarse, fine | Fine step (kHz) | kp_track (1/16 LSB) | ki_track (1/4096 LSB) |
|---|---|---|---|---|
| tt | 32, 660 | 115.42 | 86 | 16 |
| ss | 51, 519 | 112.98 | 88 | 16 |
| ff | 20, 498 | 105.79 | 94 | 17 |

## Phase transfer, noiseless

| Corner | Spreading | Stimulus | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| tt | off | 5ps | 0.982 | 1.58 |
| tt | off | 20ps | 0.590 | 0.23 |
| tt | on | 5ps | 0.488 | 3.54 |
| tt | on | 20ps | 0.524 | 3.34 |
| ss | off | 5ps | 0.973 | 0.83 |
| ss | off | 20ps | 0.559 | -0.42 |
| ss | on | 5ps | 0.545 | 2.46 |
| ss | on | 20ps | 0.524 | 2.79 |
| ff | off | 5ps | 0.939 | 1.44 |
| ff | off | 20ps | 0.602 | 0.71 |
| ff | on | 5ps | 0.539 | 3.55 |
| ff | on | 20ps | 0.525 | 3.17 |

## Jitter, 1 to 100 MHz, from the DCO's own edges

Deterministic figures come from noiseless runs. A source's run has that source alone on top of the deterministic pattern, and its share is the quadrature difference from the noiseless run (negative where the run came out lower, which is the scatter of the estimate).

| Corner | Spreading | Figure | ps rms |
|---|---|---|---|
| tt | off | deterministic | 2.720 |
| tt | off | deterministic, 1 to 2 MHz | 2.443 |
| tt | off | deterministic, 2 to 5 MHz | 1.157 |
| tt | off | deterministic, 5 to 10 MHz | 0.281 |
| tt | off | deterministic, 10 to 20 MHz | 0.110 |
| tt | off | deterministic, 20 to 100 MHz | 0.053 |
| tt | on (triangle driven by the model) | deterministic | 1.877 |
| tt | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.361 |
| tt | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.248 |
| tt | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.302 |
| tt | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.133 |
| tt | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.066 |
| ss | off | deterministic | 2.626 |
| ss | off | deterministic, 1 to 2 MHz | 2.337 |
| ss | off | deterministic, 2 to 5 MHz | 1.159 |
| ss | off | deterministic, 5 to 10 MHz | 0.273 |
| ss | off | deterministic, 10 to 20 MHz | 0.105 |
| ss | off | deterministic, 20 to 100 MHz | 0.050 |
| ss | off | with dco white alone (placeholder noise), share 0.585 | 2.690 |
| ss | off | with dco flicker alone (placeholder noise), share -0.730 | 2.522 |
| ss | off | with refbuf alone (placeholder noise), share -0.998 | 2.428 |
| ss | off | with saff alone (placeholder noise), share -0.490 | 2.580 |
| ss | off | with divider alone (placeholder noise), share -0.609 | 2.554 |
| ss | off | total, every source (placeholder noise) | 2.670 |
| ss | on (triangle driven by the model) | deterministic | 1.811 |
| ss | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.272 |
| ss | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.241 |
| ss | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.315 |
| ss | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.139 |
| ss | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.063 |
| ss | on (triangle driven by the model) | with dco white alone (placeholder noise), share 0.563 | 1.897 |
| ss | on (triangle driven by the model) | with dco flicker alone (placeholder noise), share -0.251 | 1.794 |
| ss | on (triangle driven by the model) | with refbuf alone (placeholder noise), share 0.287 | 1.834 |
| ss | on (triangle driven by the model) | with saff alone (placeholder noise), share -0.359 | 1.775 |
| ss | on (triangle driven by the model) | with divider alone (placeholder noise), share -0.260 | 1.792 |
| ss | on (triangle driven by the model) | total, every source (placeholder noise) | 1.888 |
| ff | off | deterministic | 2.631 |
| ff | off | deterministic, 1 to 2 MHz | 2.349 |
| ff | off | deterministic, 2 to 5 MHz | 1.151 |
| ff | off | deterministic, 5 to 10 MHz | 0.260 |
| ff | off | deterministic, 10 to 20 MHz | 0.100 |
| ff | off | deterministic, 20 to 100 MHz | 0.049 |
| ff | on (triangle driven by the model) | deterministic | 1.880 |
| ff | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.342 |
| ff | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.272 |
| ff | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.302 |
| ff | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.131 |
| ff | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.064 |

## Model checks at the slow corner

| Check | Figure |
|---|---|
| release state 0: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.579, 2.485 |
| release state 1: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.567, 2.493 |
| release state 2: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.570, 2.591 |
| release state 3: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.559, 2.626 |
| release state 4: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.560, 2.493 |
| release state 5: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.549, 2.560 |
| release state 6: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.548, 2.560 |
| release state 7: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.559, 2.550 |
| spread of the bandwidth over the eight states (%) | 5.50 |
| spread of the jitter over the eight states (%) | 5.51 |
| bit-use violations in 23956 captures | 0 |

## Result

The slower IIR pole cuts the 1 to 5 MHz wander and the jitter at ss with spreading on drops to 1.81 ps deterministic and 1.89 ps with placeholder noise. Its pole sits near 0.3 MHz, under the bandwidth, so the spread-on cases peak at 3.2 to 3.6 dB at tt and ff and the 5 ps spread-on case falls to 0.488 MHz at tt.
