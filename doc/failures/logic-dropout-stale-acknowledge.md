# Dropout never released after an acknowledge raised during it

The first dropout detector cleared its "acknowledge seen low" flag in every cycle that still detected the dropout, so that a stale acknowledge from the last dropout could not release a new one. In tb_dropout the clk side raised its acknowledge while the reference was still away, the flag was cleared until the reference came back, and from then on the acknowledge never went low again, so the dropout was held for good. In the full top this does not happen because clk stops with the reference, but the detector must not rely on that.

Fix: the flag is taken from the acknowledge only when a new dropout starts, and set whenever the acknowledge is seen low while the dropout is held. tb_dropout now covers both an acknowledge raised during the dropout and one left high from the last dropout.
