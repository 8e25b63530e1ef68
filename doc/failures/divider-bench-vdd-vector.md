# Divider bench: `vdd` in .control is the node, not the parameter

The first version of the divider bench set its measure threshold with `let half = vdd/2` in the
.control section. There `vdd` names the node voltage vector of net vdd, not the deck parameter, so
`half` became a vector of thousands of points and every `meas ... when v(out)=$&half` was garbled.
The power line of the count bench failed the same way and printed nothing.

The supply now reaches .control as `.csparam supply={vdd}`, a name that no net uses.
