# A 100 ps reference delay left uncorrected

The ten-cycle check asks for a fine-code correction of the right sign after a 100 ps reference step. On the behavioural loop (typical fit, fine gain 94 kHz, start error -18.75 ppm, step at cycle 24) a 100 ps delay of the reference changed nothing: the DCO's own phase followed the run without a step to within 0.25 ps for 33 cycles, and the fine codes were the same cycle for cycle. A 100 ps advance in the same run moved the DCO 60 ps earlier within 16 cycles, with the fine code 2 to 5 LSB higher, which is the right sign.

The cause is the detector. At the fraction 2/3 each tap's error is the DCO's phase plus its own modulator residual, and the residuals sit on steps of T/3 (208 ps). Four sign decisions then sum to zero over a whole window of DCO phase, not at one point, and the loop can rest anywhere inside it. Where it rests depends on the release offsets of the taps (review finding D3), so a step of less than a window may or may not cross a threshold, and its sign decides nothing on its own.

The ten-cycle transistor run at the typical corner, started within 13 ppm of lock, agrees: its DCO phase moved less than 12 ps in the ten cycles after a 100 ps delay, and the summed fine correction was only -2 LSB (schematic, tt).

Not mended here: the loop filter, the dither and the release belong to the logic, and the model is where the detector's windows are sized. The loop bench keeps its rule (a later reference must lower the fine code within ten cycles) and prints fine_correction_sign and step_correction_ps as measured, so a corner whose run rests mid-window shows as not locked.
