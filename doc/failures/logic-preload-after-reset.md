# Preloads lost when start is tied high

The first loop filter loaded its preloads only while start was low. The d_cosim wrapper ties start high, so after reset the integral stayed at its reset value and the preload file had no effect. The logic now spends its first cycle after reset idle, taking the preloads and holding realign high, whatever start is.
