# Sense-amplifier flip-flop

Each tap's phase detector is a StrongARM latch followed by a NAND set-reset latch. The divider output d passes through four inverters, and the last two give the pair its true and complement inputs. The reference clk passes through a two-inverter buffer to the tail and the precharge devices. At the rising edge of clk the latch pulls set_b low when d was already high (the divider edge came first, so q = 1), or reset_b when it was not. The set-reset latch holds q until the next rising edge, and the StrongARM precharges while clk is low.

The data chain is longer than the clock buffer because the latch samples some tens of picoseconds after its tail turns on. The length of the first data inverter trims the threshold onto the clk pin's 50 % crossing at tt (0.395 µm, about 1.5 ps for each 10 nm). An always-on nfet between the pair's drains keeps the low side tied to the tail when d moves right after the decision, and the NANDs take the latch outputs on their bottom nfet so that the latch state does not load one side more than the other. The input pair is 2/0.15 µm, which we estimate at 10 mV of offset, under 0.5 ps at the pair's input slew. The cell has 32 devices, and q carries 10 fF of wire to the logic.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| clk | in | ref, from the reference buffer, one inverter of 1 + 2 µm |
| d | in | divider output |
| q | out | 1 = divider edge before the reference edge (early) |

## Results

Testbench: clk from a kit clkbuf_4 driven through 50 Ω with 100 ps edges and loaded with the other three taps, the realign flop and the ref wire. d comes from a kit inv_2 through 8 fF of wire. q drives a kit buf_2. A first run measures the two drivers' skew and a second removes it, so the offsets are taken between the pins. Cycles alternate late and early at 100, 10 and 1 ps so that q flips every cycle. The resolution time runs from the clk pin's 50 % point to q's 50 % point, and a wrong decision reads as half a period (8.33 ns).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| wrong decisions of 6 | 0 | 1 | 1 | schematic, saff bench |
| resolution at ±100 ps (ns) | 0.26 | 0.36 | 0.20 | schematic, saff bench |
| resolution at ±10 ps (ns) | 0.34 | 0.48 | 0.25 | schematic, saff bench |
| resolution at +1 ps (ns) | 0.41 | 0.52 | 0.28 | schematic, saff bench |
| resolution at -1 ps (ns) | 0.40 | wrong | wrong | schematic, saff bench |
| power of one SAFF, d at 60 MHz (µW) | 13.2 | 12.5 | 13.4 | schematic, saff bench |

At ss and ff the -1 ps case reads late, so the threshold there sits below -1 ps. Hand runs of the same bench with a 10 nm shorter trim put ss and ff within ±1 ps and tt past +1 ps, so the threshold moves by roughly 2 ps across the corners. That offset is common to the four taps and only shifts the locked phase. The resolution time grows by about 60 ps a decade of input, so the 8 ns before the logic reads q leaves no metastability concern. The decision at ±1 ps needs `reltol=1e-4` in the bench, because with the default tolerance the threshold moves by up to 2 ps with the time-step cap.
