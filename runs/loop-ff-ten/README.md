# Ten-cycle transistor run from a settled start and behavioural settling run, fast corner

Schematic netlists, ff, 1.89 V, -40 °C, resistors and capacitors low. Made by `scripts/loop-bench` from the
project's root with the variables that signoff sets for a command bench (the kit's ff section with the low
passive corners in SIGNOFF_HEADER, the seven cells in SIGNOFF_NETLIST, SIGNOFF_VDD=1.89, SIGNOFF_CORNER=ff,
SIGNOFF_TEMP=-40, one thread), in place of `signoff sim signoff/sscg.toml loop --corner ff`, on a machine
with seven to eight busy cores. `figures.txt` is the bench's output with its CPU and wall time, `phase.txt`
the ten-cycle run's per-cycle table, `behavioural-phase.txt` the behavioural run's and `agreement.txt` the
model's tenstep run. The bench's rules were fixed before the run (step at cycle 16, start settled within
30 ps of its mean over the six cycles before it). The operating point now converges at this corner.

| Figure | Value |
|---|---|
| preload search, five trials | coarse 18, fine 517, 117.5 kHz/LSB in that band |
| DCO at the preload codes in the loop deck, cycles 1 to 4, taps held | +433 ppm |
| divider periods checked, errors against 26 + mc | 83, 0 |
| slips | 0 |
| start spread before the step (6 cycles) | 6.9 ps, settled by the rule |
| reference step | +100.00 ps (later) |
| fine correction over ten cycles | -28 LSB, sign -1 (right for a later reference) |
| step_correction_ps (DCO's own phase, ten cycles) | +70.07 |
| divider delay from the counted edge, taps 0 and 2 | 503.2 ps |
| SAFF delay from the reference edge | 184.5 ps |
| power over the ten cycles after the step | 10.73 mW |
| ten-cycle run: CPU, accepted and rejected time points, Newton iterations | 2,118 s, 40,625, 4,280, 206,072 |
| whole bench: CPU (user and system), wall | 3,144 s, 3,225 s |
| locked (behavioural settling run and ten-cycle run together) | 1 |

The corner passes the bench's rule, but the sign does not come from the step alone. The DCO started 433 ppm
fast at the preload codes, every tap ran early after the release (mean errors -116, -228, -344 and -426 ps
from cycle 8 on), and the fine code was already falling by one LSB a cycle from cycle 10 (517 to 512 at
cycle 14). The step's ten cycles continue that ramp, in the direction that a later reference also asks for,
and the DCO's own phase moved 70 ps later. As at the slow corner, the six-cycle band does not see a ramp of
the integral that starts slowly (failure note on the step taken during the release's pull-in).

The model could not be started alike: its best start (phase 0.793, +238 ppm) missed the transistor tap errors
by 301 ps rms before the step, against its limit of 5 ps, so no agreement figure was printed. Its own step
correction was -35.6 ps with -24 LSB.

The behavioural settling run (behavioural DCO and dividers, the logic through d_cosim, start error +433 ppm,
fine gain 117.5 kHz/LSB, divider delay 503 ps, SAFF delay 184 ps, 100 ps step at cycle 24) locked: lock rose at
cycle 124 and held, -10.6 ppm over the last 32 cycles, no slip, no miscount, and 6.2 ps rms deterministic
jitter from 1 to 100 MHz over the last 64 cycles.
