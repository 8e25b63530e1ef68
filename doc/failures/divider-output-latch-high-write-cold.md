# Divider: output latch writes x high too slowly at ss and -40 C above 1.1 times the top

The divider counts at 1.921 GHz, 1.1 times the top DCO frequency at ss, but not much above it in the
cold. At ss, 1.71 V and -40 C it counted right up to 1.973 GHz (1.13 times the top), miscounted 4 of 24
periods at 1.991 GHz and all 24 at 2.05, 2.096 and 2.183 GHz (schematic, divider bench,
`make divider-limit` and spot checks, runs/divider-limit.txt).

A hand run of the divider bench at 2.05 GHz with the dividers' inner nodes saved shows the cause on
every tap. The output latch passes mb into x through three nmos in series, only in the clk-low halves
of A's high periods. In tap 0's window after j2 fell (34.6 to 38.0 ns) x rose only to 0.79 V and was
at 0.73 V when the latch closed, and mb, a minimum inverter, dipped to 1.27 V as the chain opened onto
x and the gates of the 3 µm output pair. The keeper that should restore x is a 0.42/0.5 µm pfet gated
by out, and out sat between 0.68 and 0.89 V, so the keeper barely conducted and x stayed at 0.7 V until
the next window 3.4 ns later. Out crossed the bench's 0.855 V threshold three times in that time,
which gave the extra edges. The half flag master opened meanwhile and took outb from an out near
mid-rail, so it kept its old value, and out fell for good half a Johnson cycle late. Each tap spent
about 19 ns of the 109 ns run with out between 0.5 and 1.2 V.

So the failing write is the high into x. It fights nothing, but it relies on the out-gated keeper to
finish it, and the low write into x is ratioed against that same keeper. The fix we expect is to
rebuild the output latch as the counter's latches were, with a full-swing write and a clocked hold that
is cut off while the latch is open, in place of the nmos chain and the keeper. It has not been made or
simulated. Until then the divider rows run at 1.1 times each corner's top, where it counts, and at ss
and -40 C the margin above that is about 3 %.
