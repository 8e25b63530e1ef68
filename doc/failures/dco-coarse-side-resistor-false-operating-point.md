# DCO coarse side resistors giving false operating points

Three faults of the DCO benches had one cause. At tt the band bench stopped with "timestep too small" at its first step at coarse 55 and fine 1023. At tt and 125 °C the stress bench printed 7.8e7 V on a coarse switch at coarse 42 and fine 0. The band bench also read single codes far off their neighbours: coarse 47 at fine 0 read 1.6137 GHz instead of about 1.513 GHz at ss, and coarse 28 at fine 0 read 1.433 GHz instead of about 1.502 GHz in an earlier hand run at tt (schematic, dco_bands inside the model bench at ss).

The coarse units' side resistors were sky130_fd_pr__res_xhigh_po. In the kit's model the body is a voltage-dependent expression, which ngspice turns into a behavioural source. That source is scaled with the independent sources during source stepping, so the side nodes float early in the ramp. Its voltage factor, 1.1228 - 0.1228 sqrt(1 + (1.304 |V| Efac)^2), also passes through zero near 280 V for a 40 µm resistor, and above that the resistance is negative. The operating point could therefore land on a solution with the sides far off the rails, which the transient then either could not start from or ran from with the wrong junction capacitance on the units.

To see it without a transient, we solved the operating point alone at all 192 codes of the band bench (every coarse code at fine 0, 512 and 1023) with xhigh_po (schematic, hand runs of the band bench's circuit).

| Corner | Codes with a side node above 1 MV | Codes that needed gmin stepping |
|---|---|---|
| tt, 27 °C | coarse 6 and 55 at all three fine codes | 69 |
| tt, 125 °C | 22, coarse 28 and 42 at all three fine codes among them | 138 |
| ss, 125 °C | coarse 29 and 47 at all three fine codes, coarse 51 at fine 1023 | 106 |

Coarse 55 is where the band bench stopped at tt. Coarse 47 and coarse 51 at fine 1023 are exactly the runs that read 7 to 100 MHz high in the band bench at ss (coarse 51 had gone unnoticed), and coarse 42 is the stress bench's. With res_high_po the same sweep at tt and 125 °C converged at every code by plain Newton iteration, with every side at bank_low or bank_reference (0.216 or 0.991 V), and the band bench ran every code at all three corners and both temperature ends with no band out of order.

The side resistors are now sky130_fd_pr__res_high_po_0p35, 300 µm long, which is still 300 kΩ and whose model is a plain resistor. The bank divider, the tail filter and the buffer's feedback resistors had already moved to the same kind for the same reason. The longer resistor adds about 4.6 fF of the kit's lumped poly capacitance at each side. The bands moved down by at most 5.7 MHz, at the top of the range where every unit is open (see the band table of the DCO block document), and the device stress moved by less than 2 mV at every corner.
