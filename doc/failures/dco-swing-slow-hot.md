# DCO swing small at the slow corner, 125 °C, low coarse codes

With the mirror ratio cut from 31 to 22 so that no device passes 1.95 V at the fast corner, the tank at the slow corner (1.71 V, 125 °C, passives high) swings only 0.30 V peak to peak differential at coarse 0 and fine 0, and 1.13 V at coarse 63 (schematic, dco_stress at ss and 125 °C, 2.34 mA in the DCO). A 100 ns run at coarse 0 holds 0.27 V with no further decay, so the oscillator runs, but with little margin, and the buffer sees only about 0.07 V a side.

The cause is the spread that a fixed mirror ratio has to cover. The coil's Q runs from 6.4 (slow, 125 °C) to 16 (fast, -40 °C), and the bias current falls at low temperature and rises with low resistance, so the fast corner, where both the Q and the current are high, sets the ratio, and the slow hot corner gets what is left. The bands serving 1.56 to 1.64 GHz at the slow corner lie near the top of the coarse range, where the swing is larger.

This is not mended yet. A fix needs the tail current to follow the tank loss, either by an amplitude loop on the tail or by a bias output that tracks the coil's resistance, and that is open.
