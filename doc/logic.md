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

The preloads are taken in the first cycle after reset and in every cycle while start is low. In reset and in that first cycle, coarse[5:0] and fine[9:0] show the preloaded codes directly, so the DCO's banks settle on them before any tap is released. The coarse bank's side nodes settle through 300 kohm resistors and need a few hundred nanoseconds, which the first transistor loop showed as a slow frequency drift after the codes changed at release.

## Tap sum and loop filter

Each tap adds +1 when late and -1 when early, so the sum runs from -4 to +4 and a positive sum raises the fine code. The filter works in fixed point:

- integral (1/256 LSB): `I += ki * sum`, clamped to 0 to 1023.996
- control: `u = I + 64 * kp * sum` (kp counts quarter LSBs)
- output IIR (1/65536 LSB): `v += (256 * u - v) >>> iir_shift`
- fine = round(v / 65536), clamped to 0 to 1023

A ki of 1 moves the integral by 1/64 LSB a cycle at a full sum, so Ki well below one LSB a cycle is available. The filter holds its state while the taps are held and until two cycles after realign[3] falls (see below).

| Setting | Default | Value |
|---|---|---|
| kp_track | 14 | 3.5 LSB per unit of tap sum |
| ki_track | 4 | 1/64 LSB per unit and cycle |
| kp_acquire | 28 | 7 LSB |
| ki_acquire | 16 | 1/16 LSB |
| iir_shift | 3 | pole at 7/8, about 1.3 MHz |

The acquisition gear doubles the bandwidth (kp times 2, ki times 4 keeps the damping). It ends after eight sign reversals of the tap sum, each within 16 cycles of the previous one, which happens once the frequency error is small enough for the phase to cross zero regularly. A realignment request always resumes in the tracking gear.

### How the tracking gains were chosen

A fine step held for one reference cycle moves the divider phase by 94 kHz / 1.6 GHz × 16.67 ns = 0.98 ps. Each cycle the reference edge falls between two DCO edges, and every tap lands on one of the two, so a tap says early or late depending on which edge its count reached. At 2/3 the reference's position between DCO edges turns by two thirds of a DCO cycle every cycle, and the modulator runs in a near 0, 1, 1 pattern, so over three cycles each tap compares the DCO phase against three thresholds a third of a DCO cycle (208 ps) apart. The four taps start on different edges of tap 0 after a release (see below), which staggers their thresholds, so the detector averaged over three cycles is a staircase of about twelve steps across one DCO cycle (we see the tap average move in steps of about 52 ps). Its mean slope is that of four taps over one DCO cycle, 8 / 625 ps = 0.0128 per ps, but there is no gain between two steps.

Two things follow. For errors of several steps the detector is linear with that slope, and the loop gain per cycle is G = 0.0128 × 0.98 × Kp, or 0.044 at Kp = 3.5 LSB, about 0.4 MHz. For errors inside one step the detector is a plain bang-bang one, its gain is higher and the loop is faster. Near lock the DCO phase also drifts between neighbouring steps at a rate set by Kp and the pattern, which is the ±25 ps wander that we saw with the first gains. Over the 533 ns window of the frequency check that wander is worth up to 94 ppm, whatever Kp is, so the gains cannot remove it. What they can do is keep the integral from pushing the phase across several steps in a slow limit cycle. The integral zero sits at Ki / (64 Kp) = 0.0045 a cycle (43 kHz), fourteen times below the bandwidth, and the IIR pole at 7/8 cuts the 20 MHz ripple that the pattern puts on the proportional path. A Ki of 5 and above lets the integral wander more than the lock window allows, and a Kp well below 3 LSB leaves the proportional path too little room to hold a 300 ppm offset while the integral is still moving.

We measured the bandwidth from the step response, averaged over 96 runs (48 DCO start phases, both signs) of the event model of the loop below, so that the staircase averages out. The DCO phase follows the reference step, and the time τ to 63 % of the step gives f = 1/(2π τ). The result depends on the step size, as it must for a bang-bang loop:

| Step | τ (cycles) | 10 to 90 % (cycles) | Bandwidth | Overshoot |
|---|---|---|---|---|
| 20 ps | 8 | 8 | 1.2 MHz | 38 % |
| 60 ps | 16 | 16 | 0.6 MHz | 11 % |
| 250 ps | 30 | 39 | 0.3 MHz (slew) | 5 % |

The 250 ps step is slewed, since its mean tap sum is only about 2 and the phase recovers by about 7 ps a cycle. For errors of 20 to 60 ps the loop sits between 0.6 and 1.2 MHz, inside 0.5 to 2 MHz. The 38 % overshoot at 20 ps means peaking near or above 3 dB at small amplitude, which the model's transfer measurement must check.

Kp and Ki must scale inversely with the DCO's measured fine step. The sweep was done at 94 kHz. With the same codes, a 70 kHz DCO behaves like Kp = 2.6 LSB here and misses 50 ppm in 14 of 72 runs (worst 143 ppm), so for a 70 kHz step kp = 19 and ki = 5 are needed. A DCO faster than assumed is less critical (at 120 kHz the worst run gives 64 ppm).

## Modulator

The modulator is a third-order single-loop structure with three delaying integrators, a 1-bit quantizer and three feedback loops. In units of the input fraction u (0 to 1) and the output bit y:

```
x1[n+1] = x1[n] + u + d[n] - a0 * y[n]
x2[n+1] = x2[n] + x1[n] + a1 * (1/2 - y[n])
x3[n+1] = x3[n] + x2[n] / b1 + a2 * (1/2 - y[n])
y[n+1]  = (x3[n+1] >= 0)
```

