# DCO phase noise set by the bias block through the tail mirror

The DCO's impulse sensitivity bench gives -98.8 dBc/Hz at 1 MHz and -119.2 dBc/Hz at 10 MHz at tt (schematic), and 1.6 ps rms of free-running jitter from 1 to 100 MHz (2.2 ps at ss) against the 0.8 ps that the jitter budget allows the DCO (SSCG architecture, Budgets). Almost all of it came through the centre tap. The noise current into a held ct was 1.6 nA/√Hz at 10 MHz, while the tail device itself gives about 20 pA/√Hz. A breakdown of `.noise` by device showed the beta multiplier's core devices (xn1, xp1, xp2, xn2) and its output sink ahead of the tail: their current noise enters the reference diode and leaves the tail multiplied by the mirror ratio of 31, because the tail gate's pole with the 0.8 pF MIM sits near 200 MHz. The coil's own loss would allow about -134 dBc/Hz at 1 MHz.

The fix belongs to the DCO and bias, as the second design review found (D9): a sub-MHz pole on the tail gate, so that the bias noise is filtered before the mirror multiplies it, and less noise in the bias core. The noise benches read the cells by their ports and show the effect when those netlists change.
