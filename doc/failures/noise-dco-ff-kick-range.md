# DCO kicks leave the linear range at the fast corner

At ff the DCO swings 2.3 V peak to peak differential at coarse 32 and fine 512 on the real bias (schematic, dco_isf bench, run with the tail filter and the fit that bounds its low-passed noise). There the doubled kicks shift the phase 2.21 times as much as the single ones instead of 2, and the kick points drift by 0.09 of a cycle over the run. The centre-tap sensitivity's mean reads -0.38, and with it a_flicker is 2.9e8 rad² Hz² against 3.5e3 at tt, which puts the phase noise at 1 MHz at -98.3 dBc/Hz. The run before the tail filter gave 2.8 V, 2.17 and 0.11 of a cycle.

The pair is deep in triode over much of the ff cycle, so a kick of 8 % of q_max no longer acts as a small signal. The amplitude at ff is an open item of the DCO (second design review, D6 and D9). Until it comes down, the ff sensitivities are not to be fed to the model, and the bench's kick_linearity is the figure to watch.
