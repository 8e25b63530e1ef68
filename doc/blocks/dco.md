# LC DCO

The oscillator is an NMOS cross-coupled pair on a centre-tapped coil, fed at the centre tap by a PMOS mirror tail of 3.15 mA. The tank capacitance is a fixed MIM across the tank, a 6-bit binary coarse bank of switched MIM units and a 10-bit binary fine bank of nfet_01v8 MOS capacitors. Every bank bit arrives from a sky130_fd_sc_hd__buf_2 in the logic and has its own inverter in the DCO, so a higher code always gives a higher frequency. The coil is a pi model kept outside the cell (cells/coil.spice), and the analog top connects its p, n and ct to tank_p, tank_n and ct.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| tank_p, tank_n | inout | tank nodes, to the coil ends and the CML-to-CMOS buffer input |
| ct | output | tail drain, to the coil centre tap |
| ibias | input | 100 uA reference, sunk by the bias block's NMOS drain |
| coarse0 to coarse5 | input | coarse code, LSB first, CMOS levels |
| fine0 to fine9 | input | fine code, LSB first, CMOS levels |

## Coil

Two 1.25 nH halves with a coupling of 0.6 give 4.0 nH differential (4.05 nH at the port with the shunt capacitance). The series resistance, 1.985 ohm a half at 27 C, sets Q = 10 at 1.6 GHz at the differential port. It follows the PDK's met5 model (sky130_fd_pr__res_generic_m5): tc1 = 3.5e-3/K and tc2 = -7.5e-7/K^2 about 30 C, scaled by the corner's met5 sheet resistance. The coil Q is therefore 7.5 at 125 C, 6.4 at the slow corner with high resistance, and about 16 at the fast corner. The spiral's capacitance to substrate (about 250 fF for 1.1 mm of 10 um met5) is split as a pi, 62 fF at each end and 125 fF at the centre tap.

## Core and bias

The reference PMOS is diode-connected on ibias (four 5/0.35 um fingers, L 2.3 times minimum against flicker noise) and the tail holds 124 of the same fingers, a ratio of 31. The gate line carries a 0.8 pF MIM to vdd. The pair is 32 fingers of 4/0.15 um a side, with 21 mS at 1.5 mA.

Hand numbers for the typical corner at 1.6 GHz:

| Quantity | Hand estimate | Simulated (schematic, tt) |
|---|---|---|
| capacitance a side, 2/(w^2 L) | 4.95 pF | |
| parallel tank resistance, Q w L (coil only) | 400 ohm differential | |
| start-up, pair gm against 2/Rp | 21 mS against 5 mS | starts in 192 ns from a supply ramp |
| current-limited swing, (2/pi) I Rp | 0.81 V peak differential | 0.97 V peak (coarse 32, fine 512) |
| swing at the slow corner, Rp 258 ohm | 0.52 V peak differential | 0.52 V peak (schematic, ss) |

We attribute the simulated swing at typical, above the square-wave estimate, to the centre tap's 0.6 pF (tail drain and coil), which makes the pair current peakier than a square wave. At the slow corner the coil alone sets the loss and the estimate holds.

## Coarse bank

Each coarse unit is two 34 fF MIMs (4 x 4 um) in series with a 5/0.15 um NMOS switch at the virtual ground between them. A closed unit has its switch gate at vdd and both sides pulled low through 300 kohm res_xhigh_po resistors. An open unit has the gate low and both sides pulled to vdd through the same resistors, so the switch junctions stay reverse biased and the unit adds only a few fF a side. Bit k is one instance of the unit with m = 2^k. The first inverter of a bit drives the switch gates and the second drives the resistor ends.

The span is set by the kit's MIM corners. A 1.23 pF fixed MIM sets the top of the band, so 60 % of the tank is MIM at coarse 63 and 77 % at coarse 0. The high MIM corner (area +11.5 % and edge +0.095 um, +12.7 % on the fixed MIM and +16.8 % on a unit) moves the top down by 3.7 %, and the slow transistors move it another 0.8 %. The low corner (-12.0 % and -14.9 %) moves the bottom up by 5.5 %. We therefore set the typical band at 1.45 to 1.75 GHz with the fine code at mid-range, which keeps about 2.2 % of margin at both the slow top and the fast bottom. The coarse step near mid-code is 4.9 MHz at typical, wider than the 4 MHz first planned because of this span.

## Fine bank

A fine unit is one nfet_01v8 of 0.42/0.22 um a side with source and drain on the tank and the gate on the bit's driver. A gate at vdd inverts the channel, about 0.7 fF a side more than with the gate at vss (from the measured step). The inverter pulls the gates low for a high bit, so higher code gives higher frequency. The driver of bit k has 2^(k-4) copies above bit 4, so the largest bit (about 1 pF) settles in well under 1 ns.

The fine range below mid-code, scaled to 1.6 GHz, is 3.5 % at typical and slow and 3.2 % at fast. The fast corner sets the unit size, because its large swing takes the units out of inversion near each peak. The step near mid-code is 112 kHz at typical.

## Results

All figures come from benches/dco_tuning.sp and benches/dco_startup.sp on the schematic, run by `signoff sim` at each corner. The testbenches hold the coil model, the CML-to-CMOS buffer as the tank load (its clk_out into the PHY clock-tree load, 80 fF on clk_int), a 100 uA bias current with a 1 Mohm source resistance, and code bits from sky130_fd_sc_hd__buf_2 cells. Frequencies are averaged over 30 cycles after 5 cycles of settling. An earlier run with two AC-coupled sky130_fd_sc_hd__inv_4 as the load gave the same frequencies within 0.01 %.

