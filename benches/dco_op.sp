DCO, bias and buffer operating point with their loads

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

* Code bits at the fast corner's preload, coarse 19 and fine 540, through the logic's buffers
.subckt dco_op_bit out vdd level=0
vbit in 0 {level}
rbit in buffer_in 1k
xbuf buffer_in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends dco_op_bit
xc0 coarse0 vdd_logic dco_op_bit level={vdd}
xc1 coarse1 vdd_logic dco_op_bit level={vdd}
xc2 coarse2 vdd_logic dco_op_bit level=0
xc3 coarse3 vdd_logic dco_op_bit level=0
xc4 coarse4 vdd_logic dco_op_bit level={vdd}
xc5 coarse5 vdd_logic dco_op_bit level=0
xf0 fine0 vdd_logic dco_op_bit level=0
xf1 fine1 vdd_logic dco_op_bit level=0
xf2 fine2 vdd_logic dco_op_bit level={vdd}
xf3 fine3 vdd_logic dco_op_bit level={vdd}
xf4 fine4 vdd_logic dco_op_bit level={vdd}
xf5 fine5 vdd_logic dco_op_bit level=0
xf6 fine6 vdd_logic dco_op_bit level=0
xf7 fine7 vdd_logic dco_op_bit level=0
xf8 fine8 vdd_logic dco_op_bit level=0
xf9 fine9 vdd_logic dco_op_bit level={vdd}

* Device under test with the real bias, coil and buffer loads
xbias vdd_dco 0 en ibias_dco ibias_buffer bias
xdco vdd_dco 0 tank_p tank_n ct ibias_dco coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil
xbuffer vdd_buffer 0 tank_p tank_n ibias_buffer clk_int clk_out cml2cmos
cwire_clk_int clk_int 0 80f   $ flop clocks of the four dividers and the prescaler, with their route
xphy clk_out clk_phy vdd_buffer 0 phy_load
cwire_ibias_buffer ibias_buffer 0 15f   $ 150 um of met2 from the bias block

* Analysis
* Plain Newton first, then ngspice's gmin and source stepping. A failure stops the deck with no figure.
.control
set num_threads=1
op

* Measures
let supply_current = -i(vdco) * 1000
let buffer_input = v(xbuffer.ap)
let buffer_tail = v(xbuffer.tail1)
let tail_gate = v(xdco.tail_gate)
let open_sides = v(xdco.bank_reference)
let closed_sides = v(xdco.bank_low)
echo "operating_point = 1"
echo "dco_supply_ma = $&supply_current"
echo "ct_v = $&v(ct)"
echo "ibias_dco_v = $&v(ibias_dco)"
echo "tail_gate_v = $&tail_gate"
echo "bank_reference_v = $&open_sides"
echo "bank_low_v = $&closed_sides"
echo "buffer_input_v = $&buffer_input"
echo "buffer_tail_v = $&buffer_tail"
.endc
.end
