# 1.6 GHz spread-spectrum clock generator on SKY130

This IP generates the PHY clock of a wide stacked-memory interface on a logic die. It is a fractional-N
bang-bang digital PLL on SKY130 at 1.8 V ±5 % from -40 to 125 °C: a 60 MHz reference, a ratio of 26.667 and an
LC DCO at 1.600 GHz, with a 30 kHz down-spread triangle of -5000 ppm to cut EMI. The phase detector is split
into four taps. Each tap has its own 26/27 divider and sense-amplifier flip-flop, and each divider gets the
modulator bit delayed by one more reference cycle, so the summed decision sees the modulator's quantization
noise through a four-tap FIR before the nonlinear detector does.

```
 ref_in ─► refbuf ──┬────────────► SAFF0..3 (clock) ◄── div0..3 ◄──────┐
 60 MHz             │ clk_logic                  │ early[3:0]   ▲ mc, realign │
                    ▼                            ▼              │             │
            ┌──────────── logic, clk 60 MHz ───────────────┐    │             │
            │ tap sum ► PI + IIR ► fine[9:0]                │    │             │
            │ modulator ► delay line ► mc[3:0] ─────────────┼────┘             │
            │ realign[3:0], lock detector, coarse[5:0]      │                  │
            └───────────────────────────────────────────────┘                  │
   bias ──► DCO core + coarse bank + fine bank ◄── coil (pi model)              │
                    │ tank_p, tank_n                                            │
                    ▼                                                           │
               cml2cmos ── clk_int ──────────────────────┬──────────────────────┘
                    │                                    └──► prescaler ÷16 ► clk_mon
                    └─── clk_out ──► PHY clock-tree load
```

## Results

Each figure names the run that made it. "Schematic" means the hand-written SPICE netlists with junction areas
and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. "Model" means the
C++ loop model on parameter files written from the schematic runs. Where two figures share a cell they are at
-40 and 125 °C. A cell marked pending has no recorded run yet, and says why.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| DCO range, lowest frequency | at most 1.56 GHz | no figure, band bench stops at coarse 55 | 1.3175 GHz | 1.4808 GHz | schematic, dco_bands deck in the model bench (signoff sim, before the sign-off run) |
| DCO range, highest frequency | at least 1.64 GHz | no figure, as above | 1.7352 GHz | 1.8990 GHz | as above |
| Smallest adjacent-band overlap | at least 1 MHz | no figure, as above | 6.4 MHz (band 47 at fine 0 reads high) | 104.6 MHz | as above |
| Band overlap under mismatch | at least 1 MHz | pending, no mismatch bench | pending, no mismatch bench | pending, no mismatch bench | |
| Fine-step error under mismatch | at most 1 LSB | pending, no mismatch bench | pending, no mismatch bench | pending, no mismatch bench | |
| Cold lock with band search | 25 µs | pending, model has no band search | pending, same | pending, same | model |
| Relock after a 10 µs dropout | 3 µs | pending, model has no dropout | pending, same | pending, same | model |
| Loop bandwidth, lowest of four cases | 0.5 to 2 MHz | no figure, model bench stops with the band bench | 0.589 MHz | 0.537 MHz | model bench, chosen settings, this round's netlists |
| Peaking, worst of four cases | at most 3 dB | no figure, as above | 1.25 dB | 1.23 dB | as above |
| Jitter 1 to 100 MHz, spreading on | at most 2.5 ps rms, slow corner | not a row here | 3.17 ps, not met (3.17 ps deterministic) | not a row here | model bench, measured device noise, triangle driven by the model |
| Output frequency against the ideal triangle | 500 ppm | pending, model does not run the logic's triangle | pending, same | pending, same | model |
| Peak power reduction at 100 kHz RBW | at least 10 dB (15 dB stretch) | pending, model does not run the logic's triangle | pending, same | pending, same | model |
| Monitor reading against the DCO frequency | ±0.05 % | pending, model has no monitor | pending, same | pending, same | model |
| Prescaler ratio at 1.4, 1.6 and 1.94 GHz | 16 | 16 | 16 | 16 | schematic, prescaler bench |
| Power of the analog top in lock | 30 mW at typical | pending, ten-cycle run of the second sign-off run | 9.12 mW (ten-cycle run), not a row | not a row | schematic, loop bench in the sign-off run |
| Closed loop on transistors locks, whole run | locked, typical | no figure, the whole run is left to make loop (over two CPU-hours) | not a row | not a row | schematic, loop bench in the sign-off run |
| Closed loop locks at every corner | locked | no figure (as above) | not locked: the ten-cycle run counts right but raises the fine code by 40 LSB after the later reference | pending, sign-off run | schematic, loop bench in the sign-off run |
| Model against transistors on a phase step | within 20 % | pending, sign-off run | no figure: the model could not be fitted to the ten-cycle run's start within 5 ps rms | pending, sign-off run | model and schematic, loop bench in the sign-off run |
| Logic bench, failed checks | 0 | 0 in every bench, command bench pending (sign-off run) | no corner | no corner | Icarus, logic bench |
| Outputs unknown after reset | 0 | 0 | no corner | no corner | Icarus, tb_reset |
| Flow setup and hold slack, slow and fast Liberty | at least 0 ns | pending, no flow script | no corner | no corner | OpenROAD flow |
| Flow derate | at least 5 % | pending, no flow script | no corner | no corner | OpenROAD flow |
| Routing violations | 0 | pending, no flow script | no corner | no corner | OpenROAD flow |
| Logic power, and total power with it | 30 mW (logic alone a stretch row) | pending, no flow script | no corner | no corner | OpenROAD flow and loop bench |
| Divider periods that differ from 26 + mc | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, divider bench |
| First divider edge after realign | 1 DCO period | 0.54, 0.50 | 1.89 (not met), 0.80 | 0.68, 0.61 | schematic, divider bench in the sign-off run |
| Largest voltage on a DCO device | 1.95 V | 1.831 V, no figure at 125 °C (false operating point, 7.8e7 V) | 1.729, 1.723 V | 1.924, 1.929 V | schematic, dco_stress bench in the sign-off run |
| Stagger of taps 1 and 3 against half a DCO period | 3 % | 1.06, 1.06 % | 0.97, 1.20 % | no figure at -40 °C (no operating point), 1.20 % | schematic, stagger bench in the sign-off run |
| DCO, bias and buffer operating point | converges | yes, yes | yes, yes | yes, yes | schematic, dco_op bench |

