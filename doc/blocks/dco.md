# LC DCO

The oscillator is an NMOS cross-coupled pair on a centre-tapped coil, fed at the centre tap by a PMOS mirror tail. The tank capacitance is a fixed MIM across the tank, a 6-bit binary coarse bank of switched MIM units and a 10-bit binary fine bank of nfet_01v8 MOS capacitors. Every bank bit arrives from a sky130_fd_sc_hd__buf_2 in the logic, and a higher code always gives a higher frequency. The coil is a pi model kept outside the cell (cells/coil.spice), and the analog top connects its p, n and ct to tank_p, tank_n and ct.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| tank_p, tank_n | inout | tank nodes, to the coil ends and the CML-to-CMOS buffer input |
| ct | output | tail drain, to the coil centre tap |
| ibias | input | 100 µA reference, sunk by the bias block's NMOS drain |
| coarse0 to coarse5 | input | coarse code, LSB first, CMOS levels |
| fine0 to fine9 | input | fine code, LSB first, CMOS levels |

## Coil

Two 1.25 nH halves with a coupling of 0.6 give 4.0 nH differential. The series resistance, 1.985 Ω a half at 27 °C, sets Q = 10 at 1.6 GHz at the differential port. It follows the PDK's met5 model (sky130_fd_pr__res_generic_m5): tc1 = 3.5e-3/K and tc2 = -7.5e-7/K² about 30 °C, scaled by the corner's met5 sheet resistance. The coil Q is therefore about 7.5 at 125 °C, 6.4 at the slow corner with high resistance, and about 16 at the fast corner. The spiral's capacitance to substrate (about 250 fF) is split as a pi, 62 fF at each end and 125 fF at the centre tap.

## Core and tail

The reference PMOS is diode-connected on ibias (four 5/0.35 µm fingers, L 2.3 times minimum against flicker noise) and the tail holds 88 of the same fingers, a ratio of 22. The pair is 32 fingers of 4/0.15 µm a side.

The tail gate does not sit on the reference diode directly. It is fed through 200 kΩ of res_high_po and decoupled to vdd by a 1.8 pF MIM, a pole at about 440 kHz, so bias noise across the loop's 1 to 100 MHz jitter band is filtered by 7 to 47 dB before it reaches the tail. The resistor is high_po on purpose: the tail gate has no other DC path, and the xhigh_po model's behavioural body vanishes during ngspice's source stepping (see the failure note on the buffer inputs).

The ratio of 22 comes from the real bias block. Its current runs from about 68 µA (slow, -40 °C) to 162 µA (fast, 125 °C), and the coil's Q runs the other way with temperature, so the tank amplitude varies less than the current. At the cold fast corner the coil Q is 16, and with the old ratio of 31 the tank swung 2.9 V peak to peak differential with the pair in triode. At 22 the stress rows below hold at every corner. The fast corner at 125 °C still draws the most current.

## Coarse bank

Each coarse unit is two 34 fF MIMs (4 x 4 µm) in series with a 5/0.15 µm NMOS switch at the virtual ground between them. Bit k is one instance of the unit with m = 2^k. The first inverter of a bit drives the switch gates, and a second inverter, the side driver, drives both sides of every unit of the bit through 300 kΩ res_high_po resistors (0.35 x 300 µm). These were res_xhigh_po at first, whose model let the operating point put the sides near 1e8 V at some codes (see the failure note on the coarse side resistors).

The side driver takes its levels from two bank references made inside the DCO by a res_high_po divider across the supply (3.3 µA), each decoupled by a 0.8 pF MIM:

| Unit state | Switch gate | Sides held at | Why |
|---|---|---|---|
| closed (bit low) | vdd | bank_low, 0.12 vdd (0.22 V) | the sides follow the tank's common-mode ripple through the MIMs and dip about 0.17 V below their DC level, so at vss the switch saw vdd plus that dip |
| open (bit high) | vss | bank_reference, 0.55 vdd (1.0 V) | the sides swing about 0.65 V around this level at the cold fast corner, so the switch junctions stay reverse biased and gate to side stays near 1.7 V |

Before this, open sides were held at vdd, and the switch saw 2.2 V (typical) to 2.59 V (fast, -40 °C) gate to drain.

