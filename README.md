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
and estimated wire loads; no block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Closed loop on transistors reaches and holds lock | locked | locked, lock at cycle 71 and held | no figure yet, see below | no figure, the deck finds no operating point | schematic, loop bench |
| Mean frequency error over the last 32 reference cycles | 100 ppm | -76 ppm | no figure yet | no figure | schematic, loop bench |
| Power of the analog top in lock | 30 mW | 9.9 mW | | | schematic, loop bench |
| DCO range with the fine code at its ends | 1.56 to 1.64 GHz | 1.406 to 1.831 GHz | 1.319 to 1.746 GHz | 1.478 to 1.886 GHz | schematic, dco_tuning bench |
| Coarse step near mid-code | about 4 MHz | 5.0 MHz | 5.4 MHz | 4.6 MHz | schematic, dco_tuning bench |
| Fine step near mid-code | about 94 kHz | 112 kHz | 94 kHz | 113 kHz | schematic, dco_tuning bench |
| Divider periods that differ from 26 + mc | 0 | 0 | 0 | 0 | schematic, divider bench |
| First divider edge after realign, from the reference edge | 1 DCO period | 0.55 | 0.66 | 0.89 | schematic, divider bench |
| clk_out duty cycle at the PHY load | 45 to 55 % | 50.5 % | 51.3 % | 49.3 % | schematic, cml2cmos bench |
| Prescaler ratio at 1.94 GHz | 16 | 16 | 16 | 16 | schematic, prescaler bench |

The loop bench starts in the tracking gear from codes found on the same corner's transistors (a preload
search on the oscillator and its buffer), releases the four taps one a reference cycle, steps the reference
phase by 100 ps at cycle 8 and runs 80 reference cycles. At the typical corner the loop locked: the lock flag rose at cycle 71 and stayed high,
no tap slipped a cycle, the mean frequency over the last 32 cycles was 1.599878 GHz (-76 ppm), and the
tap-averaged phase error, averaged over 12 cycles, stayed within 80 ps of its final mean from 39 cycles after
the step. The four taps keep the modulator's pattern, so a single cycle's mean swings by about ±150 ps. The
run took 59 minutes on a loaded machine, 44 s a reference cycle, and the bench's `minutes` key is set to 80 for
that reason. At the slow corner the first run stopped in the preload search, whose frequency window did not
fit the slow DCO (since mended), and a hand run of the mended bench had not finished when these figures were
written. At the fast corner the deck finds no operating point (failure note on the fast-corner operating point),
so that corner gives no figure either. The run was sized from a timed run of twelve reference cycles with the first divider, which took
712 s for 22,757 time steps (31 ms a step, about 1,300 devices).

Every other row of the specification waits for parts that are not built yet: the C++ loop model (lock time,
relock, bandwidth, peaking, jitter, triangle tracking, peak power reduction, monitor error and the agreement
with the transistors), the mismatch bench, the band search, the triangle and two-point feed, the monitor, the
DCO layout and the logic's flow. `signoff/pending` lists each with its reason.

## Using it

On a fresh machine of this kind (with ngspice 45, Verilator, Icarus Verilog, g++ and the sky130A kit under
`$PDK_ROOT`):

```
make          # builds the tools and runs the closed loop on transistors at the typical corner
make test     # what CI runs: unit tests, then signoff run on signoff/sscg.toml, then the open items
```

Other targets: `make behavioural` closes the loop on a behavioural DCO and dividers around the same logic,
`make divider-corners` runs the divider bench at tt, ss and ff, and `make blocks` runs every block bench at tt.
The longer sweeps record their output under `runs/`.

The project needs `signoff`, the sign-off command of this machine (`signoff help`). It judges what the
project builds and is not part of it. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI
prints. Rows with no colon in that list are parts of the specification that are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `analog_top.spice`, the level above them |
| `benches/` | ngspice testbenches of the blocks and the closed-loop decks |
| `rtl/` | the synthesisable SystemVerilog logic |
| `sim/` | the d_cosim wrapper of the logic and the behavioural closed loop |
| `src/measure/` | `loopmeas`, which reads ngspice waveforms and measures phase, frequency, lock and power |
| `scripts/` | the closed-loop bench that signoff runs, its preload search, and the CI test driver |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement code and the logic, and planted faults |
| `doc/` | block notes, the logic, the review table and notes on design failures |
