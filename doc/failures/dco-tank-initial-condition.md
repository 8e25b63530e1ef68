# DCO bench initial condition overloading the coil

The tuning testbench first set the tank nodes 1 V apart with .ic. The initial operating point holds those voltages across the coil, whose DC resistance is 4 ohm, so the transient started with about 0.25 A in the inductor. The tank then rang at 3.5 V peak-to-peak and took 30 ns to settle, and the frequency drifted by 1.2 % over that time, so the measurement window had to move late.

We now start with the tank nodes 0.1 V apart around the centre tap. The coil then carries about 25 mA at time zero, close to its steady peak current of 23 mA, and the amplitude is settled within the first five cycles.
