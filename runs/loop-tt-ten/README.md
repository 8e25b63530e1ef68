# Ten-cycle transistor run from lock, typical corner

Schematic netlists, tt, 1.8 V, 27 °C. Made by

```
LOOP_CYCLES=2 signoff sim signoff/sscg.toml loop --corner tt
```

from the project's root, after `make tools`. `figures.txt` is the bench's output and `phase.txt` the
per-cycle table of the ten-cycle run (tap errors, the DCO's lag against the reference-locked grid, the
reference's own lag, their difference and the fine code). The whole run was cut to two reference cycles
on purpose, to check its wiring without an hour of simulation: it ran to its end, and loopmeas then
refused it for having too few reference edges, so the bench exited non-zero after the ten-cycle
figures. The 80-cycle whole run was not made with this version of the bench.

| Figure | Value |
|---|---|
| preload search | coarse 32, fine 660, -18.75 ppm, 112.3 kHz/LSB |
| check run at those codes | +363.9 ppm, so fine 655 (about +13 ppm) |
| divider periods checked, errors against 26 + mc | 51, 0 |
| slips | 0 |
| reference step | +99.96 ps (later) |
| fine correction over ten cycles | -2 LSB, sign -1 (right for a later reference) |
| step_correction_ps (DCO's own phase, ten cycles) | -3.0 |
| divider delay from the counted rising edge | 546.8 ps |
| SAFF delay from the reference edge | 236.4 ps |
| power over the ten cycles | 9.94 mW |
| wall time, ten-cycle run beside the 2-cycle whole run | 2303 s on a loaded machine |
| wall time, check run (4 cycles) | 355 s |

The fine code first rose by 2 LSB after the step and then fell by 3 below its start, so the summed
correction is small and its sign rests on a few LSB. The DCO's own phase moved less than 12 ps in the
ten cycles for a 100 ps step (failure note on the uncorrected reference delay).

`first-run-figures.txt` and `first-run-phase.txt` come from the same command with `LOOP_CYCLES=12`,
before the check run was added: the DCO then ran 358 ppm fast at the searched fine code 660, and the
step correction of -62 ps was mostly that drift (failure note on preloaded codes inside the analog top).
Its 12-cycle whole run ended at its asked time and was refused by loopmeas because the last-32-cycle
lock window needs 33 cycles.
