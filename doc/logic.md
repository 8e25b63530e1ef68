# Loop logic

The logic runs on clk_logic, the inverted reference, so every update happens on the reference's falling edge, half a cycle after the four SAFFs have decided. On that edge it sums the four decisions, updates the loop filter and fine[9:0], and advances the modulator and its delay line. The top module is `sscg_logic` in rtl/. Only the clk domain is built so far.

| Module | Contents |
|---|---|
| sscg_logic | tap sum, gear control, preloads, instances below |
| reset_sync | asynchronous assert, two-flop release of rst_n |
| sigma_delta | third-order single-loop modulator with dither |
| tap_control | modulator delay line, FIR mode, tap-by-tap realignment |
| loop_filter | PI filter, output IIR, clamp to fine[9:0] |
| lock_detector | lock and loss of lock on the integral code |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_logic, 60 MHz |
| rst_n | in | 1 | asynchronous reset, released through reset_sync |
| early | in | 4 | SAFF decisions, 1 = divider edge before the reference edge (DCO fast) |
| start | in | 1 | low holds the loop idle, taking the preloads and holding realign high |
| realign_request | in | 1 | high holds the loop and all realign bits, codes kept |
| fir_mode | in | 1 | 1 = tap k gets y delayed k + 1 cycles, 0 = every tap gets mc[0] |
| fraction | in | 24 | modulator input, 2/3 = 24'hAAAAAB |
| coarse_preload | in | 6 | coarse code, passed to coarse[5:0] |
| integral_preload | in | 18 | integral code, 10 integer and 8 fraction bits |
| gear_preload | in | 1 | 1 = start in the acquisition gear |
| kp_track, kp_acquire | in | 8 | proportional gain, 1/4 LSB per unit of tap sum |
| ki_track, ki_acquire | in | 8 | integral gain, 1/256 LSB per unit of tap sum and cycle |
| iir_shift | in | 3 | output IIR pole at 1 - 2^-shift, 0 bypasses it |
| mc | out | 4 | modulus controls to the four dividers |
| realign | out | 4 | divider hold, released tap by tap |
| coarse | out | 6 | coarse code |
| fine | out | 10 | fine code, 0 to 1023 |
| lock | out | 1 | lock flag |
| acquire | out | 1 | 1 while in the acquisition gear |
| tap_sum | out | 4 | signed tap sum, for observation |
| integral_code | out | 10 | integer part of the integral, for observation |
| modulator_overload | out | 1 | a modulator integrator hit its limit |

The preloads are taken in the first cycle after reset and in every cycle while start is low. In reset the fine code sits at 512 so that the DCO stays near the centre of its fine range.

## Tap sum and loop filter

Each tap adds +1 when late and -1 when early, so the sum runs from -4 to +4 and a positive sum raises the fine code. The filter works in fixed point:

- integral (1/256 LSB): `I += ki * sum`, clamped to 0 to 1023.996
- control: `u = I + 64 * kp * sum` (kp counts quarter LSBs)
- output IIR (1/65536 LSB): `v += (256 * u - v) >>> iir_shift`
- fine = round(v / 65536), clamped to 0 to 1023

A ki of 1 moves the integral by 1/64 LSB a cycle at a full sum, so Ki well below one LSB a cycle is available. The filter holds its state while the taps are held and until two cycles after realign[3] falls (see below).

| Setting | Default | Value |
|---|---|---|
| kp_track | 20 | 5 LSB per unit of tap sum |
| ki_track | 20 | 0.078 LSB per unit and cycle |
| kp_acquire | 40 | 10 LSB |
| ki_acquire | 80 | 0.31 LSB |
| iir_shift | 2 | pole at 0.75, about 2.4 MHz |

The acquisition gear doubles the bandwidth (kp times 2, ki times 4 keeps the damping). It ends after eight sign reversals of the tap sum, each within 16 cycles of the previous one, which happens once the frequency error is small enough for the phase to cross zero regularly. A realignment request always resumes in the tracking gear.

### How the tracking gains were estimated

