# Prescaler

Four true single-phase clock flip-flops, each with its inverted output fed back to its input, divide clk_int by 16 for the monitor's clk_mon (100 MHz at lock). Each stage clocks the next from its own output node. The first stage is 0.6/0.9 µm, which keeps its load on clk_int to four small gates, and the later stages are near minimum. A two-inverter driver takes div16 to out, which carries 30 fF of wire to the monitor's clock root. The cell has 40 devices.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| clk | in | clk_int, CMOS DCO clock |
| out | out | clk divided by 16 |

## Results

Testbench: clk from a source through 50 Ω with 50 ps edges into a kit clkbuf_4, with 10 fF of clk_int wire. out drives a kit clkbuf_4. The ratio is the mean output period over eight output cycles, after two settling cycles, divided by the mean clk period over the same span.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ratio at 1.94 GHz | 16 | 16 | 16 | schematic, prescaler bench |
| ratio at 1.6 GHz | 16 | 16 | 16 | schematic, prescaler bench |
| ratio at 1.4 GHz | 16 | 16 | 16 | schematic, prescaler bench |
| out duty cycle at 1.94 GHz | 0.494 | 0.492 | 0.496 | schematic, prescaler bench |
| power at 1.94 GHz (µW) | 87 | 81 | 93 | schematic, prescaler bench |
| power at 1.6 GHz (µW) | 72 | 67 | 77 | schematic, prescaler bench |

Hand runs of the same bench at the slow corner (1.71 V, 125 °C) still divide by 16 at 2.4 and 2.8 GHz. At the crossings ss at 1.71 V and -40 °C, ff at 1.71 V and 125 °C and ff at 1.89 V and 125 °C it divides by 16 at 1.94, 1.6 and 1.4 GHz. The last stage holds its dynamic nodes for up to 5.7 ns at 1.4 GHz, and the hot fast crossings show no loss from leakage.
