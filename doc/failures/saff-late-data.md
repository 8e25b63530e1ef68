# SAFF loses its decision when d moves after the clock

The first StrongARM had no device between the drains of its input pair. When d rose 100 ps after clk, the latch had started to pull reset_b down, and then d_bar fell and turned off the only input device on that side. reset_b was left floating at about 0.7 V, the set-reset latch never flipped, and the late decision read as early.

We added an always-on minimum nfet (xnshort) between int_set and int_reset. The low side now keeps a path to the tail through the other input device for as long as clk is high, so the latch stays static whatever d does after the decision.
