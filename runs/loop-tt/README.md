Typical-corner closed loop on transistors (schematic), written by scripts/loop-bench and build/bin/loopmeas
(make loop records the same files). figures.txt holds the bench's printed figures, with settle_cycles taken
again from the same waveform with the 12-cycle, 80 ps settling rule now in the bench. phase.txt holds the
phase error of each tap and the fine code for every reference cycle.
