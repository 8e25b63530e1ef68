# Lock detector: toggle rule holds lock back with spreading off

With spreading off, the digital top in the loop model phase-locks about 2 µs after the calibration starts the loop, but lock rises only 34.7 to 35.0 µs after reset in most start phases, against the specification's 25 µs for cold lock (model, cold, tt, ss and ff schematic parameter files). With spreading on, lock rises at 17.3 to 22.7 µs.

The cause is the toggle rule of the lock detector, which asks every tap's decision to change within 512 cycles. With a fixed fraction of 2/3, the FIR places the taps at fixed fractions of a DCO period around the reference, and the loop's own wander is a few picoseconds. So a tap that sits a third of a period away never changes its decision. In a 1000-cycle stretch of a true lock at ss, tap 2 changed twice and tap 1 eighteen times, against 379 and 356 for taps 0 and 3 (model, cold, ss). With spreading on, the fraction sweeps and moves every tap across the reference, so the rule passes.

The same rule leaves some relock cases with spreading off without lock before the dropout, so relock_us prints nan there.

The fix belongs in the logic and is not made yet. The rule is meant to catch a stuck tap, so it could judge only the taps whose offset from the reference is under a fraction of a DCO period, or count a tap as alive when its decision agrees with the sign that the modulator's offsets predict. Either change must keep tb_lock's stuck-tap cases failing lock.
