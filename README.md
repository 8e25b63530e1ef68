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
C++ loop model on the parameter file that the model bench writes from the schematic block runs of the same
corner. Where two figures share a cell they are at -40 and 125 °C.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| DCO range, lowest frequency | at most 1.56 GHz | 1.3993 GHz | 1.3175 GHz | 1.4807 GHz | schematic, band deck in the model bench |
| DCO range, highest frequency | at least 1.64 GHz | 1.8242 GHz | 1.7295 GHz | 1.8946 GHz | as above |
| Smallest overlap of adjacent bands that reach into 1.56 to 1.64 GHz | at least 1 MHz | 101.3 MHz | 97.3 MHz | 104.9 MHz | as above |
| Band overlap and fine-step error under mismatch | 1 MHz, 1 LSB | open, no mismatch bench | | | |
| DCO start-up from the supply ramp to 90 % of the swing | 4 µs (the cold-lock budget) | 2.49, 2.43 µs | 3.05, 3.18 µs | 1.72, 1.70 µs | schematic, dco_startup deck with the tank's noise (runs/dco-startup.txt), run by the model bench at each corner |
| Cold lock with band search, worst of 16 | 25 µs | 21.4 µs | 23.2 µs | 21.2 µs | model, digital top, on the parameter files of the clean-clone CI run on 8a29441 |
| Cold lock, worst over the DCO's place within a count (16 starts at each of 101 places) | 25 µs | 23.5 µs | 24.0 µs | 22.8 µs | as above |
| Relock after a 10 µs dropout | 3 µs | no figure, open | no figure, open | no figure, open | model bench, digital top: lock is back in 1.28 to 1.82 µs, but by the relock rule (Loop model) only the two later spreading-off dropout phases settle, and the cases that fail also fail the rule on the run without the dropout |
| Loop bandwidth, worst of four cases over eight start cycles | 0.5 to 2 MHz | 0.548 MHz | 0.517 MHz | 0.550 MHz | model bench, digital top |
| Peaking, worst of the same | at most 3 dB | 2.08 dB | 1.56 dB | 1.96 dB | as above |
| Jitter 1 to 100 MHz, spreading on | at most 2.5 ps rms, slow corner | not a row here | 2.71 ps, open | not a row here | model bench, measured device noise |
| Output frequency against the ideal triangle | 500 ppm | 176 ppm | 209 ppm | 235 ppm | model, digital top, feed gain 20 % off at the start, on the same parameter files |
| Peak power reduction at 100 kHz RBW | at least 10 dB (15 dB stretch) | 15.74 dB | 15.83 dB | 15.93 dB | as above |
| Monitor reading against the DCO frequency | 0.05 % | 0.0196 % | 0.0195 % | 0.0195 % | model, digital top, on the same parameter files |
| Power of the analog top in lock | 30 mW at typical | 10.11 mW | 9.43 mW, not a row | 11.04 mW, not a row | schematic, ten-cycle run of the loop bench |
| Closed loop on transistors locks, whole run | locked, typical | no figure, open: the whole run needs at least 96 cycles, about two CPU-hours, which CI does not hold (make loop) | not a row | not a row | schematic, loop bench |
| Closed loop locks at every corner | locked | no, open (start drifts -1.11 ps a cycle) | no, open (start drifts -4.94 ps a cycle) | yes (start settled, -0.88 ps a cycle; behavioural run locked at cycle 93) | schematic, loop bench (behavioural settling run and ten-cycle transistor run) |
| Model against transistors on a phase step | within 20 % | 2.1 %, met | 3.5 %, met | 19.9 %, met | model and schematic, loop bench |
| Logic bench, failed checks | 0 | 0 | no corner | no corner | model, logic bench |
| Outputs unknown after reset | 0 | 0 | no corner | no corner | Icarus, tb_reset |
| Flow slack, derate, routing, logic power | | open, no flow script | | | OpenROAD flow |
| Divider periods that differ from 26 + mc | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, divider bench |
| First divider edge after realign | 1 DCO period | 0.49, 0.53 | 0.90, 0.83 | 0.66, 0.58 | schematic, divider bench |
| Largest voltage on a DCO device | 1.95 V | 1.831, 1.831 V | 1.729, 1.723 V | 1.923, 1.929 V | schematic, dco_stress bench |
| Stagger of taps 1 and 3 against half a DCO period | 3 % | 1.21, 1.43 % | 1.13, 1.43 % | 1.20, 1.27 % | schematic, stagger bench |
| Each tap's whole-cycle place against its intended count | 0.25 DCO period | 0.007, 0.008 | 0.006, 0.008 | 0.008, 0.008 | schematic, stagger bench at the lock code |
| DCO, bias and buffer operating point | converges | yes, yes | yes, yes | yes, yes | schematic, dco_op bench |

