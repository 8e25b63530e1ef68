# Cold lock over 25 us at many places of the DCO within a count

The loop started from the fine code that the two 150-cycle gates put at the target, (target - low) x 1023 / span. Whole counts put that code up to one count (about 57 codes) off, and the straight line left out the fine curve's bow, about 22 codes at mid-range at tt. The cold scenario tried one DCO table a corner, so it never saw the spread. With every DCO frequency moved by -5000 to +5000 ppm in 100 ppm steps, 22 of 101 tables locked later than 25 us at tt in the model, and with the DCO start-up of the start-up deck 44, 57 and 6 of 101 at tt, ss and ff (worst 33.1 us at ss). From a start 57 codes low the tap sum stayed at +4 for about 350 cycles while the integral climbed 0.15 code a cycle, and the phase built up in that time carried the code past its final value.

Fix: the model bench now runs the sixteen cold starts at all 101 places and holds the worst to 25 us (cold_lock_place). The acquisition gear takes Ki 1023, and swing_mean loads the mean code of the first swing of at least 48 cycles into the integral, which ends acquisition. The start code takes the bow as 1.5 x (span / low) x x(1 - x) of the range. Raising Ki alone made it worse (82 of 101 over at tt), because the loop then rang in acquisition and never met the gear's eight quick reversals.
