# Cold lock over 25 us from a mid-range fine code

The first calibration started the loop at fine code 512. In tb_digital the band search left the DCO 0.6 % low, and the acquisition gear then needed 16.5 us to pull the fine code about 80 codes up, so cold lock took 37.8 us against the specification's 25 us.

Fix: the two fine-range gates already give the counts at fine 0 and 1023, so the loop starts from the code that puts the target between them, (target - low) * 1023 / span, within about one count (57 codes). Cold lock is now 16.5 to 20.3 us in tb_digital and tb_band_search.