The model bench's figures (range, overlap, start-up, bandwidth, peaking, jitter) and the loop and block rows are
from the clean-clone CI run on 8a29441, which took 60 minutes of wall. That run's model bench failed at tt and ss,
because the spread scenario's record was too short once the DCO's real start-up was counted and one DCO place at
ss locked at 28.0 µs. Both are mended (failure note on the cold lock over the DCO's place), and the cold-lock,
triangle, peak power reduction and monitor figures are from the model of the mended logic on that run's own
parameter files, with the commands of runs/model/cold-place.md. The clean-clone CI run on 97ce399, the mended logic,
gave the same model figures at every corner and ended SIGNOFF OPEN with 203 tests passed in 50 minutes of wall.
Every row that is not met, and every part not built yet, is on the list of open items with its reason.

The model figures are for the settings chosen in the model (Loop model, Loop settings): the corrected release
in the logic, the T/2 stagger of taps 1 and 3 in the analog top, Kp 504.4 kHz and Ki 1741.2 Hz per unit of tap
sum (reset registers 86 and 76), IIR shift 4 and a ±2^-8 dither. They are the digital top's reset values. The
calibration scales the gains by the fine step that it measures with two 150-cycle gates at fine 0 and 1023, and
the model scales them by that same count, never by the fine curve's local slope. The bandwidth sweep, which runs
in bypass, writes the gains so scaled itself.
Timing parameters that no bench measures yet (code latency, release timing) are placeholders, and the bench says
so beside each row.

The bandwidth row is met at every corner, but only just at ss. Over the four cases and eight start cycles the
loop runs at 0.518 to 0.654 MHz with spreading on and 0.547 to 0.678 MHz with spreading off at 20 ps, while
the spreading-off 5 ps case runs at 1.12 to 1.26 MHz, about twice the 20 ps figure, because the bang-bang
detector's gain falls with the stimulus (model bench, last sign-off run). No background gain calibration is
built: the block correlation that was tried did not hold the band and was taken out of the logic.

### Closed loop on transistors

The loop bench (`scripts/loop-bench`, bench `loop`) runs the analog top with every block as transistors and the
loop core `sscg_logic` through d_cosim. It first searches the codes for 1.6 GHz on a deck with the oscillator,
both buffers and their bias, the PHY load, the held dividers and the prescaler. That deck's DCO does not run at
the loop deck's frequency at the same codes, because trap integration lowers an LC tank's frequency by
(ωh)²/12 and the loop deck's XSPICE breakpoints shorten its time step (Design review, review of the corners
work, E2). So a three-cycle run of the loop deck itself, before the logic first moves a code, measures the DCO
over cycles 1 to 3, and the fine code is moved by that error over the search's fine gain. The ten-cycle run
then starts with the integral preloaded at the moved code. The bench prints the start error before and after
the move (`start_error_before_ppm`, `start_error_after_ppm`), each against the reference edges up to the
window's end, so that the later step does not tilt the reference period (failure note on the start error
tilted by the step).

In the ten-cycle run the taps are released one a cycle, and the reference is delayed by 300 ps, three
threshold spacings of 104 ps, from cycle 16 (E3). The start there must be settled: the DCO's own phase stays
within 30 ps of its mean over the six cycles before the step and drifts by 1 ps a cycle at most, and every
tap sits within half a DCO period of its place. Every phase figure is the DCO's own phase, taken from
clk_int's rising edges against a grid locked to the reference, never the tap mean, which carries the
modulator's pattern. The answer to the step is taken with the drift before it taken out: least-squares lines
through the DCO's own phase and through the fine code over the six cycles up to the step are carried on
through the ten cycles after it. The rules are fixed in the bench before any run. At ss and ff, `locked`
needs the ten-cycle run to count 26 + mc DCO cycles in every divider period, start settled, place every tap
and lower the fine code against its line after the later reference, and a settling run on a behavioural DCO
and dividers fitted to that corner to raise lock and hold it within 100 ppm and 40 ps.

