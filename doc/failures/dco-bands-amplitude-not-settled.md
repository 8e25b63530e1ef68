# DCO band bench timing a tank that has not settled

The band bench times cycles 2 to 7 after a 2.5 pC kick. To check how far that figure is from the running oscillator, we ran five codes for 40 ns each from the same kick and timed every cycle (schematic, hand runs of the band bench's circuit with the coarse sides on high_po).

| Code (coarse, fine) | tt, 27 °C | ss, 125 °C | ff, -40 °C |
|---|---|---|---|
| 0, 0 | -1.72 MHz (1.52, 1.06 V) | +6.68 MHz (1.02, 0.27 V) | +0.29 MHz (1.99, 2.02 V) |
| 28, 0 | -2.19 MHz (1.78, 1.30 V) | +2.30 MHz (1.26, 0.53 V) | -0.24 MHz (2.20, 2.19 V) |
| 37, 512 | -1.60 MHz (1.83, 1.50 V) | +1.20 MHz (1.15, 0.68 V) | -1.00 MHz (2.38, 2.33 V) |
| 47, 0 | -1.54 MHz (1.99, 1.51 V) | -0.69 MHz (1.48, 0.71 V) | -0.76 MHz (2.38, 2.32 V) |
| 63, 1023 | -4.20 MHz (2.26, 1.96 V) | -1.98 MHz (1.64, 1.12 V) | -4.74 MHz (2.82, 2.69 V) |

Each cell gives the bench's figure (cycles 2 to 7) less the mean of the last 15 cycles, and in parentheses the differential swing at cycle 2 and at the end, peak to peak.

The kick leaves the tank up to 45 % above its settled swing at tt and up to four times above it at ss and 125 °C, and the swing decays over 10 to 30 cycles. The tank's frequency follows its swing through the pair's and the MOS capacitors' nonlinear capacitance, so the bench's figures sit 0.2 to 6.7 MHz from the settled frequency, with a sign that depends on the corner. At coarse 63, where every unit is open, the error also has a slow part that decays with a time constant of about 7 ns even at ff, where the kick matches the swing within 5 %. That is close to the 300 kΩ side resistors with the sides' capacitance, so the open sides' DC level likely moves with the swing as well. Cycles 10 to 20 are within 0.25 MHz at tt but still 1.5 MHz off at ss for coarse 0.

No fixed kick can match every corner, because the settled swing runs from 0.27 V at ss and 125 °C to 2.7 V at ff and -40 °C. A kick sized from the swing of the previous code would remove most of the fast part but not the slow part at the high coarse codes. A settled figure within 0.1 MHz therefore needs about 20 cycles before the window, roughly three times the present run time. This is not mended yet. The range and overlap rows keep more than 90 MHz of margin, so they are not affected, but the absolute band frequencies given to the loop model carry this offset.
