# Cold lock over 25 us at many places of the DCO within a count

The loop started from the fine code that the two 150-cycle gates put at the target, (target - low) x 1023 / span. Whole counts put that code up to one count (about 57 codes) off, and the straight line left out the fine curve's bow, about 22 codes at mid-range at tt. The cold scenario tried one DCO table a corner, so it never saw the spread. With every DCO frequency moved by -5000 to +5000 ppm in 100 ppm steps, 22 of 101 tables locked later than 25 us at tt in the model, and with the DCO started 2.3, 3.1 and 2.0 us after the bias, near what the start-up deck now measures, 44, 57 and 6 of 101 at tt, ss and ff (worst 33.1 us at ss). From a start 57 codes low the tap sum stayed at +4 for about 350 cycles while the integral climbed 0.15 code a cycle, and the phase built up in that time carried the code past its final value.

Fix: the model bench now runs the sixteen cold starts at all 101 places and holds the worst to 25 us (cold_lock_place). The acquisition gear takes Ki 1023, and swing_mean loads into the integral the mean code of the first swing, if it lasts 128 cycles, or else of the first stretch of 48 cycles or more that begins and ends turning the tap sum the same way, and that ends acquisition. The start code takes the bow as 1.5 x (span / low) x x(1 - x) of the range. A first count of 48 cycles from the release was tried first: on the clean-clone CI run's own ss parameter file one place locked at 28.0 us, because the release left the phase 1.15 ns from where the sum reversed and a 68-cycle first swing gave a mean 14 codes high. With 128 cycles the worst over the 101 places is 23.5, 24.0 and 22.8 us on that run's files and 23.2, 24.5 and 22.8 us on the tests/cases files with the start-up deck's figures (model, runs/model/cold-place.md). The same run showed the spread scenario's 3,000-cycle lead too short once the DCO's start-up was counted, so its triangle and peak power figures were nan at tt and ss; the lead is now 3,600 cycles. Raising Ki alone made it worse (82 of 101 over at tt), because the loop then rang in acquisition and never met the gear's eight quick reversals.
