# Loop bench at the fast corner: no operating point

Schematic netlists, ff, 1.89 V, -40 °C, resistors and capacitors low. Made by `scripts/loop-bench` from the
project's root with the variables that signoff sets for a command bench (the kit's ff section with the low
passive corners in SIGNOFF_HEADER, SIGNOFF_VDD=1.89, SIGNOFF_CORNER=ff, SIGNOFF_TEMP=-40, one thread).

The preload search converged and chose coarse 19, fine 540 (+6.25 ppm, 112.5 kHz/LSB). The first deck with
the whole analog top, the four-cycle check run, failed gmin and source stepping with a singular matrix at
xtop.xbuf.ap (`check-log-excerpt.txt`). The bench stopped ngspice as soon as the log said so, 106 s after the
deck started, and exited non-zero with the message in `figures.txt`. The ten-cycle run and the behavioural
settling run were not reached, so the fast corner gives no figure. The operating point is being mended in
the cml2cmos block.