The span is set by the kit's MIM corners. A 1.23 pF fixed MIM sets the top of the band, and the typical band is about 1.40 to 1.83 GHz with the fine code at its ends, which keeps margin at both the slow top and the fast bottom.

## Fine bank

A fine unit is one nfet_01v8 of 0.42/0.22 µm a side with source and drain on the tank and the gate on the unit's own minimum inverter. A gate at vdd inverts the channel. The inverter pulls the gate low for a high bit, so a higher code gives a higher frequency. Bits 0 to 3 drive their unit inverters from the pin, and bits 4 to 9 through a two-inverter predriver sized for the bit's load.

Every unit having its own inverter and its own gate line matters because each gate line carries the tank's common-mode ripple through the unit's gate capacitance. When bits 4 to 9 shared one inverter per 16 units, their units saw a weaker driver than those of bits 0 to 3, and the step at each 16-code rollover came out 0.33 LSB short.

## Results

The benches all run the DCO with the real bias block (enabled through a kit buffer), the coil, the CML-to-CMOS buffer as the tank load with its clk_int and PHY loads, and code bits from sky130_fd_sc_hd__buf_2 cells. The tank is started by a 2.5 pC current kick. Every figure below is from the schematic, run by `signoff sim` at the corner named, each corner at both temperature ends.

### Device stress

benches/dco_stress.sp takes, for every device of the DCO (coarse switches, their gate and side drivers, fine MOS capacitors, their unit inverters and predrivers, pair, tail and reference diode), the largest voltage across any two of its four terminals over 10 ns of settled oscillation. It runs coarse 0 and 63 with fine 0 and 1023, and coarse 21 with fine 1023 and 42 with fine 0, and keeps the worst. The limit is the 1.95 V to which the kit models its 1.8 V devices, held as a row of the project's own at every corner and both temperature ends.

| Corner | Largest device voltage (V) | Where | Code | Swing, smallest to largest (V pp differential) | Run |
|---|---|---|---|---|---|
| tt, -40 °C | 1.831 | coarse switch and its gate driver | 21, 1023 | 1.17 to 2.06 | schematic, dco_stress |
| tt, 125 °C | 1.831 | coarse switch and its gate driver | 21, 1023 | 0.89 to 1.80 | schematic, dco_stress |
| ss, -40 °C | 1.729 | coarse switch and its gate driver | 21, 1023 | 0.64 to 1.40 | schematic, dco_stress |
| ss, 125 °C | 1.723 | bank drivers | 63, 1023 | 0.30 to 1.12 | schematic, dco_stress |
| ff, -40 °C | 1.923 | bank drivers | 63, 1023 | 2.02 to 2.69 | schematic, dco_stress |
| ff, 125 °C | 1.929 | coarse switch and its gate driver | 0, 1023 | 1.75 to 2.55 | schematic, dco_stress |

All six runs are with the coarse sides on res_high_po. With res_xhigh_po the run at tt and 125 °C started coarse 42 from a false operating point and printed 7.8e7 V, while the other five read within 2 mV of the figures above. The fast corner keeps only 20 to 30 mV of margin. It is set by the switch gate lines and the bank drivers, whose nodes sit at a rail and carry a little of the tank's ripple past it. Before the bank references, open switches saw 2.2 V at typical and 2.59 V at the fast corner and -40 °C.

### Operating point and supply

benches/dco_op.sp solves the operating point of the DCO, the bias block and the buffer with their loads (codes at coarse 19 and fine 540) and prints the levels below. The DCO's supply current is the tail and its reference, so it stands for the oscillating current too.

| Corner | Converges | DCO current (mA) | DCO power (mW) | Tail gate (V) | Open and closed side levels (V) | Run |
|---|---|---|---|---|---|---|
| tt, -40 °C | yes | 1.82 | 3.28 | 0.568 | 0.992, 0.217 | schematic, dco_op |
| tt, 125 °C | yes | 2.92 | 5.25 | 0.769 | 0.991, 0.216 | schematic, dco_op |
| ss, -40 °C | yes | 1.46 | 2.50 | 0.475 | 0.942, 0.206 | schematic, dco_op |
| ss, 125 °C | yes | 2.34 | 4.00 | 0.684 | 0.942, 0.205 | schematic, dco_op |
| ff, -40 °C | yes | 2.38 | 4.49 | 0.655 | 1.046, 0.229 | schematic, dco_op |
| ff, 125 °C | yes | 3.88 | 7.33 | 0.843 | 1.046, 0.229 | schematic, dco_op |

