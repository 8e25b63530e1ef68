# No second search when the DCO drifts far out of the fine range

After lock, tb_band_search moved the DCO 3 % down. The search was meant to run again when the fine code stayed at an end, but the loop simply slipped: with the frequency far outside its range the tap sum averages to zero over each slip, the integral wanders instead of saturating, and the proportional path moves the fine code off the end every few cycles. The loop stayed unlocked with no rerun.

Fix: the rerun rule watches the integral rather than the fine code, and the search also runs again after 2048 running cycles without lock. tb_band_search now sees the second search after the drift, and cal_fail after the third when the DCO drifts again after every search.
