# Ten-cycle start placed by the reference's phase

The ten-cycle runs at tt and ss did not start in lock, so we tried to place their start there by the
reference's phase. The model's lockphase scenario, started from the held run's state, chose the reference
delay at which its own ten-cycle run was steadiest before the step, and the bench delayed every reference
edge by it. The transistors drifted -4.56 and -4.92 ps a cycle at tt and ss (130 and 240 ps of delay) where
the model had said +0.28 and +0.03 (schematic, runs/loop-start-lock). Only ff, which already started
settled, stayed so.

Two things were wrong. The model released tap 0 by a placeholder threshold 250 ps before the ref edge, one
DCO edge early at ss and, at some delays, at tt as well (failure note on the model's tap 0 release at the
slow corner). And the delay cannot do what was asked of it. Tap 0 is released by a ref edge through hold0,
so a later reference releases tap 0 later too, and the delay only chooses where within one DCO period tap 0
starts. With tap 0 released as the transistors release it (hold0's fall, measured in a five-cycle held run,
less 119 to 198 ps), the model finds no delay that starts tt or ss in lock. The best starts drift -0.82 and
-3.34 ps a cycle.

The bench is back at the reference's own phase, and the start at tt and ss stays open. A start in lock needs
tap 0's first count chosen against the reference, in the release, for example from tap 0's first SAFF
decision. Moving the release 450 ps earlier would give starts within the rule at every corner in the model,
but over plateaus of 30 to 70 ps only.