The model figures are for the settings chosen in the model (Loop model, Loop settings): the corrected release,
now in the logic, the T/2 stagger of taps 1 and 3, now in the analog top (a second buffer on the swapped tank),
Kp 480 kHz and Ki 1750 Hz per unit of tap sum scaled by the corner's fine step, IIR shift 4 and a ±2^-8 dither.
They come from the model bench, which measures the blocks at the corner and runs the model on them; its timing
parameters (code latency, divider delays and release timing) are still placeholders, and it says so beside each
row. The first loop's settings give 8.4 ps of deterministic jitter with spreading off and 4.6 dB of peaking at tt
(model, attempt 1). No setting tried holds the loop's 0.52 MHz floor with less than 2.72 ps (model, attempt 3,
placeholder noise), and on this round's netlists the slow corner gives 3.17 ps, nearly all of it the loop's own
pattern.

The DCO band figures are from the band deck inside the model bench, at the three sign-off corners only. At tt
one run of that deck (coarse 55, fine 1023) stops at its first time step, so the model bench gives no figure
there (failure note on the band bench run at coarse 55). The slow corner's smallest overlap is set by band 47 at
fine 0, which reads about 100 MHz high in every run so far; the cause is not found.

The logic bench figures come from the Icarus benches as recorded in the logic's own document (Loop logic,
Testbenches). In those benches cold lock took 16.5 µs and relock 1.27 to 2.61 µs on a behavioural DCO with the
typical corner's steps, and the monitor read 3413 counts against 3413 to 3414. These are logic checks, not the
specification's model rows.

### Closed loop on transistors

The loop bench (`scripts/loop-bench`, bench `loop`) runs the analog top with every block as transistors and the
loop core `sscg_logic` through d_cosim. It first searches the codes for 1.6 GHz on the oscillator, buffer and
bias of that corner, then runs the whole deck for four reference cycles at those codes and moves the fine code
by the frequency error it sees there, because inside the analog top the DCO runs a few hundred ppm away from the
search's figure. The loop starts in the tracking gear, releases the four taps one a cycle and delays the
reference by 100 ps at cycle 8.

Every phase figure is the DCO's own phase, taken from clk_int's rising edges against a grid locked to the
reference with the step taken out, never the tap mean, which carries the modulator's pattern. The rules are fixed
in the bench before any run. At every corner a ten-cycle run from lock must count 26 + mc DCO cycles in every
divider period and lower the fine code after the later reference. A settling run on a behavioural DCO and
dividers, fitted to that corner's search, check run and ten-cycle delays, must raise lock and hold it, stay
within 100 ppm over the last 32 cycles with no slip or miscount, and keep the DCO's phase within 40 ps of its
last-32-cycle mean through those cycles; with the ten-cycle run it gives `locked` for the corner. The whole run
on transistors at tt (88 cycles without the step, held to the same rule, and printing the DCO's deterministic
jitter from clk_int) costs over two CPU-hours on this round's netlist, so it runs with `make loop` and not in
sign-off. The bench's limit is 90 minutes.

