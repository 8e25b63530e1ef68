# No loss of lock when the DCO stops

The lock output is the clk_mon lock flop ANDed with clk's clk_mon-alive flag, because a stopped clk_mon cannot lower its own flop. The first version raised loss of lock from clk when the output lock was up and clk_mon was not alive, which can never be true, since that same alive flag gates the output. A later version waited for the core's lock, but the slip check drops the core's lock within two cycles of the dividers stopping, long before the alive flag falls. tb_digital stopped the DCO with lock up and saw lock fall after 250 ns with loss of lock still low.

Fix: loss of lock also rises while the clk_mon lock flop is high and clk_mon is not alive, and clk holds it when the alive flag falls with that flop still high. The flop is read in clk only once clk_mon has stopped, so it is steady.
