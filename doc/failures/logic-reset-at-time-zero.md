# Stopped-clock domains never reset in simulation

In the first run of the digital top's testbench the tap 0 domain stayed unknown, and its unknown missed-cycle toggle spoilt the dropout detector and the monitor's void flag. The testbench declared rst_n with an initial value of 0, which is in place before any process waits on it, so no negative edge ever reached the asynchronous resets. Domains whose clock runs during reset still came out known through their synchronous release, which hid the fault. tap0 does not run during reset.

Fix: every testbench of the top starts rst_n unknown and drives it low after 1 ns, as tb_reset always did. The reset test holds clk_mon and tap0 still, so a domain that depends on its clock to reset shows up there as unknown outputs.
