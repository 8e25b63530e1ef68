# Model: gains scaled by the fine curve's local slope, not as the calibration sets them

The model turned the chosen gains in hertz into fine LSB with the fine curve's slope over ±8 codes around the preload. The product's calibration does not see that slope. It counts prescaler edges over two 150-cycle gates at fine 0 and fine 1023 and scales Kp, Ki and the two-point feed by their difference, so a curve that is flatter near the preload than over the whole range gave the model larger gains than the logic puts in force. On the model bench's parameter file at ss (band 53, preload fine 531) the local slope is 101.25 kHz and the calibration's step 118.866 kHz (counts 241 and 260), so every loop row there was of a loop with 14 % more gain than the one built (Design review, review of the corners work, E1).

The model now takes the fine step from the two counts, rounded to whole counts from the parameter file's frequencies at fine 0 and 1023, for the core and for the digital top in bypass. With the reset Kp of 480 kHz (KP_TRACK 82) the worst bandwidth on that file fell from 0.577 to 0.477 MHz, under the specification's 0.5 MHz, and on the tests/cases file at ss to 0.503 MHz. The reset KP_TRACK is now 86 (504.4 kHz at the gain reference step), which gives 0.550 MHz on the tests/cases file and 0.530 MHz on the bench's file at ss, with a jitter of 2.71 ps there against 2.96 ps before (model, runs/model/calibrated-step.md and attempt-7.md).
