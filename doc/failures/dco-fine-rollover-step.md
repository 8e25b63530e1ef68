# DCO fine bank steps at the 16-code rollovers

Bits 4 to 9 of the fine bank shared one inverter per 16 units, while bits 0 to 3 had one inverter each. A unit's gate line carries the tank's common-mode ripple through the unit's gate capacitance, and the stronger the driver per unit, the less the line moves. The effective capacitance of a unit therefore depended on which bit it belonged to, and the step at each 16-code rollover came out 0.33 LSB short (schematic, tt).

Every fine unit now has its own minimum inverter and its own 0.04 fF gate line, and bits 4 to 9 reach those inverters through a two-inverter predriver. All units then see the same gate impedance whatever their bit.
