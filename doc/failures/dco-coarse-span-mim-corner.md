# DCO coarse span too narrow at the low MIM corner

The first coarse bank used 28 fF units and gave 1.51 to 1.76 GHz at typical with the fine code at mid-range. At the fast corner with low passives the bottom of the band (coarse 0, fine 512) sat at 1.60 GHz, above the 1.56 GHz that must be covered (schematic, ff). At coarse 0 about three quarters of the tank capacitance is MIM, and the kit's low MIM corner takes 12 % off the large fixed capacitor and 15 % off a small unit, so the bottom moved up by 5.7 %.

We widened the span with a 34 fF unit (4 x 4 um) and trimmed the fixed MIM so that the slow top and the fast bottom each keep about 2.2 % of margin. The coarse step near mid-code grew from about 4 MHz to 5 MHz, which the fine bank absorbs easily.
