# First divider edge a cycle late at ss, -40 °C, on the mended buffer

The divider bench clocks four dividers from the real cml2cmos. With the buffer as it stood when the divider was
redesigned, the first edge after the release landed 0.85 DCO periods after the reference edge at ss and -40 °C
(schematic, divider bench). After the buffer's feedback resistors moved from res_xhigh_po to res_high_po, which
mended the fast corner's operating point, the same bench reads 1.89 at ss and -40 °C, one whole DCO cycle later,
while the other five points stay between 0.50 and 0.80 (schematic, divider bench in the sign-off run).

The release into flop A has little margin at that point: the divider notes put the true worst below 0.98 with
the old buffer, and a change of the clock edge's shape moves the release by a clock period. The edge now catches
the next DCO cycle. Not mended yet; the row is on the list of open items. A release path with margin at every
corner, or a preset that absorbs one cycle either way, is the next thing to try.

Mended later: the release now goes through a static flop on the falling clk edge that gates flop A's second stage, so a release near a clk edge can no longer give a short first A pulse; the first edge is 0.52 to 0.82 DCO periods at all six points (schematic, divider bench; failure note on the short first A pulse).
