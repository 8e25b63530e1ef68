# SAFF threshold follows the previous decision

After the threshold was trimmed, a d edge 1.5 ps after the clk edge still read as early when q was already high, and 1.5 ps before it read as late when q was low. set_b and reset_b drove the top nfet of each NAND stack, whose channel sits at a different voltage depending on the latch state, so the two latch outputs saw unequal gate loads during integration.

Both NANDs now take set_b and reset_b on the bottom nfet of the stack. Its source is at vss in either state, so the load is the same on both sides and the remaining memory of q is under 0.5 ps at tt.