We linearise the four sign detectors around zero phase error. The modulator's accumulated phase error at 2/3 has a nearly flat distribution of about ±0.8 DCO cycle with a density of 1.0 per DCO cycle at zero (100 000 cycles of the modulator model). One tap then has a gain of 2 × 1.0 per DCO cycle, and four taps 8 / 625 ps = 1.28e10 per second. A fine step held for one reference cycle moves the divider phase by 94 kHz / 1.6 GHz × 16.67 ns = 0.98 ps. The proportional loop gain per cycle is therefore G = 1.28e10 × 0.98 ps × Kp = 0.0125 × Kp, and the bandwidth is about f_ref × G / 2π. For 0.6 MHz, G = 0.063 and Kp = 5 LSB. Ki is set a quarter of the crossover below Kp, Ki = Kp × G / 4 = 0.078 LSB. The IIR pole sits four times above the bandwidth.

The bandwidth scales with the fine gain, so Kp and Ki must scale inversely with the DCO's measured fine step (for example a 70 kHz step needs Kp = 6.7 LSB, kp = 27, and ki = 36 to keep 0.6 MHz and the damping). The DCO's own figure was not yet documented when these defaults were set, so they assume 94 kHz.

## Modulator

The modulator is a third-order single-loop structure with three delaying integrators, a 1-bit quantizer and three feedback loops. In units of the input fraction u (0 to 1) and the output bit y:

```
x1[n+1] = x1[n] + u + d[n] - a0 * y[n]
x2[n+1] = x2[n] + x1[n] + a1 * (1/2 - y[n])
x3[n+1] = x3[n] + x2[n] / b1 + a2 * (1/2 - y[n])
y[n+1]  = (x3[n+1] >= 0)
```

with a0, a1, a2 = 1, 4, 4 and b1 = 4 (a two-bit arithmetic shift). The feedback to the inner stages is centred on 1/2, which keeps them near zero at any input. In the linear model the noise transfer function is (z - 1)^3 / ((z - 1)^3 + k(4(z - 1)^2 + (z - 1) + 1/4)), where k is the quantizer's effective gain. Because x1 integrates u - y exactly, mean(y) equals the input up to the change of x1 over the run. The dither d is ±2^-25 (half an input LSB) from a 23-bit LFSR (x^23 + x^18 + 1, seed 5A3C96), so its mean is exactly zero.

We arrived at this placement by simulating the candidates with the same four numbers. With b1 as a divider between the second and third integrator the structure is stable from 0.15 to 0.85 and diverges at 0.10 and 0.90. With b1 between the first and second integrator it diverges everywhere, and with b1 on both inner stages it stays stable down to 0.05, which would make the range test meaningless.

Integrators carry 25 fraction bits and saturate, which sets modulator_overload.

| Input | Worst x1 | Worst x2 | Worst x3 | Mean error over 100 000 cycles |
|---|---|---|---|---|
| 0.2000 | 2.40 | 8.00 | 3.11 | 9.9e-6 |
| 0.5333 | 1.01 | 3.72 | 2.36 | -4.2e-8 |
| 0.6667 | 1.46 | 5.72 | 2.73 | -5.5e-9 |
| 0.8000 | 2.20 | 7.50 | 3.12 | -1.2e-8 |

The integrator ranges are ±16, ±64 and ±32, so x2 has eight times its worst swing in hand. At 0.05 and 0.95 the integrators run into their limits within a few hundred cycles. The figures come from the logic testbench (Icarus), which also checks the bit stream against the equations above.

## Delay line and realignment

The modulator bit y is registered, and mc[0] is y delayed by one more cycle, mc[k] by k + 1. With the FIR mode off every divider gets mc[0].

realign[3:0] is high in reset, while start is low and while realign_request is high. On release realign[0] falls on one clk edge and realign[k] k edges later. The analog top retimes tap 0's release to the next reference rising edge and each later tap's to tap 0's next output edge, so tap k's first edge comes two cycles after realign[k] falls, and the sum is whole two edges after realign[3] falls. The loop filter therefore takes its first update on that edge, and the lock detector is cleared until then.

| Edge after the first release | realign | loop filter |
|---|---|---|
| 0 | 1110 | held |
| 1 | 1100 | held |
| 2 | 1000 | held |
| 3 | 0000 | held |
| 4 | 0000 | held |
| 5 | 0000 | first update |

## Lock detector

The detector watches the integral's integer part. It takes a reference code when the code leaves a window of ±4 LSB around the current one, and lock rises on the 64th consecutive cycle inside the window (the cycle that takes the reference counts as the first). Lock falls when the integral sits at either end of its range, or when the tap sum stays at +4, or at -4, for 32 consecutive cycles. Leaving the window alone does not drop lock. The same detector serves cold lock and relock, and it is cleared while the loop is held.

## Not built yet

