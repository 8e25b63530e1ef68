# Buffer duty cycle low at clk_out

The first cut used a 2:1 PMOS to NMOS width ratio in every stage. The self-biased input stage then sat at 0.77 V, below mid-supply, and the PHY driver rose more slowly into 300 fF than it fell, so clk_out came out at 45.9 % at the typical corner. The stages now use 3:1 (2.7:1 in the PHY driver, trimmed by simulation), which puts clk_out at 50.6 % at the typical corner, 51.4 % at the slow corner and 49.5 % at the fast corner.
