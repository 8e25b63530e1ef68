# DCO coarse bank pull-ups loading the tank

The open coarse units first had their MIM sides pulled to vdd by long-channel PMOS devices (W 0.42 um, L 3 um and then 6 um), sized for more than 100 kohm. A pull-up that is on presents its whole channel to the side node, and that channel is a distributed RC whose impedance at 1.6 GHz is about 30 kohm at 45 degrees, whatever the length. With 63 units open this cost, by our estimate, about a fifth of the tank Q. The PMOS also conducted in reverse on every peak above vdd and clamped the side nodes.

We replaced them with 300 kohm res_xhigh_po resistors (0.35 x 40 um) driven by a second inverter on each bit, which also pulls the sides low for a closed unit. Against the 6 um pull-ups, the swing at coarse 63 rose from 2.10 to 2.33 V peak-to-peak and the top of the band moved up by 4 % (schematic, tt).
