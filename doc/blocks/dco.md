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

Each coarse unit is two 34 fF MIMs (4 x 4 µm) in series with a 5/0.15 µm NMOS switch at the virtual ground between them. Bit k is one instance of the unit with m = 2^k. The first inverter of a bit drives the switch gates, and a second inverter, the side driver, drives both sides of every unit of the bit through 300 kΩ res_xhigh_po resistors.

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
| tt, 125 °C | 1.832 | coarse switch and its gate driver | 21, 1023 | 0.89 to 1.81 | schematic, dco_stress |
| ss, -40 °C | 1.729 | coarse switch and its gate driver | 21, 1023 | 0.64 to 1.41 | schematic, dco_stress |
| ss, 125 °C | 1.723 | bank drivers | 63, 1023 | 0.30 to 1.13 | schematic, dco_stress |
| ff, -40 °C | 1.924 | bank drivers | 63, 1023 | 2.02 to 2.70 | schematic, dco_stress |
| ff, 125 °C | 1.929 | coarse switch and its gate driver | 0, 1023 | 1.75 to 2.56 | schematic, dco_stress |

The tt and ff runs and the ss run at -40 °C were made before the bank divider moved from res_xhigh_po to res_high_po. That change moves no DC level at those corners (the operating-point table below is after it), and it mended a false operating point at ss and 125 °C, where the run above is after the change. The fast corner keeps only 20 to 30 mV of margin. It is set by the switch gate lines and the bank drivers, whose nodes sit at a rail and carry a little of the tank's ripple past it. Before the bank references, open switches saw 2.2 V at typical and 2.59 V at the fast corner and -40 °C.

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

The DCO stays within its 6 mW budget at every corner but the fast corner at 125 °C, where the bias block gives 162 µA and the DCO draws 7.3 mW (it drew 9.9 mW with the ratio of 31).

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

benches/dco_bands.sp runs every coarse code at fine 0, 512 and 1023, then the fine code every 32 codes at the coarse code nearest 1.6 GHz with fine 512, each as a 6 ns run from the kick timed over cycles 2 to 7. It prints every frequency as `f_c<coarse>_<fine>` for the loop model, and the figures below. The overlap is f(c, 1023) less f(c + 1, 0), smallest over the pairs that reach into 1.56 to 1.64 GHz.

| Figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, -40 °C) |
|---|---|---|---|
| lowest, coarse 0 fine 0 | 1.3987 GHz | 1.3175 GHz | 1.4806 GHz |
| highest, coarse 63 fine 1023 | 1.8277 GHz | 1.7352 GHz | 1.8990 GHz |
| smallest overlap | 101.2 MHz | 6.4 MHz (96.6 MHz without the faulty run at coarse 47) | 104.6 MHz |
| coarse code nearest 1.6 GHz at fine 512 | 37 | 53 | 18 |
| coarse step there | 4.92 MHz | 5.63 MHz | 3.99 MHz |
| fine step, codes 384 to 640 | 122.9 kHz | 117.3 kHz | 116.8 kHz |
| fine range above and below fine 512 | +4.14, -3.63 % | +3.99, -3.54 % | +3.91, -3.57 % |
| wall time on a loaded 8-core machine | 14 min (hand run) | 17.9 min | 18.0 min |
| run | schematic, hand run of the same deck | schematic, dco_bands | schematic, dco_bands |

1.56 to 1.64 GHz is covered at every corner with room at both ends. The tt run was a hand run with the kit's continuous models before the bank divider moved to res_high_po (which moves no frequency) and before the fine step was taken over codes 384 to 640; its fine step above is recomputed that way from its raw figures. The slow corner's smallest overlap comes from one faulty run (see the failure note on the band bench). The runs take 225 transients of 6 ns, about 6 s each on this machine when loaded, so the bench does not meet its target of 5 CPU-minutes a corner, and it was not run at the two temperature ends.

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


## Caveats

- At the slow corner and 125 °C the swing at the low coarse codes is only 0.30 V peak to peak differential (see the failure note on the slow-hot swing). A fixed mirror ratio cannot serve both that corner and the device limit at the cold fast corner, so an amplitude loop or a bias that tracks the coil's loss is still needed.
- The fast corner at 125 °C draws 7.3 mW against the DCO's 6 mW budget.
- The start-up bench (benches/dco_startup.sp) now starts the bias block with the supply and runs for 2 µs, because the tail filter's time constant is 0.36 µs. It has not been run on this version, so no start-up time is given.
- The band bench runs at the three sign-off corners only, not at the temperature ends, and takes about 18 minutes a corner on a loaded machine, over its 5-minute target.
- The fine-step bench resolves about 0.15 LSB (see its table).
- Not run yet: the mismatch run of the banks, the extracted layout, the crossings of the specification's ranges beyond the two temperature ends, and the noise and impulse sensitivity runs for the model.
