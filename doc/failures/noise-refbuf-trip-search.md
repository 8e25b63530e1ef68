# Reference buffer noise taken off the Schmitt's trip

The first reference buffer noise bench took the Schmitt stage's operating point from a DC sweep of ref_in. Run through signoff, whose start-up file selects the HSPICE-compatible mode, the sweep needed gmin stepping at every point and put the trip at 0.98 V instead of the 1.07 V that the same sweep gives by hand. The operating point 0.5 mV below that trip had sch pinned at the rail and almost no gain, and the input-referred noise read 34 mV, about 19 ps of jitter.

The trip is now found by bisection of operating points, each started from sch high by a .nodeset, and the bench stops with an error when the chosen point is not on the rising edge's branch. A DC sweep through hysteresis depends on its own history, so it must not pick an operating point for `.noise`.
