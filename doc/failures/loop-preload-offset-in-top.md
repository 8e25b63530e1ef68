# Preloaded codes off by 360 ppm inside the analog top

The preload search finds the codes for 1.6 GHz on the oscillator, buffer and bias alone, with the taps and the prescaler standing as an 80 fF load on clk_int. At the typical corner it chose coarse 32, fine 660 at -18.75 ppm, and a 260 ns run of the same trial deck stayed within 2 ppm of that from 20 ns on, so the trial is settled. In the loop deck at the same codes, before the taps are released and while the codes are still held, the DCO ran 358 ppm fast (schematic, tt). That drift is 6 ps a reference cycle, so the ten-cycle run from lock read a step correction of -62 ps for a 100 ps reference delay, most of it the DCO's own frequency error, and the whole run had to pull the fine code down by 5 LSB before it could settle.

Fix: the loop bench runs the loop deck for four reference cycles at the searched codes, measures the DCO's mean frequency over cycles 1 to 4 (the codes stay at the preload until the taps are released), and moves the fine code by that error over the searched fine gain. At the typical corner this gave +364 ppm and fine 655. At the slow corner the two decks agree within 4 ppm (+137.5 ppm in the search at coarse 52, fine 457, and +141 ppm in the check run), so the offset is not a fixed load error. The cause of the difference between the two decks (the buffer's input seen through its real loads, or kickback from the dividers) is not found yet, so the check run stays in the bench.
