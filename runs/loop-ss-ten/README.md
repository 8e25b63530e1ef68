# Ten-cycle transistor run from lock and behavioural settling run, slow corner

Schematic netlists, ss, 1.71 V, 125 °C, resistors and capacitors high. Made by `scripts/loop-bench` from the
project's root with the variables that signoff sets for a command bench (SIGNOFF_DIR, SIGNOFF_HEADER with the
kit's ss section and the high passive corners, SIGNOFF_NETLIST with the seven cells, SIGNOFF_VDD=1.71,
SIGNOFF_CORNER=ss, SIGNOFF_TEMP=125, and signoff's .spiceinit with one thread), in place of
`signoff sim signoff/sscg.toml loop --corner ss`, so that it could run beside a typical run without sharing
its folder. `figures.txt` is the bench's output, `phase.txt` the ten-cycle run's per-cycle table and
`behavioural-phase.txt` the behavioural run's.

| Figure | Value |
|---|---|
| preload search | coarse 52, fine 457, +137.5 ppm, 93.6 kHz/LSB |
| check run at those codes | +141.0 ppm, so fine 455 (about +24 ppm) |
| divider periods checked, errors against 26 + mc | 54, 3 |
| slips | 0 |
| reference step | +100.05 ps (later) |
| fine correction over ten cycles | +32 LSB, sign +1 (wrong for a later reference) |
| step_correction_ps (DCO's own phase, ten cycles) | -40.1 |
| SAFF delay from the reference edge | 336.1 ps |
| power over the ten cycles | 9.29 mW |
| locked (behavioural settling run and ten-cycle run together) | 0 |
| wall time: check run, ten-cycle run, behavioural run | 379 s, 1780 s, 64 s |

The three count errors are real. Each of taps 1 to 3 puts out a runt of under 200 ps about 1.5 ns after its
release (tap 1 at 87.5 ns, tap 2 at 104.4 ns, tap 3 at 120.6 ns), which the count reads as a period of about
24.6 DCO cycles. Every later period is 26 or 27 as mc asks, within 0.006 of a period. The same taps at the
typical corner give no runt.

The fine code rose by up to 4 LSB after the step, so the DCO moved 40 ps earlier while the reference moved
100 ps later. The four tap errors at cycles 7 to 10 average +238 ps, against +125 ps at the same cycles of the
typical run with the same modulator pattern, so the release left the taps about 110 ps later than at the
typical corner. The loop spent the ten cycles pulling that in, and the run did not start in lock in the sense
the check needs.

The divider delay printed by this run (25.3 ps) is measured from the latest rising clock edge. At this corner
the divider's output lands just after the rising edge that follows the counted one, so the true delay is one
DCO period more, about 650 ps. The behavioural run below took the 25.3 ps figure, which only shifts the lock
point of its dividers.

The behavioural settling run (behavioural DCO and dividers, the logic through d_cosim, start error +24.04 ppm,
fine gain 93.6 kHz/LSB, divider delay 25.3 ps, SAFF delay 336 ps, 100 ps step at cycle 24) locked: lock rose at
cycle 76 and held, -15.8 ppm over the last 32 cycles, no slip, no miscount over 634 periods, the DCO's phase
error within 40 ps of its final mean from the step on, and 7.0 ps rms deterministic jitter from 1 to 100 MHz
over the last 64 cycles. Its fine correction to the step was +50 LSB, because the loop was still acquiring.
