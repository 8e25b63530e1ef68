# Model: replay of the typical transistor run after the release correction

The replay fits a DCO start phase and frequency offset to the transistor run's tap errors before the first update, then runs the core with that run's settings. Its record gave a fit of 0.60 ps rms and 41 of 79 fine codes. The same command now gives 245 ps rms, −1056 ppm and 12 of 79 (model, replay, tt). The change came with the release correction in tap_control (failure note on tap offsets that changed from one release to the next). The commit before it still gives the old figures, and the commit that adds it gives the new ones.

In the transistor run tap 2 started one DCO period later against tap 0 than the FIR intends, because the logic of that run did not correct the release. The present logic takes that period out of tap 2's first two counts, which is what it was built to do. A whole period on one tap is far outside what a start phase and a frequency offset can absorb, so the fit settles on a wrong start and the loop runs from there.

Nothing in the model is wrong, and the replay cannot turn the correction off, because the core has no port or setting for it in FIR mode. On a copy of the tree whose tap_control leaves every correction at zero, the present model gives the old record line for line (runs/model/replay-before-release-correction). The replay will check the model again once the typical transistor run is made with the present logic.
