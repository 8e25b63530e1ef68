# DCO helper subcircuits defined twice in sign-off decks

The unit cells and the bank inverter first sat after `.ends dco` in the cell file. The sign-off deck builder copies every subcircuit of the cell file into its cell netlist and also keeps the non-top subcircuits of the included file in the deck, so each helper was defined twice. ngspice ignores the second definition but then fails on every instance that carries an `m=` multiplier ("Cannot compute substitute"), and the run stopped before the first analysis.

The helpers are now nested inside `.subckt dco`, where both the hand-run include and the sign-off netlist see exactly one definition.
