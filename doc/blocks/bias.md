# Bias

The bias block is a beta multiplier on a res_high_po resistor. Two NMOS branches run at equal current, set by the PMOS mirror above them. xn2 is four copies of the unit xn1 and carries the 4.4 kΩ resistor in its source, so the loop settles where the resistor drop makes up the difference in gate drive. The PMOS diode sits on the resistor side, which keeps the loop gain below one at the operating point. The unit current is 20 µA, and every NMOS in the core and the outputs is the same 4/1 device, so the outputs are whole multiples of the unit. Lengths are 1 µm throughout the current sources to keep flicker noise down.

Both outputs are NMOS sink drains. ibias_dco sinks 100 µA out of the DCO's tail diode, and ibias_buf sinks 40 µA out of the reference diode inside cml2cmos, so the diode of each mirror lives in the block that uses it.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| en | in | high runs the block, low turns every current off |
| ibias_dco | out | 100 µA sink, pin near vdd - 0.8 V |
| ibias_buf | out | 40 µA sink, pin near 0.55 V |

## Start-up and power-down

A weak long PMOS pulls node kick high whenever en is high. kick turns on xsinj, which pulls pgate down until the mirror conducts and ngate rises. xsdn then pulls kick back to vss and the start-up device stays off. The injector goes to vss rather than into ngate, because at slow transistors and -40 °C a gate-to-gate injector clamped the core at 0.3 µA (see the note on the start-up clamp).

With en low, pgate is parked at vdd, ngate and kick at vss, and no path is left from vdd to vss. The output pins float up to the diodes of their loads.

## Results

Testbench: supply ramped from 0 to vdd in 200 ns with en already high, en low at 2 µs and high again at 3.5 µs. en comes from a kit buf_2, ibias_dco drives a pfet_01v8_lvt diode (12/0.5) standing in for the DCO tail, and ibias_buf drives the real cml2cmos. Start-up is counted to 95 % of the final current, from the supply's 10 % point (so it includes most of the ramp) or from the en edge.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ibias_dco (µA) | 102.4 | 102.2 | 106.0 | schematic |
| ibias_buf (µA) | 39.6 | 39.9 | 40.7 | schematic |
| ibias_dco with en low (nA) | 0.32 | 0.43 | 0.25 | schematic |
| ibias_buf with en low (nA) | 0.19 | 0.37 | 0.17 | schematic |
| bias supply with en low (nA) | 0.14 | 0.47 | 0.03 | schematic |
| power of the bias supply (µW) | 75 | 71 | 82 | schematic |
| start-up from the supply ramp (ns) | 157 | 160 | 139 | schematic |
| start-up from en (ns) | 10.5 | 16.1 | 6.9 | schematic |
| vdd less the ibias_dco pin (V) | 0.79 | 0.77 | 0.79 | schematic |

The sink currents themselves are drawn from the loads' supplies, so the whole cost of the bias is 75 µW plus 140 µA from vdd through the loads, 0.33 mW at the typical corner.

The currents hardly move across the three corners because the slow corner is hot with high resistance and the fast corner is cold with low resistance, and those effects cancel. The current of a beta multiplier goes as 1/(µCox R²), so it is closer to PTAT when process and resistor do not move together. Hand runs of the same testbench at the crossings show the spread that the DCO must live with:

| Crossing | ibias_dco (µA) | Start-up from en (ns) | Run |
|---|---|---|---|
| tt, 1.8 V, -40 °C | 82.8 | 9.3 | schematic |
| tt, 1.8 V, 125 °C | 125.5 | 12.1 | schematic |
| ss, 1.71 V, -40 °C, low res/cap | 103.2 | 13.5 | schematic |
| ss, 1.71 V, -40 °C, high res/cap | 67.6 | 13.1 | schematic |
| ff, 1.71 V, 125 °C, high res/cap | 98.9 | 11.3 | schematic |
| ff, 1.89 V, 125 °C, low res/cap | 162.7 | 9.5 | schematic |

The worst crossing gives 0.66 to 1.59 times the typical current. A reference with less temperature drift would need a second resistor type or a bandgap, and neither has been tried.

## Into the DCO

The DCO mirrors ibias_dco by 22 into its tail, behind a 440 kHz RC filter on the tail gate (see the DCO's design notes). Every DCO and buffer testbench now runs this block, never an ideal current, so the DCO figures carry its spread. The block itself is unchanged. Its drift partly helps the oscillator: the current rises with temperature as the coil's Q falls, so the tank swing moves less than the current. The process corners work the other way, because low resistance raises the bias current and the coil's Q together, and that is why the fast corner sets the mirror ratio.
