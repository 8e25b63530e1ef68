# CML-to-CMOS buffer

The buffer turns the tank's differential sine into two CMOS clocks. Each tank node is coupled through a 102 fF MIM capacitor into an inverter, and a 100 kΩ res_high_po resistor (0.35 x 100 µm) from that inverter's output back to its input biases the input at its own trip point. The tank swing then crosses that trip point at the sine's zero, whatever the tank's common mode is. The first stage already limits to nearly full swing. A second stage, an exact copy of the first, follows, so its trip point matches the level that the first stage's output is biased at. The PMOS sources of both stages hang from tails mirrored six times from the 40 µA that the bias block sinks from xpref. At the typical corner the tails sit in triode, and they cap the crowbar current at the fast corner.

A third stage with weak cross-coupled keepers holds the two sides in antiphase. The p side then drives clk_int through two inverters, and the n side drives clk_out through three, so the PHY load never sits on the loop clock. Both outputs are in phase with tank_n. Every stage uses a 3:1 PMOS to NMOS ratio (2.7:1 in the PHY driver), which sets the trip points near mid-supply and balances rise and fall, and that is what holds the duty cycle near 50 %.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| tank_p, tank_n | in | LC tank, AC-coupled |
| ibias | in | 40 µA sunk by the bias block from the diode xpref |
| clk_int | out | loop clock to the four dividers and the prescaler |
| clk_out | out | PHY clock-tree clock |

## Operating point

The input gates have no DC path but their feedback resistors, so the resistor model matters to the simulator. The first cut used res_xhigh_po, whose body is a voltage-dependent behavioural resistor. ngspice scales behavioural elements together with the sources during source stepping, so at the start of the ramp each gate floated with its resistor, and the loop deck's operating point at the fast corner (1.89 V, -40 °C) stopped with a singular matrix at ap. The resistors are now res_high_po, a plain resistor model that keeps its conductance at any step. The operating point of the oscillator, bias and buffer with their loads converges at every corner and both temperature ends (benches/dco_op.sp, see the DCO's results), and the analog top's operating point at the fast corner now converges by gmin stepping (schematic, hand run).


## Loads

The block testbench loads clk_int with five TSPC-like clock inputs (nfet 1 µm and pfet 1.2 µm, about 4 fF each) and 40 fF of wire. In the analog top clk_int carries two dividers with 12.4 µm of clock gate each (about 18 fF, since the dividers got their release synchroniser), the monitor prescaler and 27 fF of route, and clk_stagger the other two dividers. The divider testbench drives four dividers, the prescaler and 40 fF from this buffer, so the heavier load is covered there. clk_out drives 1 mm of met4 as three pi sections, ending in eight sky130_fd_sc_hd__clkbuf_16 inputs. The met4 figures come from the PDK's Magic technology file, extraction style ngspice, typical section: 47 mΩ/sq, 8.42 aF/µm² to substrate, 36.68 aF/µm of fringe on each edge, and a sidewall term of 94 aF/µm over (spacing + 0.57 µm) to each neighbour. The PDK's typical rescap parameters give the same 0.047 Ω/sq for met4. For a route 0.6 µm wide at 0.6 µm from grounded neighbours on both sides that is 78 Ω and 239 fF, so clk_out sees about 300 fF with the clock buffers.

## Results

Testbench: antiphase 0.5 V peak sines around 0.9 V at 1.6 GHz, each through 175 Ω (about the tank's own impedance) with 50 fF of tank wiring, the real bias block on its own supply, and the clock buffers on a third supply, so the power below is the buffer's own, with the PHY wire and the clock buffer inputs. Figures are averaged from 12 to 24 ns. Delays run from the crossing of tank_n over tank_p to the rising output edge at half supply. Rise and fall are 10 to 90 %.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| duty cycle at clk_out (%) | 50.7 | 51.5 | 49.5 | schematic, high_po feedback |
| duty cycle at the clkbuf_16 inputs (%) | 50.5 | 51.4 | 49.3 | schematic, high_po feedback |
| duty cycle at clk_int (%) | 49.5 | 50.3 | 49.1 | schematic, high_po feedback |
| swing at clk_int (V) | 1.89 | 1.79 | 1.98 | schematic, high_po feedback |
| swing at the clkbuf_16 inputs (V) | 1.83 | 1.71 | 1.94 | schematic, high_po feedback |
| rise / fall at clk_int (ps) | 82 / 72 | 101 / 99 | 67 / 57 | schematic, high_po feedback |
| rise / fall at clk_out (ps) | 129 / 103 | 150 / 136 | 109 / 72 | schematic, high_po feedback |
| rise / fall at the clkbuf_16 inputs (ps) | 133 / 108 | 154 / 141 | 115 / 79 | schematic, high_po feedback |
| delay to clk_int (ps) | 258 | 316 | 206 | schematic, xhigh_po feedback |
| delay to the clkbuf_16 inputs (ps) | 335 | 408 | 269 | schematic, xhigh_po feedback |
| supply power (mW) | 3.20 | 2.92 | 3.52 | schematic, high_po feedback |

Swings above the supply come from overshoot through the drivers' gate-drain capacitance. The rows marked xhigh_po feedback come from the first cut, before the feedback resistors changed type, and the second run did not print the delays. Both resistors are 100 kΩ, and every figure that was run again moved by 1 % or less.

Hand runs of the same testbench on the first cut (xhigh_po feedback), with the passives moved as noted, covered the frequency range, the tank swing and the crossings that the three corners leave out:

| Case | clk_out duty (%) | clkbuf_16 inputs duty (%) | clk_int duty (%) | Power (mW) | Run |
|---|---|---|---|---|---|
| tt, 1.4 GHz | 50.7 | 50.5 | 49.5 | 2.85 | schematic |
| tt, 1.94 GHz | 50.5 | 50.3 | 49.6 | 3.78 | schematic |
| ss, high passives, 1.94 GHz | 51.4 | 51.4 | 50.3 | 3.40 | schematic |
| ss, high passives, 1.94 GHz, 0.3 V peak | 51.4 | 51.3 | 50.2 | 3.40 | schematic |
| ss, high passives, 1.4 GHz, 0.7 V peak | 51.2 | 51.1 | 50.4 | 2.60 | schematic |
| ff, low passives, 1.94 GHz | 49.1 | 48.8 | 49.3 | 4.19 | schematic |
| ff, low passives, 1.4 GHz, 0.7 V peak | 49.6 | 49.4 | 49.3 | 3.09 | schematic |
| ss, 1.71 V, -40 °C, high passives | 50.1 | 50.0 | 47.5 | 2.76 | schematic |
| ss, 1.71 V, -40 °C, low passives | 50.0 | 49.9 | 47.5 | 2.78 | schematic |
| ff, 1.89 V, 125 °C, low passives | 51.0 | 50.9 | 50.6 | 3.88 | schematic |
| ff, 1.89 V, 125 °C, low passives, 1.94 GHz | 51.1 | 51.0 | 50.9 | 4.57 | schematic |
| ff, 1.71 V, 125 °C, high passives | 50.8 | 50.7 | 51.1 | 3.03 | schematic |

Cases without a frequency or swing ran at 1.6 GHz and 0.5 V peak. The bias block in these runs moves with the same crossing, so the tails see between 26 and 64 µA of reference.
