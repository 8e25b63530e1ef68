# Gain calibration: the correlation of successive tap sums does not see the loop gain

The first background gain calibration drove the correlation of successive half tap sums (lag one, over 32 cycles) toward a target, the usual measure for a bang-bang detector. On the digital top at tt it did not hold the loop gain. With the gains fixed at 1, 1.5 and 2 times the chosen settings, the normalised lag-one correlation stayed at −0.13 with spreading on and moved from −0.066 to −0.054 with spreading off (model, transfer, tt), while the bandwidth went from 0.56 to 0.91 MHz. With spreading off it even moved the wrong way. Started at trims of 24 and 192, the trim ran to the top end with spreading off and wandered between 41 and 60 or 146 and 192 with spreading on.

The cause is the modulator. Each tap sees the modulator's quantization error, hundreds of picoseconds wide, and that pattern sets the tap-sum statistics from one cycle to the next. The loop's own response is a slow part underneath it. A correlation of the tap sum with the modulator's ±2^-8 dither, a known perturbation that is already there, was tried as well. Its signal was about 0.02 per lag against a scatter of the same size over 16,000 cycles, far too weak for a trim that must settle within a few hundred microseconds.

The fix is to correlate block sums of 12 cycles instead of single tap sums. A block holds a whole number of the modulator's short patterns, so they cancel, and what is left is the loop's wander. The block correlation moved from −0.33 to −0.45 over a factor of two in gain with spreading on and ranked the four cases by bandwidth (model, tt). With spreading off it still follows the operating point that the loop settled into among the taps' thresholds, so the trim is held while the fraction is fixed.
