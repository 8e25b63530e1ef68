# Ten-cycle transistor run with the tap0 port, typical corner

Schematic netlists, tt, 1.8 V, 27 °C, made by `signoff sim signoff/sscg.toml loop --corner tt` with the
analog top bringing tap 0 out through its buffer, the loop deck loading tap0 with a clkbuf_4 pin and feeding
it to the co-simulated logic, whose slip check now counts its edges. `figures.txt` is the bench's output and
`phase.txt` the ten-cycle run's table. The run before the port is in `runs/loop-tt-ten`.

| Figure | Before the port | With the port |
|---|---|---|
| operating point | reached | reached by dynamic gmin stepping |
| reference cycles simulated | 28 | 28 |
| divider periods checked, errors against 26 + mc | 82, 0 | 82, 0 |
| slips | 0 | 0 |
| divider delay, taps 0 and 2 | 562.2 ps | 565.4 ps |
| tap offsets from their places (taps 1, 2, 3) | 0.0048, 0.170, 0.1715 periods | 0.0049, 0.1701, 0.1716 periods |
| start spread and drift before the step | 7.20 ps, -2.41 ps a cycle | 7.20 ps, -2.42 ps a cycle |
| fine correction over ten cycles, step_correction_ps | +1 LSB, -14.38 | +1 LSB, -14.38 |
| power over the ten cycles after the step | 9.938 mW | 9.949 mW |
| ten-cycle run: CPU, accepted and rejected time points | 1,559 s, 39,567, 2,718 | 2,041 s, 39,567, 2,716 |
| locked | 0 | 0 |

tap0, read from the run's waveforms, rose 23 times, once for each rise of out0 and 178.7 to 179.0 ps after it,
and swung from -0.015 to 1.83 V. From the release on there was exactly one tap0 rise between every two
reference falling edges (the logic's clk edges), each within -300 to +651 ps of a reference rising edge, so
the slip check saw no slip. Lock stayed low, as it must in a run shorter than the lock window.

The 3.2 ps more divider delay is the first inverter of the tap0 buffer and its copies on the other taps (about
2 fF a tap). The run's time points are the same as before. Its CPU time is 31 % higher, which we have not
traced; other jobs shared the machine during this run. The start was still not in lock and the fine
correction still has the wrong sign, as before the port (failure note on the preload frequency and the release
phase). ngspice printed "XSPICE time is behind vtime" twice and no input event in the past.

The behavioural settling run fitted to this run raised lock at cycle 76 and held it, +25.0 ppm over the last 32
cycles, no slip and no miscount over 634 periods, settled 75 cycles after the step. The model's agreement run
could not be started alike, as before.
