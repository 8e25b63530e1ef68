# Loop: relock by the phase band from before the dropout judges the undisturbed loop

The relock rule against the run without the dropout was replaced by one on the run itself (Design review, review of the corners work, E5): lock held 600 cycles, the 32-cycle mean frequency within 100 ppm, and the 32-cycle mean DCO phase inside the band that its means spanned over the 600 cycles before the dropout, plus 10 ps. Under that rule relock_us is still nan at every corner. Only the spreading-off cases at dropout phases 2 and 3 settle, at 1.267 µs, when lock rises (model, dropout, tests/cases/model parameter files, runs/model/relock-e5.md).

Each case that fails also fails the same rule on the same run without the dropout, from the cycle on which the reference would have stopped, and each case that passes also passes it there. After the return the 32-cycle mean phase follows the undisturbed run within 33 ps from cycle 200 on, so the loop does recover. The band is what it cannot meet. With spreading off the band is 11 to 12 ps wide in the failing cases, and the undisturbed loop drifts 66 to 76 ps below it within the next 1,200 cycles as it moves between the detector's threshold steps. With spreading on the mean phase carries the loop's tracking error of the triangle, over 500 ps from peak to peak, and 600 cycles hold only 0.3 of a triangle period, so the band covers about 300 ps of it.

The rule was fixed before it was run and has not been changed. A band taken over the same part of the triangle, or over at least one whole triangle period, would remove the spreading-on cause, but it is a new rule and has to be fixed before it is run.
