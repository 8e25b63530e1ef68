# Divider: arm node pumped above the supply

The lean divider first held its arm node by gate charge alone, since it is driven high once every
count. arm is the gate of a pass device in the half-flag master, and each time the master passed a
rising outb the channel lifted the floating gate, to 2.45 V at tt (schematic, hand run at 1.94 GHz),
above the 1.95 V that the kit's 1.8 V devices allow.

An inverter on arm and a weak pfet keeper (0.42/0.5 um) now hold it at vdd, with a 0.2 V overshoot.
The realign nmos is sized to beat the keeper.
