# Ten-cycle start placed in lock by the reference's phase

Attempt on the start of the ten-cycle transistor runs (open items, lock at every corner). The model's
`lockphase` scenario, started from the held run's state at the corrected codes, tried reference delays
10 ps apart over one DCO period as the ten-cycle run, and the bench delayed every reference edge by the
delay whose worst start drift within 30 ps either side was least. The runs were made by hand with the loop
bench of commit a7f15fd (schematic, the clean-clone CI run's headers and netlists, one ngspice thread a run,
four to six runs side by side). The whole typical run of the same commit started with its reference 150 ps
later than the typical start in lock.

## Transistor runs

| Figure | tt | ss | ff |
|---|---|---|---|
| delay the model chose (ps) | 130 | 240 | -10 |
| model's start drift there (ps a cycle) | +0.28 | +0.03 | -0.53 |
| start error after the correction (ppm) | -20.6 | -8.2 | -21.7 |
| start drift before the step (ps a cycle, 1 allowed) | -4.56 | -4.92 | -0.86 |
| start settled | no | no | yes |
| miscounts, taps placed, fine correction sign | 0, yes, -1 | 0, yes, -1 | 0, yes, -1 |
| DCO step correction, drift taken out (ps) | -48.2 | -41.4 | +23.5 |
| agreement as the bench of a7f15fd took it | not measured yet | 202.7 % | 19.7 % |
| agreement with tap 0 placed by its first edge | 10.9 % | 1.6 % | as before |
| locked | whole run below | no | yes (behavioural run locked) |

(`*-command.log`, `*-ten-figures.txt`, `*-lockphase.txt`. The tt ten-cycle figures were taken by hand from
the whole bench's ten-cycle record with the bench's meter options, as that bench measures only after its
whole run ends.) At tt and ss the start drifted as much as before or more, so the chosen delay did not start
the run in lock. ff is the same as at the reference's own phase (-0.88 ps a cycle before).

## Why the model chose wrongly

The model released tap 0 by two placeholders (retime_delay_ps and divider_sync_ps), on the first DCO edge
after 250 ps before the releasing ref edge. The comparison of the slow-corner record (runs/loop-agreement,
slow-corner.md) showed that the transistors start tap 0 one DCO edge later at ss. A five-cycle held run of the
loop deck at each corner, with hold0 saved (`held5-*.txt`, hold-fall.py), gives hold0's fall after the ref
edge that clocks it: 240.4 ps at tt, 344.4 at ss and 174.6 at ff. With the first counted edge and the edge
before it in each CI record (-503.5 and +121.1 ps at tt, +146.7 and +771.9 at ss, -507.1 and +117.7 at
ff), the count starts on the first clk_int edge after hold0's fall less 119 to 198 ps at all three corners.
The model released that way (`--tap0-release-ps`, the fall less 158 ps, and `--release-spread-ps 40` for the
window) repeats the transistors: at ss and a delay of 240 ps it drifts -4.55 ps a cycle against -4.92, at tt
and 130 ps -4.01 against -4.56.

Released that way, no delay starts the run in lock at tt or ss (`*-measured-release-table.txt`, model
lockphase on the CI run's states). The best starts drift -0.82 ps a cycle at tt (delays of -110 to 30 ps,
the band that holds the reference's own phase, where the transistors drifted -1.11) and -3.34 at ss; ff
keeps -0.59. Because tap 0 is released by a ref edge, a later reference also releases it later, so the delay
only chooses where within one DCO period tap 0 starts. At ss no start in that period is the lock phase.
Moved 450 ps earlier, the same release would give starts within the rule at all three corners, but over
plateaus of 30 to 70 ps only (model), which no fixed delay in the release path holds over the corners.

## Whole typical run

The whole run (80 cycles, reference 270 ps late, codes confirmed by its own search and held run) did not
lock. Its DCO's own phase moved from +232 ps at cycle 16 to -438 ps at cycle 72, a whole DCO period, and was
still moving. Over its last 32 cycles it ran 510.6 ppm fast, the lock flag never rose, and it counted no
divider period wrong (`tt-command.log`, `tt-whole-figures.txt`, `tt-whole-phase.txt`). It took 6,343
CPU-seconds, 79 a reference cycle beside three to five other runs.

Model, `whole` with tap 0 released as measured (`tt-whole-lock-rise.txt`): lock rises at edge 88 for
delays of -200 to 20 ps and at 104 from 40 ps on, so the 270 ps of this attempt put the rise past its 80
cycles, as the run showed. A whole run that shows lock by the detector's rules needs at least 96 cycles, about
two CPU-hours, which CI's 105 minutes do not hold beside the other benches.

## With the SAFF's threshold measured on the divider's tap edge

The SAFF's decision threshold in the model is now measured on the divider's own tap edge (runs/loop-agreement,
typical-corner.md: -43.1, -58.4 and -32.0 ps at tt, ss and ff). On the parameter files made that way from the
same decks, the conclusions above stand: lockphase's best starts drift -0.82, -3.34 and -0.59 ps a cycle at
tt, ss and ff, and whole puts lock's rise at edge 88 for delays of -200 to 20 ps and at 104 or 120 from 40 ps
on (model, tt).