The whole run at tt (`make loop`, LOOP_WHOLE=1) starts at once from the codes, gain and tank level that the
search and held run gave at tt before, and this run's search and held run must give them again
(`whole_codes_confirmed`). It runs 96 reference cycles and prints `locked_transistors` by the same lock rule.
The lock detector judges 64-cycle windows, so lock cannot rise before about cycle 72, and the model, with
tap 0 released as the transistors release it, puts the rise at cycle 88. On the present analog top a
reference cycle costs about 80 CPU-seconds beside the other benches, so the run is about two CPU-hours and
would pass CI's 105 minutes (E14, open). Sign-off runs the ten-cycle run at tt as at ss and ff.

The model's `tenstep` run gives the agreement (E4). It starts from the ten-cycle run's measured state: the
DCO's phase from a clk_int edge of cycles 1 to 3 and its mean frequency there, tap 0's first output edge, the
codes, and each tap's place against tap 0 in whole DCO periods. It takes the same 300 ps step, its correction
is taken the same way, and `step_agreement_pct` is the difference of the two corrections over the transistor
run's. Tap 0's first edge places the model's first count of tap 0 on the DCO edge that the transistors
counted from, because at ss their release path is slower and starts one edge later than the model's
placeholder threshold (failure note on the model's tap 0 release at the slow corner). The SAFF's decision
threshold comes from a deck that drives the SAFF from the divider itself (`benches/saff_loop_edge.sp`). The
divider's tap rises in about 200 ps, and the SAFF wants such a tap 32 to 58 ps ahead of ref before it calls
it early, where the saff bench's fast edge gives 0 (failure note on the model's SAFF threshold taken on the bench's fast data edge).

Taps 1 to 3 are armed on one of tap 0's output edges and started on the next, so their release path is tap
0's clock to output and two gates at every corner (E10, failure note on the release path longer than a DCO
period). The stagger bench runs at each corner's lock code at both temperature ends and prints each tap's
whole-cycle place against tap 0 (`stagger_tap_place`, E11).

