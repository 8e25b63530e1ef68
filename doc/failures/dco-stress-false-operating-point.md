# Stress deck reads 7.8e7 V at tt, 125 °C

The dco_stress deck runs the DCO at coarse 0, 21, 42 and 63 with fine 0 and 1023 and takes the largest voltage
across any two terminals of every device. At tt and 125 °C its run at coarse 42, fine 0 needed dynamic gmin
stepping and then printed 7.8e7 V on a coarse switch and 3.4 V on a driver, while the swing of that run was an
ordinary 1.2 V (schematic, dco_stress bench in the sign-off run). The operating point is false, not the circuit:
a node of the open coarse units' side bias sits far off the rails.

The coarse units' side resistors are still res_xhigh_po, whose plain model holds a behavioural element that
source and gmin stepping scale, the fault that gave coarse sides of about 1e8 V at ss and 125 °C before the bank
divider moved to res_high_po (failure note on the open switch overstress). Not mended yet; the row is on the
list of open items. Moving the side resistors to res_high_po, or a nodeset on the side nodes, is the next step.

The cause was found later: the coarse side resistors were res_xhigh_po, whose behavioural body the operating point could drive to a false solution with side nodes at 1e7 to 1e9 V. They are now res_high_po, and the fault is gone at every code and corner (failure note on the coarse side resistors' false operating point).