| Figure | Typical | Slow (1.71 V, 125 C, passives high) | Fast (1.89 V, -40 C, passives low) | Run |
|---|---|---|---|---|
| coarse 0, fine 0 | 1.4055 GHz | 1.3192 GHz | 1.4780 GHz | schematic, dco_tuning |
| coarse 0, fine 512 | 1.4485 GHz | 1.3539 GHz | 1.5252 GHz | schematic, dco_tuning |
| coarse 0, fine 1023 | 1.4955 GHz | 1.3915 GHz | 1.5755 GHz | schematic, dco_tuning |
| coarse 32, fine 0 | 1.5283 GHz | 1.4505 GHz | 1.5967 GHz | schematic, dco_tuning |
| coarse 32, fine 512 | 1.5831 GHz | 1.4962 GHz | 1.6531 GHz | schematic, dco_tuning |
| coarse 32, fine 1023 | 1.6431 GHz | 1.5464 GHz | 1.7129 GHz | schematic, dco_tuning |
| coarse 63, fine 0 | 1.6840 GHz | 1.6143 GHz | 1.7470 GHz | schematic, dco_tuning |
| coarse 63, fine 512 | 1.7543 GHz | 1.6763 GHz | 1.8146 GHz | schematic, dco_tuning |
| coarse 63, fine 1023 | 1.8307 GHz | 1.7459 GHz | 1.8859 GHz | schematic, dco_tuning |
| 1.56 to 1.64 GHz covered, fine at mid | yes | yes | yes | schematic, dco_tuning |
| fine step, codes 448 to 576 at coarse 32 | 112 kHz | 94 kHz | 113 kHz | schematic, dco_tuning |
| coarse step, codes 31 to 33 at fine 512 | 4.88 MHz | 5.17 MHz | 4.55 MHz | schematic, dco_tuning |
| coarse step 31 to 32 | 5.01 MHz | 5.35 MHz | 4.59 MHz | schematic, dco_tuning |
| differential swing, coarse 32 fine 512 | 1.94 V pp | 1.04 V pp | 2.86 V pp | schematic, dco_tuning |
| ct voltage | 0.572 V | 0.684 V | 0.616 V | schematic, dco_tuning |
| tank_p DC, peak and trough | 0.569, 1.041, 0.069 V | 0.679, 0.929, 0.399 V | 0.614, 1.443, -0.021 V | schematic, dco_tuning |
| supply current, reference included | 3.25 mA | 3.22 mA | 3.24 mA | schematic, dco_tuning |
| supply power | 5.85 mW | 5.51 mW | 6.13 mW | schematic, dco_tuning |
| start-up to 90 % of the final swing | 192 ns | 213 ns | 189 ns | schematic, dco_startup |
| final differential swing after start-up | 1.93 V pp | 1.03 V pp | 2.78 V pp | schematic, dco_startup |

At the fast corner the tuning testbench reads a 3 % larger swing than the 500 ns start-up run, because the amplitude is still settling from the initial condition during its window. The frequency moves by less than 0.02 % over that time. The start-up figures at the slow and fast corners come from the same deck through `signoff sim` with a scratch configuration holding the same corners.

The start-up bench ramps the supply in 100 ns and then the bias current from 100 to 200 ns, with the band-search start code (coarse 32, fine 512). Time is counted from the start of the supply ramp, so the tank reaches 90 % of its final swing at 192 ns, before the bias current completes its ramp at 200 ns.

## Preload for the closed loop

At typical, 1.6000 GHz with the fine code nearest mid-range is coarse 35, fine 533 (coarse 36 needs fine 490). The values below come from 60-cycle runs of the tuning testbench at that code and 10 codes either side (schematic, tt).

| Quantity | Value |
|---|---|
| coarse, fine | 35, 533 |
| frequency | 1.6000 GHz |
| fine gain there, codes 523 to 543 | 115 kHz/LSB |
| ct | 0.572 V |
| tank_p and tank_n DC | 0.569 V |
| tank_p and tank_n peak, trough | 1.049 V, 0.064 V |
| differential swing | 1.97 V pp |
| coil current peak | 22.8 mA |
| ibias | 0.645 V |
| coarse unit sides, open and closed | 1.791 V, -0.006 V |
| buffer input gates after the coupling MIMs (xbuffer gp, gn) | 0.834 V |
| bank switch and gate lines | at the rails, set by the code |

For a quick start, set `.ic v(tank_p)=0.62 v(tank_n)=0.52 v(ct)=0.57` (and ibias 0.645 V). The 0.1 V differential puts about 25 mA through the coil in the initial operating point, close to the steady peak, so the tank starts near full amplitude and settles within five cycles. A larger differential .ic overloads the coil (see the failure note on the tank initial condition).

## Caveats

- An open coarse switch sees its sides at vdd plus about 90 % of the single-ended swing while its gate is at 0 V. That is about 2.2 V gate to drain at typical and 2.5 V at the fast corner, above the 1.8 V rating of the thin oxide. This needs a reliability review, or a lower bias for open sides.
- At the fast corner the tank trough reaches -0.02 V, so the pair and fine-bank junctions just begin to conduct.
- The top of the band at the fast corner with the fine code at its end is 1.886 GHz, which the divider and prescaler must reach.
- Not run yet: the mismatch run of the banks, the extracted layout, the crossed corners (slow and cold, fast and hot at low supply, passives against transistors), and the noise and impulse sensitivity runs for the model.
