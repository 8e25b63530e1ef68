# No operating point for the loop deck at the fast corner

At the fast corner (1.89 V, -40 °C, passives low) the whole loop deck found no operating point: gmin stepping and source stepping both failed, ngspice named xtop.xbuf.ap (the buffer's AC-coupled input, biased through 100 kohm) as singular, and its transient fallback for the operating point had not finished after 76 minutes. The preload trials at the same corner, which hold the oscillator, buffer and bias alone, converged and found coarse 19, fine 540. The typical and slow decks converge. The cause is not found yet, so the fast-corner loop gives no figure and the row for lock at every corner stays open.
