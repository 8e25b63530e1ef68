# Dropout freeze asserted while clk runs

The held dropout in clk_mon drove the loop core's asynchronous freeze for both of its rules. The quiet-reference rule fires while clk is stopped, but the missed-cycle rule fires 71 to 79 ns after the first missing edge, when a dropout of one to three cycles has already ended and clk runs again. An asynchronous hold then reaches the loop's flops at an arbitrary point of the clk cycle, so some can take it on one edge and others on the next, and the held 10-bit fine code can be torn. A zero-delay simulation never shows the tear itself, so the logic bench now checks the condition for it: with the old wiring (tests/cases/logic/bugs/missed_cycle_freezes_async.patch) the freeze rose 0.3 to 3.6 ns from a running clk edge in all six dropouts of 1 to 3 cycles.

Fix: only the quiet rule raises the asynchronous freeze (stopped). The held dropout enters clk through a two-flop synchroniser and holds the loop from a clk edge (hold in sscg_logic), and the lock output of clk_mon that the dead-DCO flag reads got its own synchroniser.

What is left: the quiet rule fires 103 to 112 ns after the first missing edge, and a dropout of 4 to 6 cycles can bring clk back just before or after that. Four of the logic bench's twelve short dropouts raise the freeze with clk running (0.7 to 2.5 ns before a returning edge, or 10.7 ns after one), and they stay as listed misses. One way to close the window, not tried here, is to take the freeze in on the falling edge of clk (the reference's rising edge), which leaves it half a cycle to settle before the next loop update. The logic bench would then need clk's falling edge in its plant, which it does not model yet.
