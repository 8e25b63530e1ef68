# Probes that moved a quiet tap within its own range

The first cut of the quiet-tap probe flipped the tap's bit at the first pair of bits that could be exchanged
in the right direction. In the logic bench's spreading-off lock in bypass (tt), only 6 of the 24 probes made
with lock up were answered, and 7 of 27 in the whole run, although every tap was sound.

The modulator walks each tap through four positions about a third of a DCO period apart, so the tap's range
is itself about a period wide. A tap that is quiet sits with that whole range on one side of the reference.
A move of one period from the far end of the range lands at its near end, which is still on the same side.
In the bench's records, a probe moved tap 1 from the top of its range to its bottom (0.87 and -0.13 periods
against the DCO phase at the reference edge), and the tap stayed late.

The lock detector now follows the probed tap's position from its own bits for 32 cycles and flips only when
the tap is back within 1/16 period of the furthest position seen, so the move starts from the end of the
range nearest the reference. In the same case 17 of 18 probes are answered, among them all 17 made with lock
up. A probe that still goes unanswered is made again after the gap and a new watch.
