# Start error of the ten-cycle run tilted by its own reference step

The loop bench took the DCO's start error from cycles 1 to 4 of the ten-cycle run, before the taps are
released, against a reference period that loopmeas fitted by least squares to every reference edge of the
record. That record also holds the reference step from cycle 16 on, and the meter was not told of it for
this figure, so the fit took the step as a longer period. A 100 ps step at edge 16 of 28 lengthens the
fitted period by about 315 ppm, and the start error came out high by as much.

The recorded start errors were therefore mostly this tilt. The held run of the loop deck, which has no
step in its record, measures the DCO at the same preload codes without it:

| Corner | Codes | Recorded (100 ps step) | Tilt of the fit | Recorded less tilt | Held run |
|---|---|---|---|---|---|
| tt | 32, 710 | +309 ppm | +316 ppm | -7 ppm | -7.4 ppm |
| ss | 55, 433 | +12.0 ppm | +315 ppm | -303 ppm | -309.6 ppm |
| ff | 18, 525 | +420 ppm | +302 ppm | +118 ppm | +127.8 ppm |

(schematic, loop bench, the old records in runs/loop-*-ten with the tilt computed from their phase tables,
and held runs of five cycles of the same deck with the taps held, made by hand at each corner). With the 300 ps step the tilt would be about 950 ppm. The
figures in the review of the corners work (E2) and in the failure note on the preload frequency and the
release phase were taken from the tilted records. Against the search's last trial at the same codes
(+28.9, -12.5 and +12.5 ppm) the loop deck's DCO runs -36, -297 and +115 ppm away at tt, ss and ff. That is
not the one sign that a shorter time step alone would give (about +130 ppm for the loop deck's 11.85 ps mean
step against 12.5 ps), so part of the offset has another cause, which is still to be found. The correction
from the held run does not depend on the cause.

The fix is to take the frequency window's reference period from the edges up to the window's end alone,
and the start error from a held run of the same deck, with no step in it, from which the codes are then
corrected. A meter test with a 100 ps step after the window asks for the DCO's own error within 0.01 ppm,
where the old fit misses by 133 ppm. That fix, the 300 ps step and the model's start from the run's own state
were run once at the three corners but are not in the loop bench yet: at tt the corrected start still drifts
-2.50 ps a cycle as the loop pulls in from the release phase, which gave an agreement of 111.8 %, at ss
tap 2 is released a period late and the meter then stopped, and the ff run did not finish in time. They come
with the rest of the loop bench's repair.
