# Loop started on the reset codes

In the first timed run of the transistor loop the DCO ran at 1.449 GHz for the first seven reference cycles and only then moved towards 1.6 GHz. The logic holds coarse 0 and fine 512 while reset is asserted and takes the preloaded codes on its first clock edge after reset, and the deck released reset at 70 ns. The coarse bank then switched while the taps were already being released, and its side nodes, which settle through 300 kohm resistors, were still moving 80 ns later (1.5950 GHz against 1.5957 GHz ten nanoseconds apart, schematic, tt). The deck now releases reset at 3 ns, so the preloaded codes reach the DCO on the first clk_logic edge, about 10 ns into the run, and the banks have settled before tap 0 is released.
