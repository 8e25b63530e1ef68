# Host saw settings as applied before they were

tb_digital turned spreading off, polled a "settings waiting" status bit, and started a monitor gate once it read low. The gate ran with spreading still on and counted 6 low. The bit came from clk in the status word, and a status word sent before the settings had even arrived in clk still read "not waiting".

Fix: the register block keeps its own toggle of applies sent, and clk returns a toggle of applies done in the status word. The settings wait while the two differ. A second apply is refused while one waits, so every apply sent flips clk's toggle exactly once.
