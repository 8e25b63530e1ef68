# Loop settings, attempt 3

As attempt 2 with Kp raised to 480 kHz per unit of tap sum (4.25 LSB at the slow corner's 113 kHz).

Every figure below is from the loop model (runs/model/run-attempt), on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params. The spread-on cases have the triangle driven by the model, because the logic has no triangle or two-point feed yet. Device-noise values are placeholders, and every figure that uses them says so.

Command, from the project's root:

```
runs/model/run-attempt 3 --compensate 1 --stagger 1 --kp-hz 480000 --ki-hz 1750 --iir 4 --dither 8
```

Raw output: runs/model/attempt-3.txt.

## Settings as the logic gets them

| Corner | Preload coarse, fine | Fine step (kHz) | kp_track (1/16 LSB) | ki_track (1/4096 LSB) |
|---|---|---|---|---|
| tt | 32, 660 | 115.42 | 67 | 62 |
| ss | 51, 519 | 112.98 | 68 | 63 |
| ff | 20, 498 | 105.79 | 73 | 68 |

## Phase transfer, noiseless

| Corner | Spreading | Stimulus | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| tt | off | 5ps | 1.290 | 0.66 |
| tt | off | 20ps | 0.610 | -0.44 |
| tt | on | 5ps | 0.528 | 1.54 |
| tt | on | 20ps | 0.556 | 1.14 |
| ss | off | 5ps | 1.249 | 0.45 |
| ss | off | 20ps | 0.596 | 0.31 |
| ss | on | 5ps | 0.558 | 0.77 |
| ss | on | 20ps | 0.546 | 0.85 |
| ff | off | 5ps | 1.219 | 0.65 |
| ff | off | 20ps | 0.636 | -0.10 |
| ff | on | 5ps | 0.559 | 1.54 |
| ff | on | 20ps | 0.552 | 0.97 |

## Jitter, 1 to 100 MHz, from the DCO's own edges

Deterministic figures come from noiseless runs. A source's run has that source alone on top of the deterministic pattern, and its share is the quadrature difference from the noiseless run (negative where the run came out lower, which is the scatter of the estimate).

| Corner | Spreading | Figure | ps rms |
|---|---|---|---|
| tt | off | deterministic | 3.153 |
| tt | off | deterministic, 1 to 2 MHz | 2.619 |
| tt | off | deterministic, 2 to 5 MHz | 1.718 |
| tt | off | deterministic, 5 to 10 MHz | 0.326 |
| tt | off | deterministic, 10 to 20 MHz | 0.125 |
| tt | off | deterministic, 20 to 100 MHz | 0.071 |
| tt | on (triangle driven by the model) | deterministic | 2.697 |
| tt | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.873 |
| tt | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.896 |
| tt | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.377 |
| tt | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.150 |
| tt | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.079 |
| ss | off | deterministic | 3.282 |
| ss | off | deterministic, 1 to 2 MHz | 2.766 |
| ss | off | deterministic, 2 to 5 MHz | 1.731 |
| ss | off | deterministic, 5 to 10 MHz | 0.324 |
| ss | off | deterministic, 10 to 20 MHz | 0.124 |
| ss | off | deterministic, 20 to 100 MHz | 0.066 |
| ss | off | with dco white alone (placeholder noise), share -0.769 | 3.190 |
| ss | off | with dco flicker alone (placeholder noise), share 0.475 | 3.316 |
| ss | off | with refbuf alone (placeholder noise), share -0.605 | 3.225 |
| ss | off | with saff alone (placeholder noise), share -0.912 | 3.153 |
| ss | off | with divider alone (placeholder noise), share -0.076 | 3.281 |
| ss | off | total, every source (placeholder noise) | 3.292 |
| ss | on (triangle driven by the model) | deterministic | 2.703 |
| ss | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.873 |
| ss | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.904 |
| ss | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.379 |
| ss | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.154 |
| ss | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.077 |
| ss | on (triangle driven by the model) | with dco white alone (placeholder noise), share 0.597 | 2.768 |
| ss | on (triangle driven by the model) | with dco flicker alone (placeholder noise), share -0.210 | 2.695 |
| ss | on (triangle driven by the model) | with refbuf alone (placeholder noise), share -0.204 | 2.695 |
| ss | on (triangle driven by the model) | with saff alone (placeholder noise), share -0.390 | 2.675 |
| ss | on (triangle driven by the model) | with divider alone (placeholder noise), share -0.380 | 2.676 |
| ss | on (triangle driven by the model) | total, every source (placeholder noise) | 2.718 |
| ff | off | deterministic | 3.083 |
| ff | off | deterministic, 1 to 2 MHz | 2.555 |
| ff | off | deterministic, 2 to 5 MHz | 1.686 |
| ff | off | deterministic, 5 to 10 MHz | 0.334 |
| ff | off | deterministic, 10 to 20 MHz | 0.118 |
| ff | off | deterministic, 20 to 100 MHz | 0.067 |
| ff | on (triangle driven by the model) | deterministic | 2.795 |
| ff | on (triangle driven by the model) | deterministic, 1 to 2 MHz | 1.985 |
| ff | on (triangle driven by the model) | deterministic, 2 to 5 MHz | 1.925 |
| ff | on (triangle driven by the model) | deterministic, 5 to 10 MHz | 0.376 |
| ff | on (triangle driven by the model) | deterministic, 10 to 20 MHz | 0.147 |
| ff | on (triangle driven by the model) | deterministic, 20 to 100 MHz | 0.080 |

## Model checks at the slow corner

| Check | Figure |
|---|---|
| release state 0: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.608, 3.336 |
| release state 1: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.617, 3.111 |
| release state 2: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.608, 3.111 |
| release state 3: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.596, 3.282 |
| release state 4: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.618, 3.082 |
| release state 5: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.596, 3.282 |
| release state 6: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.597, 3.282 |
| release state 7: bandwidth, spread off, 20 ps (MHz) and deterministic jitter (ps) | 0.608, 3.349 |
| spread of the bandwidth over the eight states (%) | 3.73 |
| spread of the jitter over the eight states (%) | 8.24 |
| bit-use violations in 23956 captures | 0 |

## Result

Every case is at or above 0.528 MHz and peaking stays under 1.6 dB, but the jitter at ss with spreading on is 2.70 ps deterministic and 2.72 ps with the placeholder device noise, over the 2.5 ps limit. The spread-off 5 ps case runs at 1.2 to 1.3 MHz, above the 0.64 MHz top of the window.
