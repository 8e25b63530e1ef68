# Impulse sensitivity mean biased by drifting kick points

The kick analysis first took Gamma_dc and Gamma_rms as plain means over the 24 tank kicks. On the known-answer test, an ideal tank whose sensitivity is 0.5 cos x, it gave Gamma_dc = -0.034 where the answer is 0. Over the run the kicks fall a little earlier in the cycle than their nominal points (each kick moves the phase, and the first run's period is not exact), so the measured points spanned 0.03 to 0.96 of the cycle and left the peak of cos x near 0 thinly sampled. The same bias was in the first DCO figures (Gamma_dc = -0.056 at tt), where it matters because Gamma_dc sets the flicker upconversion.

Every cycle average now weights each kick by half the span to its neighbours on the measured phases, and the test reads Gamma_dc within 0.001 of 0.
