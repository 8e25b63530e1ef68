# Datasheet: 1.6 GHz spread-spectrum clock generator

SKY130, 1.8 V ±5 %, -40 to 125 °C. Fractional-N bang-bang digital PLL with four-tap FIR-embedded binary
phase detection, LC DCO with 6-bit coarse and 10-bit fine banks, 60 MHz reference, 1.600 GHz output with a
30 kHz, -5000 ppm down-spread triangle. Every figure below names its run. "Schematic" figures come from the
hand-written netlists with junction areas and estimated wire loads, and "model" figures from the C++ loop model
on parameter files written from those runs. No block is drawn yet, so none comes from an extracted layout.

## Pins

The analog top holds the bias, DCO, buffer, reference buffer, four dividers and SAFFs, the prescaler and the
realign retiming flops and start gates.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground of the analog blocks |
| en | in | enables the bias block (high = on) |
| ref_in | in | 60 MHz reference from the pad |
| clk_logic | out | inverted reference, the logic's 60 MHz clock |
| early[3:0] | out | tap decisions, 1 = divider edge before the reference edge |
| mc[3:0] | in | modulus of each tap's next count, 1 = 27 |
| realign[3:0] | in | high holds a tap's divider, released on a reference edge (tap 0) or tap 0's second output edge (taps 1 to 3) |
| coarse[5:0], fine[9:0] | in | DCO codes, higher = faster |
| clk_mon | out | DCO clock divided by 16 for the monitor |
| tap0 | out | divider 0's output, buffered, for the logic's slip check and missed-cycle rule |
| clk_out | out | PHY clock |

The logic top, `sscg_digital`, connects to those pins and gives the host these:

| Pin | Direction | Description |
|---|---|---|
| pclk | in | host register clock |
| rst_n | in | asynchronous reset of every clock domain |
| addr[5:0], wdata[15:0], write | in | register write, taken on a pclk edge with write high |
| rdata[15:0] | out | read data for addr |
| lock | out | lock, from the clk_mon domain, low whenever clk_mon is not running |
| loss_of_lock | out | rises when lock falls and stays up until lock returns |
| cal_fail | out | calibration has given up, lock is never claimed |

## Registers

Writes land in a staged copy. Writing 1 to CONTROL bit 0 checks it and, if every value is in range, applies it
whole at the triangle's top. The full map with every bit and reset value is in Loop logic, Registers.

| Address | Name | Contents |
|---|---|---|
| 0x00 | CONTROL | apply, monitor measurement, calibrate again, clear status |
| 0x01 | MODE | spreading, FIR mode, bypass, open loop, acquisition gear, monitor gate alignment, enable |
| 0x02, 0x03 | RATIO_LOW, RATIO_HIGH | modulator fraction, 24 bits (2/3 = 0xaaaaab) |
| 0x04, 0x05 | SPREAD_DEPTH, SPREAD_HALF_PERIOD | triangle depth and half period (8738 and 1000 give -5000 ppm at 30 kHz) |
| 0x06 to 0x09 | KP_TRACK, KI_TRACK, KP_ACQUIRE, KI_ACQUIRE | loop gains of both gears |
| 0x0a | FILTER | IIR shift and modulator dither |
| 0x0b | MONITOR_GATE | monitor gate length in reference cycles |
| 0x0c to 0x0f | COARSE_PRELOAD, INTEGRAL_LOW, INTEGRAL_HIGH, GAIN_REFERENCE | preloads for bypass and open loop, gain reference span |
| 0x10 | STATUS | lock, loss of lock, cal_fail, dropout, refusals and their causes |
| 0x11 to 0x15 | CALIBRATION, FINE_SPAN, GAIN_SCALE, FEED_GAIN_LOW, FEED_GAIN_HIGH | band-search result, measured fine range, gain and feed scales |
| 0x16, 0x17 | MONITOR_COUNT, MONITOR_STATUS | last monitor count and its flags |
| 0x18 | FINE_CODE | fine code in force |
| 0x19 to 0x3f | reserved | read 0, writes ignored |

## Performance