Band search, the triangle and the two-point feed, gain calibration, the monitor, the dropout detector, the register block, and the clk_mon and pclk domains. coarse[5:0] is only the preload for now. These rules hold for them:

- Any missed reference cycle (two tap 0 edges with no reference edge between them, seen in clk_mon) counts as a dropout and leads to realignment.
- The clk_mon domain holds the dropout state until the clk domain acknowledges that its lock detector is cleared.
- While the monitor measures spread depth, the triangle runs 2002 cycles a period and 40 periods are averaged.

## d_cosim wrapper

`sim/sscg_cosim.v` wraps sscg_logic for ngspice's d_cosim with one input and one output vector, because vlnggen orders the ports by Verilator's header. d_cosim maps the first node of each A-line vector to the vector's MSB, and the wrapper lays the bits out so that the A-line reads in port order:

```
.model sscg d_cosim simulation="./sscg_cosim.so" delay=10p
alogic [d_clk d_rst d_e0 d_e1 d_e2 d_e3]
+ [d_mc0 d_mc1 d_mc2 d_mc3 d_ra0 d_ra1 d_ra2 d_ra3
+  d_c0 d_c1 d_c2 d_c3 d_c4 d_c5
+  d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9
+  d_lock d_acq d_s0 d_s1 d_s2 d_s3] sscg
```

d_s0 to d_s3 are the tap sum in two's complement. The integral code is left out because vlnggen's shim shifts a 32-bit int, so a vector must stay below 32 bits. start is tied high and realign_request low.

At time zero the wrapper reads `preload.mem` from the current folder with $readmemh. It holds ten hexadecimal words, one a line, in this order (// comments are allowed). A missing file gives a Verilator warning and these defaults:

| Word | Meaning | Default |
|---|---|---|
| 0 | coarse code | 00 |
| 1 | integral code, 10.8 bits | 20000 (512.0) |
| 2 | gear, 1 = acquisition | 0 |
| 3 | modulator fraction | aaaaab |
| 4 | FIR mode | 1 |
| 5 | kp tracking | 14 |
| 6 | ki tracking | 14 |
| 7 | kp acquisition | 28 |
| 8 | ki acquisition | 50 |
| 9 | IIR shift | 2 |

`sim/build_cosim.sh OUTDIR` builds `OUTDIR/sscg_cosim.so` with `ngspice vlnggen` from the sources, in OUTDIR. `sim/cosim_demo.sp`, run in that folder, drives clk, rst_n and early through adc_bridge and shows the release and the filter responding: realign[3] falls three cycles after realign[0], fine first moves two cycles after that, and with all taps late from then to 600 ns the fine code climbs from 512 to 538.

## Behavioural closed loop

`sim/run_loop.sh OUTDIR` builds the logic and `sim/loop_dividers.v`, then runs `sim/loop_behavioural.sp`. The DCO is a d_osc at 1.6 GHz + (fine - 515) × 94 kHz, driven from fine[9:0] through dac_bridges and a weighted sum. The four dividers are behavioural 26/27 counters in a second Verilated library that capture mc on their own output edge and retime realign like the analog top. Four d_dff detectors are clocked by a 60 MHz d_osc reference. The loop starts in the tracking gear from the preloaded code 512, which is 3 LSB (176 ppm) below the DCO's centre, and the reference is advanced by 200 ps at 1.5 µs. The phase error is the DCO's phase against an ideal 1.6 GHz clock less the reference's shift, sampled once a reference cycle.

| Figure | Default gains | Run |
|---|---|---|
| cycles after the step until the error stays within 20 ps of its final mean | 108 of 125 run (not settled) | behavioural loop, ngspice |
| largest excursion after the step | 287 ps | behavioural loop |
| lock rise, cycles after the loop starts | 63, held to the end | behavioural loop |
| mean frequency error over the last 32 cycles | 56 ppm | behavioural loop |

The loop pulls the 200 ps step back to within about 40 ps in about 70 cycles, but then wanders by ±30 ps over tens of cycles, so it misses "well under 100 cycles" with little ringing. Higher gains (kp 64, ki 40) remove the step in about 12 cycles and turn the wander into a limit cycle of about ±80 ps with a period near 22 cycles. The detector gain seen in the loop is clearly lower than the linear estimate above. The likely cause is that taps 1 to 3 start on whole DCO edges (27, 53 and 80 cycles after tap 0), which offsets each tap's threshold by the modulator's phase error at its release, in thirds of a DCO cycle at 2/3. The gains are not final until this is understood.
