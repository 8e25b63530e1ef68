# Staggered taps start one DCO cycle apart between corners

The stagger testbench prints each staggered tap's first edge against the edge of the same count of tap 0 or tap 2, in DCO cycles. At tt and ss at 125 °C tap 1 lands +0.50 cycles after tap 0, and at ff at 125 °C it lands -0.50 cycles, one whole cycle earlier, and tap 3 moves the same way against tap 2 (schematic, stagger bench). The half cycle is right at every corner, but the whole cycles differ.

We take the cause to be the release. The hold flops of taps 1 to 3 fall about 250 ps after tap 0's edge at tt, and taps 1 and 3 then wait for clk_stagger, whose sampling points lie half a period from clk_int's. The delay from tap 0's edge to the hold flops' output moves with the corner by more than the margin to the next clk_stagger edge, so the release of the staggered taps catches a different clk_stagger edge at ff. A single clock gave up to half a period of margin to place the release in. With two clocks in antiphase, at most a quarter period is left for both.

Nothing in this block fixes it yet. The corrected release in the loop model adds whole cycles to the first count of taps 1 to 3 from the delay-line bits, and it must take the staggered taps' starting cycle per corner (or measure it) rather than assume one value. A release path for taps 1 and 3 with a margin that holds at every corner has not been tried.

With the divider's new release synchroniser, tap 1 lands +0.50 cycle after tap 0 at every corner, ff included (schematic, stagger bench). The loop model and the release correction have not been checked against this yet.
