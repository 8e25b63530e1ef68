# Loop deck running for hours without an operating point

At the fast corner the loop deck's operating point failed gmin and source stepping, and ngspice went on to its transient fallback, which had not finished when the bench's 80-minute limit stopped it (schematic, ff). CI lost the whole limit on a run that could give no figure.

Fix: the loop bench and the preload search start ngspice in the background and read its log every few seconds. When the log shows that source stepping failed, or that the transient fallback started, the run is stopped at once and the bench exits non-zero naming the corner and the deck. At the fast corner the four-cycle check run of the loop deck was stopped 106 s after it started (schematic, ff), in place of running into the limit. The cause at the fast corner, in the buffer's AC-coupled input, is mended in the cml2cmos block, not here.
