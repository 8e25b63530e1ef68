DCO fine steps at the bit rollovers, coarse 37, with long windows

.param vdd=1.8
.include ../cells/coil.spice
.include phy_load.spice

* Sources
vdco vdd_dco 0 {vdd}
vlogic vdd_logic 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
ven en_src 0 {vdd}
ren en_src en_in 1k
xen en_in 0 0 vdd_dco vdd_dco en sky130_fd_sc_hd__buf_2

* Code bits: each source is altered between runs and reaches the DCO through the logic's buffer
.subckt dco_fine_bit in out vdd
rbit in buffer_in 1k
xbuf buffer_in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends dco_fine_bit
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0
vf9 f9 0 0
xc0 c0 coarse0 vdd_logic dco_fine_bit
xc1 c1 coarse1 vdd_logic dco_fine_bit
xc2 c2 coarse2 vdd_logic dco_fine_bit
xc3 c3 coarse3 vdd_logic dco_fine_bit
xc4 c4 coarse4 vdd_logic dco_fine_bit
xc5 c5 coarse5 vdd_logic dco_fine_bit
xf0 f0 fine0 vdd_logic dco_fine_bit
xf1 f1 fine1 vdd_logic dco_fine_bit
xf2 f2 fine2 vdd_logic dco_fine_bit
xf3 f3 fine3 vdd_logic dco_fine_bit
xf4 f4 fine4 vdd_logic dco_fine_bit
xf5 f5 fine5 vdd_logic dco_fine_bit
xf6 f6 fine6 vdd_logic dco_fine_bit
xf7 f7 fine7 vdd_logic dco_fine_bit
xf8 f8 fine8 vdd_logic dco_fine_bit
xf9 f9 fine9 vdd_logic dco_fine_bit

* Device under test with the real bias, coil and buffer
xbias vdd_dco 0 en ibias_dco ibias_buffer bias
xdco vdd_dco 0 tank_p tank_n ct ibias_dco coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil
xbuffer vdd_buffer 0 tank_p tank_n ibias_buffer clk_int clk_out cml2cmos
cwire_clk_int clk_int 0 80f   $ flop clocks of the four dividers and the prescaler, with their route
xphy clk_out clk_phy vdd_buffer 0 phy_load
cwire_ibias_buffer ibias_buffer 0 15f   $ 150 um of met2 from the bias block

* Kick: 2.5 pC across the tank in the first 150 ps, close to its final amplitude
* Each run resets the circuit before its codes are altered: a transient that follows another one
* otherwise starts from the last state instead of an operating point. A .ic on the tank is avoided for
* the same reason.
ikick tank_n tank_p pwl(0 0 50p 25m 100p 25m 150p 0)

* Analysis
.options method=trap
.control
set num_threads=1

* Supply level for the code bits, and the plot that keeps the results
op
let supply_level = v(vdd_dco)
set supply_level = "$&supply_level"
set result_plot = $curplot

* Both sides of the rollovers of bits 4, 5, 8 and 9, and the two ends for the mean step.
* 60 ns runs timed over cycles 40 to 90 resolve about 3 kHz, a fortieth of a step.
compose codes values 0 1023 15 16 31 32 255 256 511 512 767 768
let frequencies = vector(12)
let run = 0
while run < 12
  let fine_code = codes[run]
  reset
  let bit = 0
  while bit < 6
    let level = $supply_level * (floor(37 / 2^bit) - 2 * floor(37 / 2^(bit + 1)))
    set b = "$&bit"
    alter vc$b dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 10
    let level = $supply_level * (floor(fine_code / 2^bit) - 2 * floor(fine_code / 2^(bit + 1)))
    set b = "$&bit"
    alter vf$b dc = $&level
    let bit = bit + 1
  end
  tran 5p 60n 0 12.5p
  set tran_plot = $curplot
  let vdiff = v(tank_p) - v(tank_n)
  meas tran t_first when vdiff=0 rise=40
  meas tran t_last when vdiff=0 rise=90
  let frequency = 50 / (t_last - t_first)
  set frequency = "$&frequency"
  setplot $result_plot
  destroy $tran_plot
  let frequencies[run] = $frequency
  let run = run + 1
end

* Steps in units of the mean step over the whole bank
let lsb = (frequencies[1] - frequencies[0]) / 1023
let step_bit4 = (frequencies[3] - frequencies[2]) / lsb
let step_bit5 = (frequencies[5] - frequencies[4]) / lsb
let step_bit8 = (frequencies[7] - frequencies[6]) / lsb
let step_bit9 = (frequencies[9] - frequencies[8]) / lsb
let step_bits8_9 = (frequencies[11] - frequencies[10]) / lsb
let worst = abs(step_bit4 - 1)
foreach step step_bit5 step_bit8 step_bit9 step_bits8_9
  if abs($step - 1) > worst
    let worst = abs($step - 1)
  end
end
let lsb_khz = lsb / 1000
echo "fine_lsb_khz = $&lsb_khz"
echo "step_15_16_lsb = $&step_bit4"
echo "step_31_32_lsb = $&step_bit5"
echo "step_255_256_lsb = $&step_bit8"
echo "step_511_512_lsb = $&step_bit9"
echo "step_767_768_lsb = $&step_bits8_9"
echo "fine_rollover_error_lsb = $&worst"
.endc
.end
