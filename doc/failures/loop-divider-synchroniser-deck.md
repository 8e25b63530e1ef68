# Loop deck after the divider's release synchroniser

The divider's release now passes through a static flop on the falling clk edge, which mended the late first edge
at ss and -40 °C in the divider bench. In the sign-off run that followed, the loop bench's ten-cycle transistor
deck at ff found no operating point (dynamic gmin, true gmin and source stepping all failed) and the bench stopped
at once, and at tt the ten-cycle run counted 3 of 85 divider periods wrong, where the hand run before the change
counted 0 of 82 (schematic, loop bench in the sign-off run). ss counted right.

The cause is not found yet. The synchroniser's slave latch needed a clear (xk7) before the stagger bench had one
DC solution, so the analog top with four dividers and the logic's held realign may need the same care, and the
miscounts at tt look like the first period after a release. Both rows stay on the list of open items.
