# Divider bench: mc transitions only in 55 % reference periods

The shortened divider bench first gave every reference copy the same duty phase. The pattern's two mc
transitions then both fell in periods with 55 % duty, so at the -2 ns offset mc moved 5.8 ns after
the reference edge instead of 4.5 ns, and the 45 % case was tried only on periods where mc did not
change. The lean divider uses the captured mc about 4.4 ns after its edge, so a capture made in the
wrong half of out would have read the same bit and passed.

Reference copies 0, 2 and 4 now start with a 55 % period, so that mc changes in their 45 % periods,
and copies 1 and 3 keep 55 % at the transitions.
