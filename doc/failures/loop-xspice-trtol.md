# Loop deck twice as slow as its circuit under XSPICE

The ten-cycle transistor run cost about 100 CPU-seconds a reference cycle on this round's netlist, against
44 before. More devices explained part of it, but ngspice's own accounting showed where the rest went. In
any deck with XSPICE devices (the logic's d_cosim and the bridges) ngspice quietly cuts the truncation
error tolerance trtol from 7 to 1 and says so once in the log ("Reducing trtol to 1 for xspice 'A'
devices"). The loop deck then took steps well under the 12.5 ps ceiling on every fast edge, and rejected
more than one time point in four.

| Loop deck, schematic, tt, first 30 ns (before the release) | trtol 1 | trtol 7 |
|---|---|---|
| accepted time points | 4,120 | 2,547 |
| rejected time points | 1,579 | 158 |
| Newton iterations | 20,561 | 10,964 |
| transient CPU time | 212 s | 98 s |
| mean step after 15 ns | 7.3 ps | 11.9 ps |
| DCO frequency, clk_int rising edges 20 to 46 | -2,776 ppm | -3,282 ppm |

The device evaluation is about 80 % of the CPU time at either setting, about 8 ms a Newton iteration, so
the cost follows the number of iterations. The fine code's changes, the dither and the reference's edges
force few steps: over a 20-cycle run at ss the fine bits changed 24 times and the steps were spread evenly
over every reference cycle.

Note that the step size also moves the DCO's frequency. The trapezoidal rule runs an LC tank slow by
about (wT)^2/12, which is 1,300 ppm at 50 steps a DCO period, so the shorter steps made the loop deck's
DCO 500 ppm faster than the same circuit in the preload search, which has no XSPICE device and kept
trtol 7. That is a large part of the few hundred ppm between the two decks that the old check run
corrected for.

Fix: the loop deck sets `xtrtol=7` before `run`, so it keeps the tolerance of every other deck and of the
preload search, with the same 12.5 ps ceiling (50 steps a DCO period). The deck prints ngspice's rusage,
and the bench reports each run's CPU time, time points and rejected points.
