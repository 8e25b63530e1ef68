# DCO closed coarse switches above the device rating

With the open sides moved to 1.0 V, the first stress run at the fast corner and -40 °C found the closed switches at 2.06 V gate to side (coarse 0, fine 0, schematic). A closed unit's sides were pulled to vss, but the switch only shorts the differential swing. The sides follow the tank's common-mode ripple, which runs at twice the oscillation frequency, through the MIMs, and dip about 0.17 V below vss while the gate sits at vdd.

Closed sides are now held at a second tap of the bank divider, 0.12 vdd (about 0.22 V), through the side drivers' NMOS sources. The switch keeps 1.6 V of gate drive, so its on-resistance rises by only a few percent.
