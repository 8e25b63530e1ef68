# DCO benches on an ideal bias current

The DCO and buffer benches fed the tail from an ideal 100 µA source. The real beta-multiplier bias gives 80 to 161 µA over the corners and temperature ends, so with the mirror ratio of 31 the DCO drew 2.6 to 5.3 mA (9.9 mW at the fast corner and 125 °C), and at the cold fast corner the swing reached 2.9 V peak to peak differential with the pair in triode (schematic, hand runs of the tuning bench on the real bias at the corners and crossings). The 0.8 pF on the tail gate with the reference diode put a pole near 200 MHz, which passes bias noise in the 1 to 100 MHz jitter band.

Every DCO bench now runs with the real bias block and its enable buffer. The mirror ratio is 22, and the tail gate sits behind a 200 kΩ high_po resistor and a 1.8 pF MIM, a pole at about 440 kHz.
