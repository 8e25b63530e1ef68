# DCO open coarse switches above the device rating

An open coarse unit had its MIM sides pulled to vdd through 300 kΩ, and its switch gate sat at vss. Each side then swings about vdd with nearly the whole single-ended tank swing, so the switch saw 2.2 V gate to drain at the typical corner and 2.59 V at the fast corner and -40 °C, above the 1.95 V to which the kit's 1.8 V devices are modelled. The fine units reached 1.92 V gate to tank at the fast corner.

Open sides are now held at a bank reference of 0.55 vdd (1.0 V at 1.8 V), made inside the DCO by a res_high_po divider with a 0.8 pF MIM (a second tap now holds the closed sides, see the note on closed switches). The side drivers' PMOS sources sit on that reference. The junctions stay reverse biased because the sides never swing below about 0.3 V. The tail mirror ratio went from 31 to 22 to hold the tank amplitude at the cold fast corner.
