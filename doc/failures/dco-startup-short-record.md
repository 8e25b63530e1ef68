# DCO start-up bench too short, and started from leftover residue

The start-up bench ran for 2 µs with a noiseless tank. The tail filter (200 kΩ and 1.8 pF on the tail gate, with the tail devices' own gate capacitance) keeps the tail current under the critical value for one to two microseconds after the supply ramp, and the first disturbance decays through that time. Growth then started from whatever was left of it, down to 1e-11 V, rather than from the tank's own noise. At tt the swing was still growing at 2 µs, and at ss the tank had not started at all (2.3e-11 V at the end), yet the deck printed a start-up time in both cases. Run to 6 µs, the same deck gave 2.45 µs at tt and 3.26 µs at ss, and the ss figure depended on the numerical residue.

The bench now injects the thermal noise of the coil's loss as seeded gaussian kicks of the same power, so the swing grows from the noise floor at every corner. It runs until the swing has moved by less than 2 % over the last 0.5 µs, up to 8 µs, and prints no start-up time when the tank has not started or has not settled. It now reads 2.40 µs at tt and 3.18 µs at ss and 125 °C.
