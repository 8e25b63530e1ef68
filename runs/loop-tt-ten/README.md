# Ten-cycle transistor run from lock and behavioural settling run, typical corner

Schematic netlists, tt, 1.8 V, 27 °C. Made by `scripts/loop-bench` from the project's root with the variables
that signoff sets for a command bench (SIGNOFF_DIR, SIGNOFF_HEADER with the kit's tt section, SIGNOFF_NETLIST
with the seven cells, SIGNOFF_VDD=1.8, SIGNOFF_CORNER=tt, SIGNOFF_TEMP=27, and a .spiceinit with one thread),
in place of `signoff sim signoff/sscg.toml loop --corner tt`, so that it could run beside the slow corner.
The machine carried seven to eight busy cores through the run. `figures.txt` is the bench's output with its
CPU and wall time, `phase.txt` the ten-cycle run's per-cycle table, `behavioural-phase.txt` the behavioural
run's, and `agreement.txt` the model's tenstep run.

The bench's rules were fixed before this run: the step comes at cycle 16, the taps are released by cycle 7,
and the start counts as settled when the DCO's own phase over cycles 10 to 16 stays within 30 ps of its mean.

| Figure | Value |
|---|---|
| preload search, three trials | coarse 32, fine 703, 116.25 kHz/LSB |
| DCO at the preload codes in the loop deck, cycles 1 to 4, taps held | +245 ppm |
| DCO's own phase drift over cycles 14 to 26, taps running | about -0.5 ps a cycle (-30 ppm) at fine 704 to 705 |
| divider periods checked, errors against 26 + mc | 82, 0 |
| slips | 0 |
| start spread before the step (6 cycles) | 4.2 ps, settled |
| reference step | +100.13 ps (later) |
| fine correction over ten cycles | +1 LSB, sign +1 (wrong for a later reference) |
| step_correction_ps (DCO's own phase, ten cycles) | -4.26 |
| divider delay from the counted edge, taps 0 and 2 | 556.5 ps (the run printed 710.2 ps, the mean with taps 1 and 3, see below) |
| SAFF delay from the reference edge | 239.2 ps |
| power over the ten cycles after the step | 9.79 mW |
| ten-cycle run: CPU, accepted and rejected time points, Newton iterations | 1,904 s, 39,596, 2,718, 176,491 |
| whole bench: CPU (user and system), wall | 2,441 s, 2,487 s |
| locked (behavioural settling run and ten-cycle run together) | 0 |

The run started in lock: the DCO's own phase moved 4 ps either way over the six cycles before the step. The
100 ps step then changed one tap decision in three cycles, the fine code moved between 704 and 705 as before
it, and the DCO's own phase moved 4 ps in the ten cycles. The loop rests inside the detector's dead zone
(failure note on the uncorrected reference delay), so the sign of so small a correction decides nothing, and
the corner is not locked by the bench's rule.

The DCO ran 245 ppm fast at the preload codes while the taps were held, and at lock frequency one to two LSB
above the preload once they ran, so the dividers' clock load differs between held and counting by about
300 ppm. The preload search holds the dividers as the loop deck does before the release, and agrees with it
while they are held (failure note on the preload search without the stagger buffer).

The run printed a divider delay of 710 ps, the mean over all four taps. Taps 1 and 3 count clk_stagger,
so their delay from clk_int's edges is half a period off; loopmeas re-read the same record with
`--delay-taps 0,2` as 556.5 ps, and the bench now asks for that.

The model could not be started alike: its best start (phase 0.287, -349 ppm) missed the transistor tap errors
by 13.8 ps rms before the step against its limit of 5 ps, so no agreement figure was printed. Its own step
correction was +4.0 ps with the fine code +1 LSB, also inside the dead zone.

The behavioural settling run (behavioural DCO and dividers, the logic through d_cosim, start error +245 ppm,
fine gain 116.25 kHz/LSB, divider delay 710 ps as the run printed it, SAFF delay 239 ps, 100 ps step at cycle 24) locked: lock rose
at cycle 76 and held, +65.9 ppm over the last 32 cycles, no slip, no miscount over 634 periods, settled 82
cycles after the step, and 5.5 ps rms deterministic jitter from 1 to 100 MHz over the last 64 cycles. Its
fine correction to the step was +15 LSB, because it was still acquiring its +245 ppm start.