with a0, a1, a2 = 1, 4, 4 and b1 = 4 (a two-bit arithmetic shift). The feedback to the inner stages is centred on 1/2, which keeps them near zero at any input. In the linear model the noise transfer function is (z - 1)^3 / ((z - 1)^3 + k(4(z - 1)^2 + (z - 1) + 1/4)), where k is the quantizer's effective gain. Because x1 integrates u - y exactly, mean(y) equals the input up to the change of x1 over the run. The dither d is ±2^-25 (half an input LSB) from a 23-bit LFSR (x^23 + x^18 + 1, seed 5A3C96), so its mean is exactly zero. Such a dither cannot break the 0, 1, 1 pattern at 2/3 within a run, and we kept it. Larger dithers (a ±2^-9 to ±2^-5 input dither, a first-differenced input dither so that its sum stays bounded, and a differenced dither of ±1/32 to ±2 at the quantizer input) all made the tap decisions less pattern-bound but did not make the loop quieter, because their noise reaches the detector below the bandwidth while the pattern's ripple sits at 20 MHz. None lowered the rms of the 32-cycle frequency in the event model by more than a tenth, and the larger ones raised it severalfold.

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
| 5 | kp tracking | 0e |
| 6 | ki tracking | 04 |
| 7 | kp acquisition | 1c |
| 8 | ki acquisition | 10 |
| 9 | IIR shift | 3 |

`sim/build_cosim.sh OUTDIR` builds `OUTDIR/sscg_cosim.so` with `ngspice vlnggen` from the sources, in OUTDIR. `sim/cosim_demo.sp`, run in that folder, drives clk, rst_n and early through adc_bridge and shows the release and the filter responding: realign[3] falls three cycles after realign[0], fine first moves two cycles after that, and with all taps late from then to 600 ns the fine code climbs from 512 to 538.

## Behavioural closed loop

`sim/run_loop.sh OUTDIR [OFFSET_PPM STEP_PS START_DEG]` builds the logic and `sim/loop_dividers.v`, then runs `sim/loop_behavioural.sp` through the same case as the transistor loop (170 reference cycles, tracking gear, preloaded code 512, a 250 ps reference phase step at cycle 24; the transistor bench now runs 80 cycles with a 100 ps step at cycle 8). The DCO is a d_osc at 1.6 GHz + (fine - fine0) × 94 kHz, with fine0 set so that code 512 is OFFSET_PPM fast, and it starts at START_DEG of its cycle. The four dividers are behavioural 26/27 counters in a second Verilated library that capture mc on their own output edge and retime realign like the analog top. Four d_dff detectors are clocked by a 60 MHz PWL reference, whose edges from cycle 24 on are delayed by STEP_PS. With LOOP_REUSE=1 the libraries already in OUTDIR are kept. The run takes about 25 s.

The script reads the waveforms with loopmeas, as the transistor bench does, and prints its figures (lock, slips, the last-32-cycle frequency from DCO edges). The tap-averaged phase still carries the modulator's pattern of ±100 ps or more, so loopmeas' settling figure (30 ps band on the raw tap average) never settles here. The deck therefore also prints `dco_settle_cycles`, the cycles after the step until the DCO's own phase error (the tap average less the modulator's share) stays within 20 ps of its mean over the last 32 cycles.

Twelve runs with the defaults above, start phase 137.5° × seed:

| Seed | Start (°) | Offset (ppm) | Step (ps) | Lock rise (cycle) | Settle (cycles) | Last 32 cycles (ppm) |
|---|---|---|---|---|---|---|
| 1 | 137.5 | -300 | +250 | 76 | 77 | 1.2 |
| 2 | 275.0 | 0 | +250 | 76 | 85 | -12.7 |
| 3 | 52.5 | +300 | +250 | 76 | 68 | -12.3 |
| 4 | 190.0 | -300 | -250 | 76 | 43 | -3.4 |
| 5 | 327.5 | 0 | -250 | 76 | 85 | 22.1 |
| 6 | 105.0 | +300 | -250 | 76 | 46 | -10.1 |
| 7 | 242.6 | -300 | -250 | 76 | 6 | -7.9 |
| 8 | 20.1 | 0 | +250 | 76 | 69 | 20.0 |
| 9 | 157.6 | +300 | +250 | 76 | 74 | -13.2 |
| 10 | 295.1 | -300 | +250 | 76 | 54 | 2.0 |
| 11 | 72.6 | 0 | -250 | 76 | 77 | 6.2 |
| 12 | 210.1 | +300 | -250 | 76 | 44 | 19.2 |

Lock rose at cycle 76 and stayed high in every run, with no slip. The worst frequency error is 22 ppm. The event model (below) gives the same picture over 72 runs (12 start phases, three offsets, both steps): worst 42 ppm, rms 16.5 ppm, against 217 ppm worst and lock as late as cycle 158 with the first gains (kp 20, ki 20, shift 2). Settling is the weak point. Five of the twelve runs settle within 60 cycles of the step and the slowest take 85, because the 250 ps step is slewed at about 7 ps a cycle and the phase then has to find its step of the staircase. The largest excursion after the step reaches 680 ps in some runs, more than the step itself, and its cause has not been traced yet.

For sweeps we use an event model of the same loop in C++ around the Verilated logic, with the DCO phase integrated exactly between code changes. It runs a case in about 10 ms, so that gains, IIR placement and dither variants could be compared over hundreds of runs. It agrees with the deck on the lock cycle and on the spread of the frequency error (rms 16.5 ppm there, 12.9 ppm over the twelve deck runs), not run by run, because the deck's d_osc moves its edges by up to a time step.
