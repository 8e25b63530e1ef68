# DCO band bench timing a tank that has not settled

The band bench times cycles 2 to 7 after a 2.5 pC kick. To check how far that figure is from the running oscillator, we ran five codes for 40 ns each from the same kick and timed every cycle (schematic, hand runs of the band bench's circuit with the coarse sides on high_po).

| Code (coarse, fine) | tt, 27 °C: cycles 2 to 7 less the last 15 cycles (MHz) | swing at cycle 2 and settled (V pp) | ss, 125 °C: cycles 2 to 7 less the last 15 cycles (MHz) | swing at cycle 2 and settled (V pp) |
|---|---|---|---|---|
| 0, 0 | -1.72 | 1.52, 1.06 | +6.68 | 1.02, 0.27 |
| 28, 0 | -2.19 | 1.78, 1.30 | +2.30 | 1.26, 0.53 |
| 37, 512 | -1.60 | 1.83, 1.50 | +1.20 | 1.15, 0.68 |
| 47, 0 | -1.54 | 1.99, 1.51 | -0.69 | 1.48, 0.71 |
| 63, 1023 | -4.20 | 2.26, 1.96 | -1.98 | 1.64, 1.12 |

The kick leaves the tank 15 to 45 % above its settled swing at tt and up to four times above it at ss and 125 °C, and the swing decays over 10 to 30 cycles. The tank's frequency follows its swing through the pair's and the MOS capacitors' nonlinear capacitance, so the bench's figures sit 0.7 to 6.7 MHz from the settled frequency, with a sign that depends on the corner. Cycles 10 to 20 are within 0.25 MHz at tt but still 1.5 MHz off at ss for coarse 0.

No fixed kick can match every corner, because the settled swing runs from 0.27 V at ss and 125 °C to 2.7 V at ff and -40 °C. A settled figure within 0.1 MHz needs about 20 cycles before the window, roughly three times the present run time, or a kick sized from the swing of the previous code. This is not mended yet. The range and overlap rows keep more than 90 MHz of margin, so they are not affected, but the absolute band frequencies given to the loop model carry this offset.
