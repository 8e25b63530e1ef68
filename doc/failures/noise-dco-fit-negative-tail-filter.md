# DCO noise fit negative after the tail filter

The DCO noise bench fitted every source as S(f) = S_white (1 + f_c/f) through its 1 and 10 MHz values. Once the tail gate got its 200 kΩ and 1.8 pF low-pass (a pole at about 0.44 MHz), the tail's noise into a held ct fell from 578 to 48 pA/√Hz between 1 and 10 MHz at tt, a factor of 145 in density where a 1/f part can give at most 10. The fit then read a mean corner of -10.7 MHz and a negative white part for the tail. a_white_tail came out at -3.6 rad² Hz at tt and -5.7 at ss, the total a_white was negative at tt and ff, and both decks stopped on "argument out of range for log10" (schematic, dco_isf bench, signoff run at tt, ss and ff). At ss the deck ran through with a_white = 3.15, of which the tail gave -5.66, and the model bench would have taken that figure.

The bias block's noise is low-passed before the mirror, so above the pole it falls as 1/f² or faster and no white-plus-1/f form through two points can describe it. The old bench also set negative flicker estimates to zero without a message, a step that the new fit no longer has.

The bench now reads every source at seven offsets from 1 to 100 MHz, three a decade. A bias point's white floor is its density at 100 MHz, and the excess over that floor is taken on the spectrum's envelope from the top down, so it is never negative. Each source's a_flicker is the largest f³ S_φ(f) of its excess over the offsets, so the model's a_white/f² + a_flicker/f³ is never below the bench's own phase PSD at any offset, and the bench prints the smallest margin (psd_margin_min_db). A negative white floor, a missing spectrum, a negative term or a margin below zero stops the deck with an error. The known-answer tests feed a low-passed source, a bump at 46 MHz, a 1/f source and two garbled inputs to the bench's own fit on the ideal tank. With the fix the bench gives a_white = 0.78, 6.5 and 0.64 rad² Hz and 89, 337 and 1165 fs of free-running jitter at tt, ss and ff (schematic, dco_isf bench).
