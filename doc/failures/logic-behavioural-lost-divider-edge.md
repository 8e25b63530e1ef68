# Lost divider pulses in the behavioural loop

With a 20 ps time step, loopmeas counted one or two slips in some runs of the behavioural loop. The divider's count was right, but its output stayed high through one whole period, so one rising edge was missing from the record. A run at 10 ps gives no slip in the same case. The reference phase step also failed at first as a 1.5 ns frequency bump on a d_osc, which moved no edge at all.

Fix: the deck runs at 10 ps, and the reference is a PWL source whose edges from cycle 24 on are delayed by the step.
