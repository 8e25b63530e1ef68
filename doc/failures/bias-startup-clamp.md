# Bias start-up clamped when slow and cold

The first start-up device injected current from pgate into ngate. At slow transistors, 1.71 V and -40 °C the two gates met near 0.59 V, where the PMOS pair is barely on, and the start-up device stayed on as a short between them. The core sat at 0.3 µA per unit instead of 20 µA, and the typical, slow and fast corners did not show it because none of them is cold and slow at once. The injector now pulls pgate to vss, so it never clamps pgate to ngate, and the PMOS pair was widened to 16/1 to give the resistor branch more headroom. The core then starts in about 13 ns from the enable edge at that crossing.
