# Lock with a tap released a period late

The design review expected the quiet-tap probe to catch a tap released a DCO period late (Design review,
review of the corners work, E7). The logic bench's late_tap cases release tap 1, 2 or 3 one DCO cycle late
at every release, in bypass at tt with spreading on and off. The fault is in place in every case (the tap
sits one whole cycle further from tap 0 than the FIR wants), yet lock rose in five of the six and was high
in 2132 to 5828 of the 6000 cycles.

The loop balances such a tap as it balances a sound one. The late tap's range of positions is a period
further out, the loop moves the DCO phase until the sum is balanced again, and the late tap then changes by
itself or answers its probes, because a move of one period brings it back to where a sound tap would be.
Only with tap 1 late and spreading off did it stay quiet and leave every probe unanswered. On the logic from
before the probe, lock stayed low with tap 1 or tap 3 late and spreading on, held back by the toggle rule,
and rose in the three other cases that it rises in now; with tap 1 late and spreading off it rose there too,
because the toggle rule was off. With the probe, lock therefore rises in two of the six cases where it
stayed low before, and stays low in one where it rose.

This is not fixed. The five cases stay in as listed misses. The whole-cycle place of each tap is checked by
the stagger bench's row on it (review E11) and by the logic bench's tap spacing, neither of which the logic
can see.
