# cal_fail when the DCO takes 4 us to start

The calibration gave clk_mon 255 reference cycles (4.25 us) from reset to come alive before it set cal_fail. That was sized for the start-up placeholders of about 0.2 us. The start-up deck now gives up to 3.18 us from the supply ramp (ss, 125 C), and in the model a DCO start of 4.0 us set cal_fail in every one of the 1,616 cold starts of the place sweep at ss.

Fix: the wait is 480 cycles (8 us), about twice the slowest start-up, with the counter one bit wider. tb_reset still sees cal_fail within its 600 cycles with clk_mon dead from the start.
