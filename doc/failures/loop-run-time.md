# Transistor loop too slow for the planned run

The plan sized the typical transistor loop at about 850 devices and 3 to 6 ms a time step, so 160 reference cycles in 20 minutes. The first timed run of twelve reference cycles took 712 s for 22,757 time steps, 31 ms a step, with about 1,300 devices (schematic, tt, on a loaded machine). At that rate 170 cycles would have run for almost three hours. The device evaluation dominates: ngspice spends about 5 ms a Newton iteration on this netlist and takes about four iterations a step, and neither KLU (20 % faster, kept) nor device bypass or looser tolerances changed that much.

We cut the device count and the run. The eight clkbuf_16 cells of the PHY load are written out with their parallel fingers merged (4 devices in place of 320, the same circuit). The divider was redrawn with 99 devices in place of 182, which takes about 330 devices out of the loop. The preload search runs the oscillator, the buffer and the bias alone, about 25 s a trial in place of two minutes. The run itself is 80 reference cycles: the taps are released in the first six, the 100 ps phase step comes at cycle 8, and the 64-cycle lock window leaves about ten cycles of held lock before the end.
