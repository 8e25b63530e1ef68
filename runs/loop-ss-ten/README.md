# Ten-cycle transistor run from a settled start and behavioural settling run, slow corner

Schematic netlists, ss, 1.71 V, 125 °C, resistors and capacitors high. Made by `scripts/loop-bench` from the
project's root with the variables that signoff sets for a command bench (SIGNOFF_DIR, SIGNOFF_HEADER with the
kit's ss section and the high passive corners, SIGNOFF_NETLIST with the seven cells, SIGNOFF_VDD=1.71,
SIGNOFF_CORNER=ss, SIGNOFF_TEMP=125, and a .spiceinit with one thread), in place of
`signoff sim signoff/sscg.toml loop --corner ss`, beside the typical run on a machine with seven to eight busy
cores. `figures.txt` is the bench's output with its CPU and wall time, `phase.txt` the ten-cycle run's
per-cycle table, `behavioural-phase.txt` the behavioural run's and `agreement.txt` the model's tenstep run.
The bench's rules were fixed before the run (step at cycle 16, start settled within 30 ps of its mean over
the six cycles before it).

| Figure | Value |
|---|---|
| preload search, five trials | coarse 55, fine 400, 117.5 kHz/LSB in that band (93.9 kHz/LSB at coarse 32) |
| DCO at the preload codes in the loop deck, cycles 1 to 4, taps held | +10.7 ppm |
| divider periods checked, errors against 26 + mc | 82, 0 |
| slips, runts | 0, none (every tap's high time is 8.37 ns or more) |
| first tap edges | tap 0 at 86.06 ns, tap 1 at 103.26 ns, tap 2 at 119.82 ns, tap 3 at 136.39 ns |
| start spread before the step (6 cycles) | 2.25 ps, settled by the rule |
| reference step | +100.35 ps (later) |
| fine correction over ten cycles | +21 LSB, sign +1 (wrong for a later reference) |
| step_correction_ps (DCO's own phase, ten cycles) | -46.06 |
| divider delay from the counted edge, taps 0 and 2 | 649.4 ps (the run printed 498.2 ps, the mean with taps 1 and 3) |
| SAFF delay from the reference edge | 329.1 ps |
| power over the ten cycles after the step | 9.11 mW |
| ten-cycle run: CPU, accepted and rejected time points, Newton iterations | 1,599 s, 38,744, 1,296, 160,752 |
| whole bench: CPU (user and system), wall | 2,448 s, 2,514 s |
| locked (behavioural settling run and ten-cycle run together) | 0 |

The count is now right at this corner and the runts after each release are gone with this round's divider.
The step still got a correction of the wrong sign, for a reason that the start rule did not see. Tap 2 starts
one DCO period later against tap 0 than at the typical corner. From cycle 8 on, tap 2's error averages 397 ps
more than tap 0's at ss and 228 ps less at tt, a difference of 625 ps, while taps 1 and 3 keep the same
distance from tap 0 at both corners (513 and 315 ps). With one tap a period late the four decisions no longer
balance about the typical lock point, and the loop answers with a steady ramp of the integral: the fine code
climbed by one LSB every two cycles from 400 at cycle 7 to 411 at cycle 26, and the DCO's own phase moved
earlier by 0.5 ps a cycle at first and 7 ps a cycle by the end. Over the six cycles before the step the ramp
had only begun, so the DCO's phase stayed within 2.25 ps of its mean and the start counted as settled. The
step's ten cycles are then the ramp's, not the step's.

The release of taps 1 to 3 on tap 0's output edges (tap 2 through its hold flop, clocked by out0) belongs to the analog top and the logic (failure note on
staggered taps starting one DCO cycle apart between corners). The start rule is too weak for a ramp that
starts slowly; a rule on the drift over the last cycles before the step, or on the integral's movement, must
be fixed before the next run.

The model could not be started alike: its best start (phase 0.970, -674 ppm) missed the transistor tap
errors by 270 ps rms before the step, against its limit of 5 ps, because its release does not put tap 2 a period
late. Its own step correction was +38.5 ps with +21 LSB, so no agreement figure was printed.

The behavioural settling run (behavioural DCO and dividers, the logic through d_cosim, start error +10.7 ppm,
fine gain 117.5 kHz/LSB, divider delay 498 ps as the run printed it, SAFF delay 329 ps, 100 ps step at cycle 24)
locked: lock rose at cycle 76 and held, -44.2 ppm over the last 32 cycles, no slip, no miscount over 634
periods, and 3.2 ps rms deterministic jitter from 1 to 100 MHz over the last 64 cycles. Its fine correction
to the step was +15 LSB, because it was still acquiring.
