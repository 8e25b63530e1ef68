# Divider: counter latches with a single nmos pass gate

A first lean counter flop passed data into each latch through one nmos and held it with an unclocked
weak inverter. The nmos passes a high only to about 1 V at ss, so the keeper's nmos held the master
node at 0.6 to 0.9 V and the counter never left its preset (schematic, tt and ss, 1.94 GHz). A low
threshold device and a longer keeper moved it at tt, but at ss the slave node still took 0.6 to 0.9 ns
to rise, the decode missed the swallow in state 001, and the divider counted 27 and 28. A pfet slave
pass failed the other way, the slave node stopping near 0.9 V.

The counter latches now pass through transmission gates with 0.42/1 um keepers, which costs one device
a latch. The budget came back from dropping the separate realign synchroniser (flop A takes realign
directly) and the arm inverter.
