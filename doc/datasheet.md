# Datasheet: 1.6 GHz spread-spectrum clock generator

SKY130, 1.8 V ±5 %, -40 to 125 °C. Fractional-N bang-bang digital PLL with four-tap FIR-embedded binary
phase detection, LC DCO with 6-bit coarse and 10-bit fine banks, 60 MHz reference, 1.600 GHz output.
Every figure below names its run. None comes from an extracted layout, because no block is drawn yet, and
none comes from the C++ loop model, which is not built yet.

## Pins of the analog top

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground of the analog blocks |
| en | in | enables the bias block (high = on) |
| ref_in | in | 60 MHz reference from the pad |
| clk_logic | out | inverted reference, the logic's 60 MHz clock |
| early[3:0] | out | tap decisions, 1 = divider edge before the reference edge |
| mc[3:0] | in | modulus of each tap's next count, 1 = 27 |
| realign[3:0] | in | high holds a tap's divider, released on a reference edge (tap 0) or tap 0's output edge (taps 1 to 3) |
| coarse[5:0], fine[9:0] | in | DCO codes, higher = faster |
| clk_mon | out | DCO clock divided by 16 for the monitor |
| clk_out | out | PHY clock |

## Performance

Each row of the specification, with its limit and where it stands.

| Row | Limit | Result | Run |
|---|---|---|---|
| DCO range, 1.56 to 1.64 GHz covered at every corner | covered | covered at tt, ss and ff with fine at its ends and at mid-range | schematic, dco_tuning bench (the model bench and layout are not built) |
| Adjacent-band overlap | 1 MHz | not measured over every band | model bench not built |
| Band overlap and fine DNL under mismatch | 1 MHz, 1 LSB | not measured | mismatch bench not built |
| Cold lock with band search | 25 µs | not measured | model and band search not built |
| Relock after a 10 µs dropout | 3 µs | not measured | model and dropout handling not built |
| Loop bandwidth | 0.5 to 2 MHz | not measured | model not built |
| Peaking | 3 dB | not measured | model not built |
| Jitter, 1 to 100 MHz, ss, spreading on | 2.5 ps rms | not estimated | model and noise benches not built |
| Triangle tracking | 500 ppm | not measured | triangle and model not built |
| Peak power reduction at 100 kHz RBW | 10 dB (15 dB stretch) | not measured | triangle and model not built |
| Monitor reading, 2048-cycle gate | ±0.05 % | not measured | monitor and model not built |
| Power at typical, on transistors | 30 mW | 9.9 mW for the analog top in lock, logic not included | schematic, loop bench, tt |
| Lock on transistors at typical | locked | locked, -76 ppm, no slip | schematic, loop bench, tt |
| Lock on transistors at every corner | locked | tt locked; ss not yet run to the end; ff finds no operating point | schematic, loop bench |
| Model against transistors on a phase step | 20 % | not compared | model not built |
| Logic bench and reset test, flow slack and routing | 0 failures, no negative slack | not run | logic bench and flow not built |
| Divider count against 26 + mc, R1 sweep | 0 errors | 0 at tt, ss and ff | schematic, divider bench |
| Divider first edge after realign | 1 DCO period | 0.55, 0.66, 0.89 at tt, ss, ff | schematic, divider bench |

## Power at the typical corner

| Block | Budget (mW) | Simulated (mW) | Run |
|---|---|---|---|
| DCO core and banks | 6.0 | 5.85 | schematic, dco_tuning bench, coarse 32, fine 512 |
| cml2cmos with the PHY load | 5.0 | 3.19 | schematic, cml2cmos bench |
| four dividers | 5.0 | 0.95 | schematic, divider_top bench, four times one divider (clock pin charge is the buffer's) |
| prescaler | 1.0 | 0.07 | schematic, prescaler bench at 1.6 GHz |
| refbuf and four SAFFs | 1.0 | 0.12 | schematic, refbuf and saff benches |
| bias | 0.5 | 0.33 | schematic, bias bench, with the currents it sinks |
| whole analog top in lock | 30 (limit with the logic) | 9.9 | schematic, loop bench at tt |

## Plots

- `doc/plots/dco_tuning.png`: DCO frequency against fine code at coarse 0, 32 and 63, at tt, ss and ff
  (schematic, dco_tuning bench). The shaded band is 1.56 to 1.64 GHz.
- `doc/plots/lock_transient.png`: the closed loop on transistors at tt, tap-averaged phase error and fine
  code by reference cycle, with the 100 ps reference step at cycle 8 (schematic, loop bench).

Both are drawn by `scripts/plots` from the runs recorded under `runs/`.

## Not yet characterised

Band search, the triangle and two-point feed, gain calibration, the monitor, dropout handling, the register
block, the C++ loop model (and with it lock time, relock, bandwidth, peaking, jitter, triangle tracking, peak
power reduction and the monitor error), the mismatch bench, the DCO layout and the logic's flow. The list of
open items, `signoff/pending`, holds each of them.
