# DCO benches: a second transient in one deck starts from the last state

The band and stress benches first changed the codes with `alter` and ran one transient after another. Every transient after the first started from the state where the previous one ended instead of a fresh operating point: at coarse 0 and fine 512 the tank started at -0.5 V with the centre tap at 1.8 V, and at coarse 63 the tail gate was dragged from 0.65 to 0.51 V through the tail's gate-drain capacitance and stayed there behind its 0.36 µs filter. The run then read 1.55 GHz instead of 1.44 GHz (schematic, tt), and a 2.8 V device stress at the fast corner.

Each run now calls `reset` before it alters the code sources, which rebuilds the circuit from the deck, and the tank is started by a 2.5 pC current kick rather than a .ic, which had the same fault across runs.
