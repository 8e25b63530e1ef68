# Divider: output retiming sampled h too close to a clk edge

The first retiming flop sampled h and arm on every clk edge. The counter moves h after the clk edge on
which A falls, through A, the counter clock inverters, the slave pass gate and the output inverter. At
ss (1.71 V, 125 °C) h fell 494 ps after that edge, 21 ps before the next one at 1.94 GHz, so the falling
edge of out depended on the retiming flop's setup time (schematic, hand run). A late or split falling
edge would also clock the mc capture flop and the realign flops on out0.

Wider counter clock inverters and slave pass gates brought it to 434 ps, still too close. The retiming
flop's first stage now loads h and arm only on the edge where A falls (a delayed copy of A selects
between h·arm and out), so h is taken a whole prescaler period after it moved. That adds two clk
periods to the path from h to out, and the counter preset moved one Johnson state (100 to 110) to keep
the first output edge where it was.
