# Stagger testbench ends before the staggered taps' first edges at ss and -40 °C

At ss and -40 °C the stagger testbench printed no tap figures, because the measure of the first tap 1 or tap 3 edge after 30 ns found nothing. The notes had put that down to the divider not counting in the cold. A run with the tap nodes saved showed that every divider counts (schematic, ss, -40 °C, divider with the release synchroniser). Tap 0 is released at 2.6 ns, but clk_int, which rises every 0.7 ns from 1 ns, has no rising edge between 3.19 and 6.57 ns while the tank settles from its .ic, so tap 0's first edge comes at 23.75 ns, about 3 ns later than a running clock would give. Taps 1 to 3 are released on that edge (their hold flops fall at 24.1 ns), and at 1.504 GHz a count of 26 or 27 takes 17.3 or 17.9 ns. Tap 1's first edge came at 41.37 ns, and taps 2 and 3 were due after the run's end at 42 ns.

The run now ends at 45 ns, which leaves about 2 ns after the last first edge at that point. The figures at ss and 125 °C moved by less than 0.001 % with the longer run.
