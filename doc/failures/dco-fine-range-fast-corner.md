# DCO fine range short at the fast corner

With 0.42 x 0.20 um fine units the fine range below mid-code, scaled to 1.6 GHz, was 3.2 % at typical but 2.8 % at the fast corner (schematic, ff), under the 3 % that the band search needs. At -40 C with low coil resistance the tank swings about 0.7 V a side, so near each peak the source of an on unit rises far enough to leave inversion, and the effective capacitance step shrinks.

We lengthened the unit to 0.22 um. The range below mid-code at 1.6 GHz is now 3.5 % at typical and slow and 3.2 % at fast, at the cost of a fine step of about 112 kHz at typical instead of the 94 kHz first estimated.
