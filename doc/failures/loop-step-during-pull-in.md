# Reference step taken while the loop still pulled in its release

The ten-cycle run put its 100 ps reference step at cycle 8, one cycle after the last tap's release. At the
slow corner the release left taps 1 to 3 about 110 ps later than at the typical corner, and the loop spent
the ten cycles after the step pulling that in: the fine code rose by 32 LSB in sum where a later reference
needs it lower (schematic, ss, sign-off run). The check run had also moved the fine code by its own offset,
so the run's start error was the sum of two estimates.

The step now comes at cycle 16, and the bench judges the start before it by a rule fixed before any run:
the DCO's own phase (clk_int against a grid locked to the reference) over the six cycles up to the step's
edge must stay within 30 ps of its mean there. A loop still pulling in at 10 ps a cycle or more leaves that
band, while a loop resting inside the detector's dead zone or hunting by a few LSB stays in it. loopmeas
prints start_spread_ps and start_settled, and the ten-cycle run passes only with no miscount, a settled
start and a fine correction of the step's sign. The run is 28 reference cycles.

The count of DCO cycles per divider period is judged from each tap's first output edge after its release,
which the divider places on the next reference edge by design. The typical run gave no runt and no
miscount over 82 periods.

At the typical corner the start settled (4.2 ps spread) and the step then fell inside the detector's dead
zone: the fine code stayed between 704 and 705 and the DCO's own phase moved 4 ps in ten cycles
(schematic, tt, ten-cycle run). So a settled start alone does not give the step a correction of the right
sign, because of the dead zone described in the failure note on the uncorrected reference delay, which
belongs to the detector and the logic.

At the slow corner the start also passed the rule (2.25 ps), yet the loop was not at rest: tap 2 starts one
DCO period later against tap 0 than at the typical corner, and the integral had begun a slow ramp that
moved the DCO's own phase earlier by 0.5 ps a cycle before the step and 7 ps a cycle by the end. The fine
correction was +21 LSB, of the wrong sign (schematic, ss, ten-cycle run). The six-cycle band does not see a
ramp that starts slowly. The next rule, fixed before its run, has to bound the drift of the DCO's own phase
over the last cycles before the step as well as its spread, and the release of tap 2 has to be mended in the
analog top or the logic.
