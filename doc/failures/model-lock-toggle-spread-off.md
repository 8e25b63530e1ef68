# Lock detector: toggle rule held lock back with spreading off

With spreading off, the digital top in the loop model phase-locked about 2 µs after the calibration started the loop, but lock rose only 34.7 to 35.0 µs after reset in most start phases, against the specification's 25 µs for cold lock (model, cold, tt, ss and ff schematic parameter files). With spreading on, lock rose at 17.3 to 22.7 µs.

The cause was the toggle rule of the lock detector, which asked every tap's decision to change within 512 cycles. The four taps are thresholds spread over a DCO period in steps of about a sixth of it. With a fixed fraction of 2/3 the modulator's pattern repeats every three cycles, so the FIR puts each tap at the same few offsets every time, and the loop's own wander is a few picoseconds. In a 1000-cycle stretch of a true lock at ss, tap 2 changed its decision twice and tap 1 eighteen times, against 379 and 356 for taps 0 and 3 (model, cold, ss). A rule that asks for one toggle since the preloads instead does not help either, because the acquisition from the calibrated start code need not carry the phase across the outer thresholds (tap 1 had not toggled at cycle 1982 of the same run). With spreading on the fraction moves every cycle, the pattern never repeats, and every tap crosses the reference.

The fix is in lock_detector: the toggle rule holds only while the fraction has moved within the last 512 cycles. With spreading on nothing changes. With spreading off a stuck tap no longer keeps lock low, because it cannot be told from a tap that the FIR places outside the loop's wander. tb_lock now runs its stuck-tap cases with the fraction sweeping from 2/3 to 0.6 and back, where every stuck tap still keeps lock low, and checks that the same sweep with sound taps locks (cycle 81).

After the fix, cold lock with spreading off is 16.8 to 21.1 µs, and the worst of both modes is 20.8, 21.1 and 22.7 µs at tt, ss and ff (model, cold, schematic parameter files).

The exemption was later replaced by a probe of each quiet tap, so that a stuck tap keeps lock low with
spreading off too (failure note on probes that moved a quiet tap within its own range).
