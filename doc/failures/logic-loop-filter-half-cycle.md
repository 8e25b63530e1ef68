# Loop filter update too slow for half a reference cycle

The logic takes the loop update on the reference's falling edge, half a cycle (8.33 ns) after the SAFFs decide. The whole filter update lay between the decisions and the fine code register: the tap sum, the integral and its clamp, the proportional path, the IIR, the feed, the rounding and the clamp to fine. Synthesised with Yosys that path was 127 gate levels, and mapped to the slow-corner Liberty without sizing it arrived 41.7 ns after the falling edge, at 49.99 ns against 16.50 ns required (scripts/logic-timing, ss 100 °C 1.60 V).

Fix: the filter works out its next state for each of the five possible tap sums from its registers during the cycle before, and the decisions only pick one. The early path is now 14 gate levels and arrives at 14.07 ns, 2.14 ns inside the half cycle, with the loop's latency and every value unchanged.

The arithmetic now has a whole cycle (16.67 ns), from the filter's own registers to the same registers, and still does not fit it in that mapping. It is 112 gate levels and arrives at 32.39 ns, mostly ripple carries of the 24- and 34-bit adders. Regrouping the sums so that three adders lie in series instead of six only took it to 106 levels, and Kogge-Stone adders (`synth -extra-map +/choices/kogge-stone.v`) to 93. That path stays open for the flow, with sizing and a delay-driven mapping.