The run with the coarse sides on res_high_po reads the same to the last digit shown, because the side resistors carry no DC current. The DCO stays within its 6 mW budget at every corner but the fast corner at 125 °C, where the bias block gives 162 µA and the DCO draws 7.3 mW (it drew 9.9 mW with the ratio of 31).

### Mid-code

benches/dco_tuning.sp runs coarse 32 and fine 512 for 30 ns and averages over cycles 12 to 42.

| Figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C, passives high) | ff (1.89 V, -40 °C, passives low) | Run |
|---|---|---|---|---|
| frequency | 1.5783 GHz | 1.4865 GHz | 1.6597 GHz | schematic, dco_tuning |
| differential swing | 1.46 V pp | 0.65 V pp | 2.30 V pp | schematic, dco_tuning |
| ct | 0.575 V | 0.703 V | 0.550 V | schematic, dco_tuning |
| tank peak and trough | 0.931, 0.191 V | 0.859, 0.530 V | 1.157, -0.005 V | schematic, dco_tuning |
| DCO current and power | 2.35 mA, 4.23 mW | 2.32 mA, 3.96 mW | 2.44 mA, 4.61 mW | schematic, dco_tuning |
| bias block power | 75 µW | 71 µW | 82 µW | schematic, dco_tuning |

### Bands

benches/dco_bands.sp runs every coarse code at fine 0, 512 and 1023, then the fine code every 32 codes at the coarse code nearest 1.6 GHz with fine 512, each as a 6 ns run from the kick timed over cycles 2 to 7. The three codes that the fine curve shares with the first pass are not run again, so a corner takes 222 runs. The bench prints every frequency as `f_c<coarse>_<fine>` for the loop model, and the figures below. The overlap is f(c, 1023) less f(c + 1, 0), smallest over the pairs that reach into 1.56 to 1.64 GHz.

The bench checks itself before it prints a range figure. The period measure times 1.6 and 1.25 GHz sines on the first run's own time points and must read both within 0.1 MHz (it reads them within 3 kHz). After the sweep it counts adjacent coarse codes at one fine code whose frequency does not rise (band_reversals), and the same count must find exactly the one reversal planted in a made-up band.

| Corner | Lowest, coarse 0 fine 0 (GHz) | Highest, coarse 63 fine 1023 (GHz) | Smallest overlap (MHz) | Nearest 1.6 GHz at fine 512 | Coarse step there (MHz) | Fine step, codes 384 to 640 (kHz) | Fine range above and below fine 512 (%) | CPU time (min) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 °C | 1.3993 | 1.8242 | 101.3 | 37 | 4.63 | 119.4 | +4.12, -3.67 | 12.3 |
| tt, -40 °C | 1.4016 | 1.8228 | 100.9 | 37 | 4.67 | 121.8 | +4.05, -3.65 | 13.3 |
| tt, 125 °C | 1.3936 | 1.8173 | 102.3 | 38 | 4.65 | 122.2 | +4.13, -3.66 | 11.2 |
| ss, -40 °C | 1.3324 | 1.7396 | 92.7 | 51 | 5.49 | 113.4 | +3.79, -3.48 | 9.9 |
| ss, 125 °C | 1.3175 | 1.7295 | 97.3 | 53 | 5.52 | 116.6 | +3.97, -3.56 | 11.4 |
| ff, -40 °C | 1.4807 | 1.8946 | 104.9 | 18 | 3.77 | 116.6 | +3.90, -3.56 | 14.4 |
| ff, 125 °C | 1.4774 | 1.8961 | 105.9 | 19 | 4.08 | 119.0 | +3.97, -3.65 | 10.8 |

Every run is schematic, dco_bands, with the coarse sides on res_high_po, by `signoff sim` at the corner and temperature named, and at tt and 27 °C by scripts/run-deck as the model bench runs it. The CPU time is ngspice's user time on a loaded 8-core machine. 1.56 to 1.64 GHz is covered everywhere with more than 4 % of room at both ends, and no band is out of order at any corner (band_reversals = 0).

