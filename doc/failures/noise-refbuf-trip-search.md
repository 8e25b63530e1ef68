# Reference buffer noise taken off the Schmitt's trip

The first reference buffer noise bench took the Schmitt stage's operating point from a DC sweep of ref_in. Run through signoff, whose start-up file selects the HSPICE-compatible mode, the sweep needed gmin stepping at every point and put the trip at 0.98 V instead of the 1.07 V that the same sweep gives by hand. The operating point 0.5 mV below that trip had sch pinned at the rail and almost no gain, and the input-referred noise read 34 mV, about 19 ps of jitter.

A sweep by hand without that mode shows a clean fold at 1.07 V, while with it the sweep at the slow corner jumps to a middle branch (sch about 1.4 to 1.65 V) 60 mV before the fold. The trip is now found by bisection of operating points, each started from the rising edge's branch by a .nodeset on sch, ps and ns. The noise is read 20 mV below the trip at ns, the node between the input nfets, whose gain from ref_in stays moderate on either branch, and the bench stops with an error when sch is not high there. At tt the input stage then gives about 0.3 ps on either branch, against 19 ps from the first version.
