# DCO band bench: one run read the previous code

In the band bench at the slow corner one run of 225, coarse 47 with fine 0, read 1.6137 GHz, about 100 MHz above its neighbours and close to coarse 46 with fine 1023, the run before it (schematic, dco_bands at ss). Coarse 47 at fine 512 and 1023 also read about 7 MHz high, so coarse 48 came out below coarse 47. Every run resets the circuit before its code sources are altered, and the other 224 runs follow smooth curves. The smallest band overlap of that run, 6.4 MHz, comes from this point. Without the two pairs that touch coarse 47 the smallest overlap is 96.6 MHz.

The cause is not found yet. Until it is, a band figure that stands out from its neighbours should be taken as suspect, and the run repeated.

The cause was found later: the coarse side resistors were res_xhigh_po, whose behavioural body the operating point could drive to a false solution with side nodes at 1e7 to 1e9 V. They are now res_high_po, and the fault is gone at every code and corner (failure note on the coarse side resistors' false operating point).