The figures are timed while the swing is still settling from the kick, so each one sits 0.2 to 6.7 MHz from the frequency of the settled oscillator (see the failure note on the band bench's unsettled tank). The range and overlap keep ample margin over that, but the band values that the loop model takes carry the offset.

At the slow corner and 125 °C the bench before and after the move of the coarse sides to res_high_po reads as below. Both were run by `signoff sim` in the same session on the same loaded machine, and the run with res_xhigh_po repeats the figures of the first sign-off run of this round exactly (schematic, dco_bands).

| Figure | res_xhigh_po sides, 225 runs | res_high_po sides, 222 runs |
|---|---|---|
| lowest, coarse 0 fine 0 | 1.3175 GHz | 1.3175 GHz |
| highest, coarse 63 fine 1023 | 1.7352 GHz | 1.7295 GHz |
| coarse 47 at fine 0, 512 and 1023 | 1.6137, 1.5737, 1.6346 GHz | 1.5096, 1.5629, 1.6222 GHz |
| coarse 51 at fine 1023 | 1.6947 GHz | 1.6485 GHz |
| smallest overlap | 6.4 MHz | 97.3 MHz |
| coarse code nearest 1.6 GHz at fine 512 | 53 | 53 |
| coarse step there | 5.63 MHz | 5.52 MHz |
| fine step, codes 384 to 640 | 117.3 kHz | 116.6 kHz |
| operating points that needed gmin stepping | 106 | 0 |
| CPU time for the corner | 13.5 min | 11.4 min |

Coarse 47 and coarse 51 at fine 1023 were runs from false operating points (see the failure note on the coarse side resistors). Apart from them the move to res_high_po shifted the bands by -5.7 to +0.4 MHz at ss and by -4.4 to -0.1 MHz at ff (ff, -40 °C, against the same sign-off run), most at the top, where every unit is open and carries the longer resistor's poly capacitance. The coarse step near 1.6 GHz is 2 to 6 % smaller, and the fine step moved by less than 1 % at ss and ff.

### Fine steps at the rollovers

benches/dco_fine_steps.sp runs coarse 37 at both sides of the rollovers of bits 4, 5, 8 and 9 and at both ends of the fine code, each for 60 ns, timed over cycles 40 to 90. Steps are given in units of the mean step over the whole bank.

| Figure | tt | Run |
|---|---|---|
| mean step | 122.3 kHz | schematic, dco_fine_steps |
| step 15 to 16 | 0.90 LSB | schematic, dco_fine_steps |
| step 31 to 32 | 0.90 LSB | schematic, dco_fine_steps |
| step 255 to 256 | 0.90 LSB | schematic, dco_fine_steps |
| step 511 to 512 | 1.06 LSB | schematic, dco_fine_steps |
| step 767 to 768 | 1.06 LSB | schematic, dco_fine_steps |

Note that three different rollovers read exactly the same step, and the other two share another value. The measure resolves about 2 ps over its 50 cycles, which is 0.15 LSB, so these figures show that no rollover is short by the 0.33 LSB of the shared-driver bank, but not how even the steps are below that resolution. A finer check needs longer windows or the mismatch bench's method.


### Start-up

benches/dco_startup.sp ramps every supply from 0 in 100 ns with the real bias block enabled, at coarse 32 and fine 512 and with the buffer and its PHY load, and times the differential swing to 90 % of its final value from the start of the ramp. The tank's own thermal noise is injected as seeded gaussian kicks with the power of 4kT/Rp of the coil's loss, so the swing grows from the noise floor (about 40 µV rms) as it would on silicon. The run goes on until the swing has settled, and prints no start-up time when the tank has not started or has not settled by 8 µs.

| Corner | Temperature | Start-up (µs) | Under critical (µs) | Tail at critical (mA) | Final tail (mA) | Final swing (V pp) | CPU (s) | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 27 °C | 2.40 | 1.19 | 0.65 | 2.20 | 1.400 | 284 | schematic, dco_startup |
| tt | -40 °C | 2.49 | 1.21 | 0.38 | 1.75 | 1.516 | 363 | schematic, dco_startup |
| tt | 125 °C | 2.43 | 1.24 | 1.16 | 2.75 | 1.242 | 305 | schematic, dco_startup |
| ss | -40 °C | 3.05 | 1.70 | 0.51 | 1.37 | 0.872 | 411 | schematic, dco_startup |
| ss | 125 °C | 3.18 | 1.99 | 1.49 | 2.18 | 0.619 | 343 | schematic, dco_startup |
| ff | -40 °C | 1.72 | 0.84 | 0.25 | 2.27 | 2.230 | 987 | schematic, dco_startup |
| ff | 125 °C | 1.70 | 0.79 | 0.86 | 3.60 | 2.065 | 341 | schematic, dco_startup |

Most of the start-up is the tail filter. The MIM from the tail gate to vdd carries the gate up with the supply, so the tail is off at the end of the ramp, and the 200 kΩ then pulls the gate down towards the mirror's level with the filter's time constant. Until the tail current reaches the critical value the tank loses energy and the swing stays at the noise floor. The deck finds that moment from the kicks: between two kicks the tank rings freely, so the swing late in the interval against early in it says whether the tank loses or gains. The tank crosses critical 0.79 to 1.99 µs after the ramp starts, which is 46 to 63 % of the start-up (about half at tt and ff, 56 and 63 % at ss). The worst case, 3.18 µs at ss and 125 °C, is within the 4 µs start-up budget of the cold-lock row.

The rest is not mostly exponential growth. In a hand run of the same deck at tt (40 ps step, 6 µs record) the swing went from 0.7 mV at 1.0 µs to 0.6 V at 1.43 µs, so it grows from the noise floor to limiting within about 0.25 µs of crossing critical. After that the swing follows the tail current, which still rises with the same time constant from about 1 mA to its final 2.2 mA, and reaching 90 % of the final swing takes another microsecond. The filter therefore sets both parts, and the start-up follows its time constant rather than the noise floor. The pole sits below 1 MHz to keep the bias noise from 1 to 100 MHz off the tail (see the failure note on the tail bias noise), so a shorter start-up through a faster filter would cost that filtering. In hand runs of the deck with the cell changed (schematic, not kept), a 50 kΩ resistor started the tank in 0.94 µs at ss and 125 °C but raises the pole to about 1.4 MHz, and the MIM's plate on vss started it during the ramp but puts supply ripple straight onto the tail's gate. The filter is therefore kept, and the logic's acquisition makes room for the start-up in the cold-lock budget (Loop logic, Cold lock).


## Caveats

- At the slow corner and 125 °C the swing at the low coarse codes is only 0.30 V peak to peak differential (see the failure note on the slow-hot swing). A fixed mirror ratio cannot serve both that corner and the device limit at the cold fast corner, so an amplitude loop or a bias that tracks the coil's loss is still needed.
- The fast corner at 125 °C draws 7.3 mW against the DCO's 6 mW budget.
- The start-up bench stops at the first 0.5 µs mark where the swing has moved by less than 2 % over the last 0.5 µs, while the swing still creeps up with the tail current. At tt it read 2.40 µs and 1.400 V against 2.44 µs and 1.414 V from the hand run above, so its start-up times are about 2 % early, and more where the swing creeps faster (ss, 125 °C).
- The start-up bench takes 4.7 to 6.9 CPU-minutes at tt and ss, but 16.5 at ff and -40 °C, the model bench's fast corner, where the 2.2 V swing takes about three times the Newton iterations a step.
- The band bench's figures are timed before the swing has settled and sit up to 6.7 MHz from the settled frequency (see the failure note on the band bench's unsettled tank).
- The band bench takes 10 to 14 CPU-minutes a corner on a loaded machine, over its target of about 6. Each of its 222 runs costs about 0.7 s to rebuild the circuit and about 2.9 s for the 6 ns transient at 50 steps a cycle, and neither the rebuild (a transient that follows another starts from the wrong state) nor the run length (the window ends at cycle 7) can go without changing what the bench measures.
- The coarse side resistors are 300 µm of high_po each, about 38 mm of poly for the 126 of them, against 5 mm of xhigh_po before. The kit's model puts the poly's capacitance at the two ends, but on silicon it is spread along a line whose RC product is about 3 ns. By our estimate an open side then sees about 75 kΩ at 1.6 GHz instead of 300 kΩ, which would take about 12 % of the coil's loss with every unit open rather than 3 %. The layout should keep the poly near the switch short (for example a short first section), and the extracted run should split each resistor into sections.
- The fine-step bench resolves about 0.15 LSB (see its table).
- Not run yet: the mismatch run of the banks, the extracted layout, the crossings of the specification's ranges beyond the two temperature ends, and the noise and impulse sensitivity runs for the model.