In the sign-off run of this round (schematic, every block as changed this round, the chosen settings) the
check runs found the DCO inside the analog top -639, -807 and -283 ppm from the preload search at tt, ss and ff,
because the search's deck lacks the second buffer's load, and moved the fine code by it. At ss the ten-cycle run
counted every divider period right but raised the fine code by 40 LSB after the 100 ps later reference, the
wrong sign, with the DCO's own correction at -83 ps: the loop was still pulling in its start error when the step
came. The bench then stopped on a fault of its own message (since mended), so the ss settling run did not run.
At tt each reference cycle of the transistor deck took about 100 s of CPU while the other benches ran, so the
88-cycle whole run cannot finish within the bench's 110 minutes, and tt gives no loop figure in that run.
Earlier runs, on the netlists before this round's changes, are kept under runs/loop-tt-ten, runs/loop-ss-ten,
runs/loop-ff-ten and runs/loop-tt.

### Loop model

The model (`src/model/`, Loop model) is an event-driven C++17 simulator built around the Verilated
`sscg_logic`. It integrates the DCO phase exactly between code changes, lets the four taps count DCO edges and
decide as the SAFFs do, and adds device noise as seeded random processes. It measures the phase transfer with
sinusoidal reference modulation, jitter from the DCO's own edges, and the relock over the eight delay-line
states, and it replays the typical transistor run. It runs the loop core only, so cold lock, relock after a
dropout, the triangle, peak power reduction and the monitor wait for it to run the whole logic top.

### Logic bench

The logic bench (`scripts/logic-bench`, bench `logic`) compiles eight self-checking Icarus benches with the
whole of rtl/ and sums their failed checks. They close the loop around a behavioural DCO, four dividers and SAFFs
in SystemVerilog and cover cold lock, band search with dropouts and a calibration that cannot succeed, lock and
loss of lock, the feed mistrimmed, dropouts, the monitor, the registers and a reset test that fails on any
unknown output. The planted fault `lock_any_tap_toggles` must make it fail. `tests/rtl/run.sh` runs these and the
unit benches of the loop core (filter, taps, modulator and the tap release).

### Model bench

The model bench (`scripts/model-bench`, bench `model`) runs the block benches at a corner through the corner's
netlists, writes the model's parameter file from their figures (a value no bench measures yet comes from a
labelled file of placeholders) and prints the model's rows: range, band overlap, bandwidth, peaking, jitter at
ss, and the model's own checks. The band deck takes about 15 to 19 minutes a corner of the bench's 20 to 25.
The loop bench runs a light part of it (bias, buffer, refbuf and SAFF) to start the model alike for the
agreement row.

## Using it

On a fresh machine of this kind (with ngspice, Verilator, Icarus Verilog, g++ and the sky130A kit under
`$PDK_ROOT`):

```
make          # builds the tools and runs the loop bench at tt with the whole transistor run (over two CPU-hours), in runs/loop-tt
make test     # what CI runs: unit tests, then signoff run on signoff/sscg.toml, then the open items
```

Other targets:

| Target | What it does |
|---|---|
| `make tools` | loopmeas and its tests, the d_cosim library of the logic, the model and its tests |
| `make unit` | the measurement tests and every Icarus bench in tests/rtl/ |
| `make model`, `make test-model` | the loop model, and its tests |
| `make test-measure`, `make test-noise` | the measurement tests, and the known-answer tests of the noise benches' kick analysis |
| `make signoff` | `signoff run` on the configuration alone |
| `make behavioural` | the closed loop on a behavioural DCO and dividers around the same logic, in build/behavioural |
| `make divider-corners` | the divider bench at tt, ss and ff at -40 and 125 °C, recorded in runs/divider-corners.txt |
| `make dco-corners` | the DCO tuning bench at tt, ss and ff, written to runs/dco-tuning.txt |
| `make blocks` | every block bench at tt, recorded in runs/blocks-tt.txt |
| `make plots` | the plots in doc/plots from the recorded runs |
| `make clean` | removes build/ |

Note that `make dco-corners` overwrites runs/dco-tuning.txt, which also holds the stress, operating-point,
fine-step and buffer runs. `make plots` needs gnuplot, draws the bands from the recorded band deck runs, and still
draws the lock transient from the earlier typical run in runs/loop-tt.

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It judges what the
project builds and is not part of it. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI
prints. Rows with no colon in that list are parts of the specification that are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `analog_top.spice`, the level above them |
| `benches/` | ngspice testbenches of the blocks and the closed-loop deck |
| `rtl/` | the synthesisable SystemVerilog logic |
| `sim/` | the d_cosim wrapper of the logic and the behavioural closed loop |
| `src/measure/` | `loopmeas`, which reads ngspice waveforms and measures phase, frequency, lock and power |
| `src/model/` | the C++ loop model |
| `scripts/` | the loop and logic benches that signoff runs, the preload search, plots and the CI test driver |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurement, the model, the noise analysis and the logic, inputs in `tests/cases/`, planted faults |
| `runs/` | recorded runs of the longer sweeps, the loop bench and the model |
| `doc/` | block notes, the logic, the loop model, the datasheet, the review table and notes on design failures |