Where the loop stands (clean-clone CI run on e177f74, schematic): at ff the ten-cycle run starts settled
(-0.88 ps a cycle), answers the 300 ps step with +23.5 ps and a lower fine code, and the corner locks. At tt
and ss the start still drifts -1.11 and -4.94 ps a cycle, so those corners do not lock by the rule. Started
from each run's own state, the model answers the step within 2.1, 3.5 and 19.9 % of the transistors at tt,
ss and ff, and repeats every SAFF decision and fine code of the tt and ss runs. The start cannot be placed
in lock by the reference's phase, because tap 0 is released by a ref edge and a later reference releases it
later too (failure note on the start placed by the reference's phase, runs/loop-start-lock). The whole
typical run of 80 cycles started that way did not lock (510.6 ppm fast over its last 32 cycles, still
pulling in), and the one before the new release raised lock at cycle 87 but was still pulling in at cycle 88
(runs/loop-tt-whole-corrected).

### Loop model

The model (`src/model/`, Loop model) is an event-driven C++17 simulator built around the Verilated logic. It
integrates the DCO phase exactly between code changes, lets the four taps count DCO edges and decide as the SAFFs
do, and adds device noise as seeded random processes. The loop scenarios (transfer, jitter, bits, relock over the
eight delay-line states, replay of the typical transistor run) run the core `sscg_logic`. Cold lock, relock after
a dropout, the triangle, peak power reduction, the monitor and the bandwidth rows run the digital top
`sscg_digital` with its clk, clk_mon and pclk domains, the settings written as a host would write them.

### Logic bench

The logic bench (`scripts/logic-bench`, bench `logic`) Verilates rtl/ of the tree it runs in and closes the
digital top `sscg_digital` around the model's DCO, four dividers and SAFFs (`sscg_logic_bench`), on the
parameter files of the three corners. Its 66 cases cover cold lock at each corner, a band target out of reach,
the DCO stopped in trial 3, dropouts of 1 to 6 cycles and 10 µs at seeded phases with the tap spacing checked
after the return, a dropout inside each search trial and inside a monitor gate, ten triangle periods with
register writes at the bottom, dividers slipping at ±20,000, ±50,000 and ±100,000 ppm, each tap stuck early and
late with spreading on and off, taps released a period late, a torn write, refused register values and a FIR
mode change. Its dropout cases also check that no held code moves while the reference is away. It then runs the Icarus reset test, which holds clk_mon still for 1 µs and fails on any unknown
output. The planted fault `lock_any_tap_toggles` must make it fail. The cases and their rules are in the logic
notes (`doc/logic.md`).

`tests/rtl/run.sh` (`make unit`) runs the older Icarus benches around a SystemVerilog plant and the unit benches
of the loop core (filter, taps, modulator, the tap release and the slip check). A line starting `MISS` is a
listed miss, a known fault of the design that is printed and not counted. The logic bench lists nine: the
quiet-reference freeze rising within a few nanoseconds of a returning clk edge in four short dropouts, and lock
rising in five cases with a tap released a period late. `tests/logic/run-bugs.sh`, a stage of `make test`,
applies the deliberate test bug that removes the slip check to a copy and expects the fast slip cases to fail.

### Model bench

The model bench (`scripts/model-bench`, bench `model`) runs the block benches at a corner through the corner's
netlists, writes the model's parameter file from their figures (a value no bench measures yet comes from a
labelled file of placeholders) and prints the model's rows and its own checks. It takes 25 to 45 CPU-minutes a
corner: the band deck 7 to 9, the start-up deck 5 at tt and ss and 16.5 at ff, where the 2.2 V swing slows
ngspice, and the 1,616 cold starts of the place sweep about 2. The loop bench runs a light part of it (bias, buffer, refbuf and SAFF)
to start the model alike for the agreement row.

## Using it

On a fresh machine of this kind (with ngspice, Verilator, Icarus Verilog, Yosys, g++ and the sky130A kit under
`$PDK_ROOT`):

```
make          # builds the tools (about 2 minutes on 4 cores), runs the model bench at tt (about 13 minutes on one core) and prints its table
make loop     # the loop bench at tt with the whole transistor run (about 2 CPU-hours), in runs/loop-tt
make test     # what CI runs: signoff run on signoff/sscg.toml with the unit tests beside it, then the open items
```

The last clean-clone CI run (482e4f5, `.ci/run` with an empty HOME) took 68 minutes of wall and 291 CPU-minutes:
200 tests passed and the sign-off ended SIGNOFF OPEN, with every failing row on the open items. The loop bench
took 2,787, 2,546 and 3,354 s at tt, ss and ff, the model bench 989, 1,290 and 1,093 s, the divider and stagger
benches 202 to 311 s a point, and the faults 568 s.

Other targets:

| Target | What it does |
|---|---|
| `make tools` | loopmeas and its tests, the d_cosim library of the logic, the model and its tests |
| `make unit` | the measurement tests and every Icarus bench in tests/rtl/ |
| `make model`, `make test-model` | the loop model, and its tests |
| `make test-measure`, `make test-noise` | the measurement tests, and the known-answer tests of the DCO noise bench's kick analysis and spectral fit |
| `make signoff` | `signoff run` on the configuration alone |
| `make behavioural` | the closed loop on a behavioural DCO and dividers around the same logic, in build/behavioural |
| `make divider-corners` | the divider bench at tt, ss and ff at -40 and 125 °C, recorded in runs/divider-corners.txt |
| `make dco-corners` | the DCO tuning bench at tt, ss and ff, written to runs/dco-tuning.txt |
| `make blocks` | every block bench at tt, recorded in runs/blocks-tt.txt |
| `make plots` | the plots in doc/plots from the recorded runs |
| `make clean` | removes build/ |

Note that `make dco-corners` overwrites runs/dco-tuning.txt, which also holds the stress, operating-point,
fine-step and buffer runs. `make plots` needs gnuplot and draws the bands from the model bench's recorded band deck runs and the lock
transient from the loop bench's recorded runs at tt.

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
