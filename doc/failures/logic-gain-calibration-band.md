# Gain calibration: a fixed block-correlation target does not hold the bandwidth

The background gain calibration trimmed the tracking gains until the correlation of successive 12-cycle block sums of the tap sum met a fixed target (−45/128, chosen at tt). With it on, the spreading-on bandwidth over eight start cycles ran from 0.410 to 0.549 MHz at ss and from 0.460 to 0.565 MHz at ff at 5 ps, outside the loop's 0.52 to 0.64 MHz, and it widened the spread at tt (model, transfer on the digital top). The block correlation that belongs to a given bandwidth differs between corners, and at one corner the trim settled at different values from different starts, because the modulator's pattern among the taps' thresholds sets most of the correlation.

Fix: the calibration, its registers (0x19 and 0x1a, now reserved) and its testbench were taken out, and the gains are scaled once from the measured fine range. A scheme that injects its own ±1 LSB pseudo-random sequence after the IIR is described, as not built, in Loop logic, Background gain calibration.
