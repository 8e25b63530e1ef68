# Loop: spreading-off bandwidth depends on how the loop was started

The bandwidth row comes from the transfer scenario on the loop core, which starts the loop on the first clk_logic edge after reset. Run on the digital top in bypass, with the same preloads, gains, IIR shift and dither written as registers, the same sweep gives the same figures with spreading on but much lower ones with spreading off at 20 ps (model, transfer, schematic parameter files):

| Case | Core, tt / ss / ff (MHz) | Digital top in bypass, tt / ss / ff (MHz) |
|---|---|---|
| spreading off, 5 ps | 1.290 / 1.249 / 1.219 | 1.032 / 1.007 / 0.954 |
| spreading off, 20 ps | 0.610 / 0.596 / 0.636 | 0.416 / 0.307 / 0.287 |
| spreading on, 5 ps | 0.528 / 0.558 / 0.559 | 0.601 / 0.580 / 0.620 |
| spreading on, 20 ps | 0.556 / 0.546 / 0.552 | 0.565 / 0.548 / 0.587 |

The top starts the loop about 70 cycles later than the core, after the calibration has begun a band search and then restarted in bypass. Moving the host writes by one to seven reference cycles at tt moved the spreading-off 20 ps bandwidth between 0.357 and 0.580 MHz, and the core's own start gives 0.61 to 0.63 MHz at three start phases. So with a fixed fraction of 2/3 the loop settles into one of several operating points among the detector's thresholds, each with its own effective detector gain, and keeps it for the whole 5500-cycle run. With spreading on the fraction sweeps the thresholds and the figure does not depend on the start. From a true cold start (band search, calibrated gains, acquisition gear) the spreading-off 20 ps figures were 0.255, 0.407 and 0.505 MHz, and at ff the 5 ps case fell to 0.333 MHz (model, hand runs, not in the bench).

The bandwidth row as it was printed was therefore one sample of a spread that reaches well under the specification's 0.5 MHz with spreading off. The rows are now judged on the digital top, worst of the four cases over eight start cycles (0.357, 0.251 and 0.272 MHz at tt, ss and ff, model), and the bandwidth row is open. The background gain calibration that was built next does not close it (failure note on the gain calibration's tap correlation). The loop still needs a spreading-off operating point that does not depend on its history, for example a dither that moves the outer thresholds.
