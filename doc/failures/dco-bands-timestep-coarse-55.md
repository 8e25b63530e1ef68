# Band bench run that stops at its first step

At tt the dco_bands deck's run at coarse 55, fine 1023 ends in "timestep too small" 0.14 ps into the
transient, at the body node of a coarse switch in unit 2. The tran aborts, both of its measures fail, and a
failed measure keeps the value of the run before it, so the first version of the deck would have printed
the previous run's frequency for that code. The deck now starts both measures at -1 before every run, counts
a run that measures nothing, and then prints no range figures, so the model bench stops at tt instead of
using a wrong band.

A second attempt with Gear integration, a 1 ps step and a 10 Gohm shunt on every node ran through but read
1.777 GHz, against 1.624 GHz at fine 512 of the same band, a step twice that of the band's lower half. That
value was not trusted and the retry was taken out. The cause at coarse 55 is not found, so the range, band
overlap, bandwidth and peaking rows have no figure at tt (model bench) and are on the list of open items.

The cause was found later: the coarse side resistors were res_xhigh_po, whose behavioural body the operating point could drive to a false solution with side nodes at 1e7 to 1e9 V. They are now res_high_po, and the fault is gone at every code and corner (failure note on the coarse side resistors' false operating point).
