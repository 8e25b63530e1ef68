# Buffer inputs floating during source stepping

At the fast corner (1.89 V, -40 °C, passives low) the loop deck found no operating point. Gmin stepping failed, source stepping stopped with a singular matrix at xtop.xbuf.ap, and ngspice's transient fallback ran into the bench's time limit.

The buffer's inputs gp and gn are gate-only nodes, biased by 100 kΩ feedback resistors from ap and an. These were sky130_fd_pr__res_xhigh_po, whose model body is a voltage-dependent behavioural resistor. ngspice scales behavioural elements with the independent sources during source stepping, so near the start of the ramp the resistor carries nothing and each gate with its resistor island reaches the rest of the circuit only through the first inverter's channels, which are off at that supply. The matrix is singular there, and ngspice names ap. A first attempt that tied the inputs through 1 MΩ xhigh_po resistors to a mid-supply divider proved the point: the analog top's operating point at the fast corner then stopped with a singular matrix at the divider node itself, which had nothing but xhigh_po resistors on it (schematic, ff, -40 °C, hand run of the analog top with the codes as sources).

The feedback resistors are now sky130_fd_pr__res_high_po_0p35 (100 µm, 100 kΩ), whose model is a plain resistor, and the divider was taken out again. The DCO's new tail filter resistor, which is also the only DC path of a gate node, uses the same kind. With the change the analog top's operating point at the fast corner converges by gmin stepping, and the oscillator, bias and buffer with their loads converge at every corner and both temperature ends (benches/dco_op.sp).
