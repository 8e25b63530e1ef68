# Relock under the rule of lock, frequency and the phase band

The relock rule was replaced before this run (Design review, review of the corners work, E5) and is written in the model's documentation, Digital top. relock_us is the time from the reference's return to the first reference edge from which, over 600 cycles, lock stays high, every 32-cycle mean frequency is within 100 ppm of the grid's, and every 32-cycle mean of the DCO time error lies inside the band that the same run's 32-cycle means spanned over the 600 cycles before the dropout, widened by 10 ps on each side. The phase is the DCO's own against the ideal grid, with the missing cycles left out and whole DCO periods taken off.

The dropout scenario was run on the schematic parameter files tests/cases/model/{tt,ss,ff}_schematic.params with the logic's reset values of attempt 7 (KP_TRACK 86, KI_TRACK 76), so that only the mode and the apply are written with spreading off:

```
build/bin/sscg_model dropout --params tests/cases/model/C_schematic.params --stagger 1 --kp-hz 504400 \
    --ki-hz 1741.2 --iir 4 --dither 8 --threshold 2
```

Raw output: relock-e5.txt. The same run at the earlier reset values (KP_TRACK 82) is in relock-e5-reset-82-76.txt. It gives the same figures except that the spreading-off phase 0 case at ss settles at 1.267 µs, and relock_us is nan there too.

## Results

Each cell gives relock by the rule, then, for reference, the time to the edge from which lock alone stays high for 600 cycles, then the rule applied to the same run without the dropout from the cycle on which the reference would have stopped. Times are in µs from the reference's return. The dropout starts after 4500 + 500 k cycles for phase k.

| Corner | Spreading | Phase 0 | Phase 1 | Phase 2 | Phase 3 | relock_us |
|---|---|---|---|---|---|---|
| tt | off | nan, 1.267, none | nan, 1.533, none | 1.267, 1.267, 0 | 1.267, 1.267, 0 | nan |
| tt | on | nan, 1.800, none | nan, 1.267, none | nan, 1.267, none | nan, 1.267, none | |
| ss | off | nan, 1.267, none | nan, 1.267, none | 1.267, 1.267, 0 | 1.267, 1.267, 0 | nan |
| ss | on | nan, 1.267, none | nan, 1.800, none | nan, 1.267, none | nan, 1.267, none | |
| ff | off | nan, 1.267, none | nan, 1.533, none | 1.267, 1.267, 0 | 1.267, 1.267, 0 | nan |
| ff | on | nan, 1.267, none | nan, 1.267, none | nan, 1.800, none | nan, 1.267, none | |

relock_us is nan at every corner, so the row is not met. Lock is back 1.27 to 1.80 µs after the return in every case.

## Why the cases do not settle

In every case, the rule gives a time with the dropout exactly when it holds on the same run without the dropout, and then the time is that of lock. So the rule as it stands judges the loop's own course after the cycle of the stop, not its recovery. From 200 cycles after the return on, the 32-cycle mean phase of the run with the dropout stays within 33 ps of that of the run without it (phase 0 at each corner, whole DCO periods aside).

With spreading off, the band before the dropout is only 11 to 12 ps wide in the cases that fail (phase 0), and over the next 1,200 cycles the undisturbed loop drifts 66 to 76 ps below it as it moves between the detector's threshold steps. With spreading on, the 32-cycle mean phase carries the loop's tracking error of the triangle. The 600 cycles before the dropout hold 0.3 of a triangle period and span 293 to 318 ps, and over the following 1,200 cycles the undisturbed loop goes 230 to 243 ps above that band. Its swing over a period is thus over 500 ps, close to one DCO period, which also makes the whole-period wrap ambiguous. These figures come from the cycle tables of phase 0 (`--trace`) at each corner, model, attempt 7.

The rule was fixed before this run and is not changed here. A band that holds the same part of the triangle, or one taken over at least a whole triangle period, would remove the spreading-on cause. That would be a new rule, to be fixed before it is run.
