# Preload search without the stagger buffer

The preload search ran the oscillator with one clock buffer and an 80 fF wire load for every clock input,
while the analog top now has a second cml2cmos on the swapped tank sides, with its own bias block, for the
stagger clock of taps 1 and 3. Its input coupling capacitors load the tank, so the check run in the loop
deck found the DCO 283 to 807 ppm away from the searched codes (schematic, sign-off run at ss and ff).

Fix: the search deck now carries every load that the analog top puts on the tank: both buffers with their
bias blocks, the PHY load, and on clk_int and clk_stagger the real dividers (held in their preset, as in
the loop deck before the release), the prescaler and its logic pin, with the top's wire capacitors. The
search deck reads the cells from the netlist, so a changed divider or buffer changes its load too. At
coarse 32, fine 655 (schematic, tt) this deck and the whole analog top with its drivers and pins, taps held,
gave 1.59409 and 1.59410 GHz. A trial costs about 60 s at tt for 47 ns. The four-cycle check run in the loop
deck is gone: the ten-cycle run measures its own start error over cycles 1 to 4, before the release.
