Typical-corner closed loop on transistors (schematic), written by scripts/loop-bench and build/bin/loopmeas
(make loop records the same files). figures.txt holds the bench's printed figures, with settle_cycles taken
again from the same waveform with the 12-cycle, 80 ps settling rule now in the bench. phase.txt holds the
phase error of each tap and the fine code for every reference cycle.

These figures predate the measurement on the DCO's own phase. step_correction_ps and settle_cycles here are
read from the tap mean, which carries the modulator's pattern, and the step figure of 479 ps is mostly that
pattern (failure note on the step read from the tap mean). The run has not been made again with the current
bench, whose settling rule (40 ps about the last-32-cycle mean of the DCO's phase error) would judge it afresh.
