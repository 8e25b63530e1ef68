# Larger modulator dither

The one-LSB dither leaves the modulator in its 0, 1, 1 pattern at 2/3, so we tried to break the pattern and so smooth the detector. An input dither adds a random walk to every divider's phase that the loop must follow. At ±2^-9 it changed little (rms of the 32-cycle frequency 12.7 against 13.8 ppm in the event model), and at ±2^-7 and ±2^-5 the rms rose to 29 and 140 ppm. A first-differenced input dither and a differenced dither at the quantizer input keep the phase bounded, but left the rms between 12.8 and 45 ppm. Their noise lands below the bandwidth, while the pattern's own ripple sits at 20 MHz where the loop ignores it.

Fix: the dither stays at ±2^-25, and the gains were tuned for the pattern-bound detector instead.
