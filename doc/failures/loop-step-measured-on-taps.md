# Step response read from the tap mean

The loop bench took its step correction and its settling from the average of the four tap errors. At the fraction 2/3 each tap's error carries the modulator's residual, T times the running sum of (y - f), which repeats every three cycles and swings over a whole DCO period. Ten cycles is not a multiple of three, so the typical transistor run (schematic, tt) read a step correction of 479 ps for a 100 ps step, of which 417 ps was the pattern. The settling band had been widened to 80 ps on a 12-cycle average to get past the same pattern, and a tap released after the step gave a nan that the bench passed on with exit status 0.

Fix: loopmeas now reads every phase figure from clk_int alone. The rising edges are counted from the edge nearest a reference edge one cycle before the step, and each is compared with an ideal edge at 26.667 times the reference period (fitted to the reference edges with the step taken out). The DCO's lag at each nominal reference edge, less the reference's own step, is the phase error. The taps are used only for slips and for the count of DCO cycles per divider period. A figure that cannot be formed, such as a clock that stops inside the step's ten cycles, makes loopmeas exit non-zero and print nothing. The settling band is 40 ps about the last-32-cycle mean and must hold through those 32 cycles, fixed in scripts/loop-bench before any run.
