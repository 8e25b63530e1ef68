# SAFF threshold 25 ps after the clock edge

With d buffered by two inverters into the pair, a d edge up to 25 ps after the clk edge still read as early. The latch integrates for some tens of picoseconds after its tail turns on, so it samples later than the clk pin's 50 % crossing, and the two inverters were too short a delay to make up for it.

The data now passes through four inverters, the clock through a two-inverter buffer inside the cell, and the length of the first data inverter trims the threshold to the clk pin at tt (0.395 µm). Both paths are inverter chains, but they track only to a couple of picoseconds. At ss and ff the threshold moves below -1 ps, and a trim 10 nm shorter brings those two corners within ±1 ps while pushing tt past +1 ps. The offset shared by all four taps, so it shows up only as a constant phase between reference and divider.