Where a cell holds two figures they are at -40 and 125 °C. A pending cell has no recorded run yet.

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
| Prescaler ratio at 1.4, 1.6 and 1.94 GHz | 16 | 16 | 16 | 16 | schematic, prescaler bench |
| Power of the analog top in lock | 30 mW at typical | 10.11 mW | 9.43 mW, not a row | 11.04 mW, not a row | schematic, ten-cycle run of the loop bench |
| Closed loop on transistors locks, whole run | locked, typical | no figure, open: the whole run needs at least 96 cycles, about two CPU-hours, which CI does not hold (make loop) | not a row | not a row | schematic, loop bench |
| Closed loop locks at every corner | locked | no, open (start drifts -1.11 ps a cycle) | no, open (start drifts -4.94 ps a cycle) | yes (start settled, -0.88 ps a cycle; behavioural run locked at cycle 93) | schematic, loop bench (behavioural settling run and ten-cycle transistor run) |
| Model against transistors on a phase step | within 20 % | 2.1 %, met | 3.5 %, met | 19.9 %, met | model and schematic, loop bench (clean-clone CI run on e177f74) |
| Logic bench, failed checks | 0 | 0 | no corner | no corner | model, logic bench |
| Outputs unknown after reset | 0 | 0 | no corner | no corner | Icarus, tb_reset |
| Flow slack, derate, routing, logic power | | open, no flow script | | | OpenROAD flow |
| Divider periods that differ from 26 + mc | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, divider bench |
| First divider edge after realign | 1 DCO period | 0.49, 0.53 | 0.90, 0.83 | 0.66, 0.58 | schematic, divider bench |
| Largest voltage on a DCO device | 1.95 V | 1.831, 1.831 V | 1.729, 1.723 V | 1.923, 1.929 V | schematic, dco_stress bench |
| Stagger of taps 1 and 3 against half a DCO period | 3 % | 1.21, 1.43 % | 1.13, 1.43 % | 1.20, 1.27 % | schematic, stagger bench |
| Each tap's whole-cycle place against its intended count | 0.25 DCO period | 0.007, 0.008 | 0.006, 0.008 | 0.008, 0.008 | schematic, stagger bench at the lock code |
| DCO, bias and buffer operating point | converges | yes, yes | yes, yes | yes, yes | schematic, dco_op bench |

The model rows use the settings chosen in the model (Loop model, Loop settings): the corrected release in the
logic, the stagger of taps 1 and 3 from the second buffer on the swapped tank, and the gains scaled by each
corner's fine step. Every figure in the table is from the last sign-off run (`.ci/run` on a clean clone of
17d00c0). The README gives the same table with its notes.

## Power

Each block on its own bench with its real loads. The DCO and buffer rows include the reference diodes that the
bias block's sinks feed, so the bias row is the bias block's own supply.

| Block | Budget at typical (mW) | Typical (mW) | Slow (mW) | Fast (mW) | Run |
|---|---|---|---|---|---|
| DCO core and banks | 6.0 | 4.23 | 3.96 | 4.61 | schematic, dco_tuning bench, coarse 32, fine 512 |
| cml2cmos with the PHY load | 5.0 | 3.20 | 2.92 | 3.52 | schematic, cml2cmos bench at 1.6 GHz |
| four dividers | 5.0 | 0.57 | 0.56 | 0.61 | schematic, divider_top bench at 1.6 GHz, four times 0.142, 0.139 and 0.153 mW (the clock pin's charge is the buffer's) |
| prescaler | 1.0 | 0.072 | 0.067 | 0.077 | schematic, prescaler bench at 1.6 GHz |
| refbuf and four SAFFs | 1.0 | 0.12 | 0.11 | 0.13 | schematic, refbuf and saff benches |
| bias, own supply | 0.5 | 0.075 | 0.071 | 0.082 | schematic, bias bench |
| logic | 2.0 | pending, no flow script | | | OpenROAD flow |
| whole analog top in lock | | 10.11 | 9.43 | 11.04 | schematic, ten-cycle runs of the loop bench in the clean-clone CI run on 482e4f5 |

Over the temperature ends the DCO draws 2.50 to 7.33 mW, and at the fast corner and 125 °C it is over its 6 mW
budget (schematic, dco_op bench).

## Plots

- `doc/plots/dco_tuning.png`: each coarse band from fine 0 to fine 1023 at tt, ss and ff, with 1.56 to 1.64
  GHz shaded (schematic, dco_bands deck in the model bench, `signoff sim` at each corner, coarse sides on
  res_high_po).
- `doc/plots/lock_transient.png`: the DCO's own phase error against the reference-locked grid and the fine
  code at tt, for the behavioural settling run (lock rose at cycle 76) and the ten-cycle transistor run with its
  100 ps reference step at cycle 16 (loop bench hand runs, runs/loop-tt-ten). The settling run's phase settles
  to a static offset of about -600 ps, which the bang-bang loop does not need to remove.
- `doc/plots/phase_noise.png`: L(f) at ss with spreading on, from the model's jitter scenario on the model bench's
  ss parameter file of the sign-off run on 17d00c0, the loop alone without noise and with each device noise
  source alone and all together (model, runs/model/phase-noise-ss-spread_on.txt). The loop's own pattern sets
  the curve at every offset from 100 kHz to about 30 MHz, and device noise shows only above that. Integrated
  from 1 to 100 MHz that is 2.705 ps without noise and 2.662 ps with every source (runs/model/jitter-by-source-ss.txt).

## Not yet characterised

The whole closed loop on transistors at tt within the sign-off time, lock at tt and ss (met at ff), relock, the jitter at ss, the mismatch bench, the background gain calibration, the DCO layout and
the logic's flow. The list of open items, `signoff/pending`, holds each of them.
