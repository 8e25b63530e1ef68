# Divider noise bench: operating point with out driven high at ss

The divider noise bench holds out at mid-swing through a small resistor and takes the pull-down driver's noise at
that operating point. With the divider's release synchroniser in place, the first sign-off run of it at ss
stopped with "the held output is not pulled down at this operating point", so the model bench voided every row
at ss. tt and ff were unchanged (schematic, noise_divider).

At DC the half flag (m, mb) and the output latch are bistable, and the pass chain from mb to x is open with clk
low. Under the simulator's hsa compatibility mode, which sign-off runs use, the operating point at ss landed with
mb low, so x was low and out was driven high. Outside that mode the same deck landed with mb high. A nodeset on x
alone did not help, because x follows mb through the pass chain.

The bench now sets mb high, m low and x high as a nodeset, the state of a falling out, and still fails a run whose
operating point does not pull out down. At ss it reads 1.07 mA and 844 fs, at tt 1.52 mA and 250 fs, at ff
2.04 mA and 118 fs (schematic, noise_divider). Its 10-90 % fall time of out at ss, 1227 ps against 196 ps at tt,
is not understood yet.

The bench has since moved to the rising edge of out and holds a, m and q2 for its operating point instead of the
nodeset (noise page, Edge jitter).
