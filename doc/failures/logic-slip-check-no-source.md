# Slip check without a source

Lock rose with the dividers slipping at 30,000 to 150,000 ppm in an open-loop Icarus bench, at run cycle 65 (Design review, review of the corners work, E6). The slip check in sscg_digital had no source on the chip, because the analog top did not bring divider 0's output out, and the d_cosim wrapper tied sscg_logic's slip input low. The logic bench did not show it either. Its slip cases ran at ±20,000 ppm, where the tap sum stays one-sided for about 25 cycles and the run-length rule keeps lock low on its own, so they passed with the slip check removed. Above about 30,000 ppm the sum turns sign within 16 cycles, stays balanced over the window, and only the slip check can see the slips. The check itself sampled one toggle of tap 0 in clk, which reads three edges in a cycle as one.

Fix: the analog top brings tap 0 out as tap0 through a buffer of its own, with the first inverter copied onto the other taps so that they stay equally loaded. The slip check is one module, slip_check, which counts tap 0's edges in each reference cycle through a Gray-coded crossing and is used by both sscg_digital and the d_cosim wrapper. The logic bench got slip cases at ±50,000 and ±100,000 ppm. With the check they keep lock low, and with it removed lock rises from cycle 140 in all four (deliberate test bug slip_check_removed, run by tests/logic/run-bugs.sh).
