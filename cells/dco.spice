* LC DCO core with coarse and fine banks
.subckt dco vdd vss tank_p tank_n ct ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9

* Coarse unit: MIM, series switch, MIM
* The switch sits at the virtual ground between the two MIMs. An open unit has both sides held near
* 1.0 V through poly, so the junctions stay reverse biased over the whole swing, and its gate-to-side
* voltage is that level plus the side swing instead of vdd plus the swing.
* The side resistors are high_po. With xhigh_po, whose body is a behavioural resistance that turns
* negative far off the rails, the operating point put sides near 1e8 V at some codes.
.subckt dco_coarse_unit tank_p tank_n switch_gate side_bias vss copies=1
xcp tank_p side_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult={copies}   $ 34 fF, span set by the MIM corners
xcn tank_n side_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult={copies}
xsw side_p switch_gate side_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult={copies} ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 155 ohm on, unit Q near 37
xrp side_p side_bias vss sky130_fd_pr__res_high_po_0p35 l=300 mult={copies}   $ 300 kohm, under 5 % of the tank loss with every unit open
xrn side_n side_bias vss sky130_fd_pr__res_high_po_0p35 l=300 mult={copies}
.ends dco_coarse_unit

* Fine unit: one MOS capacitor a side, with its own driver
* Source and drain sit on the tank. A gate at vdd inverts the channel, a gate at vss leaves overlap only.
* Every unit carries its own inverter and gate line, so all units see the same gate impedance and the
* step is the same at every code.
.subckt dco_fine_unit tank_p tank_n bit vdd vss copies=1
xmp tank_p gate tank_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 mult={copies} ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 0.7 fF change a side, +-3 % over 1024 codes at the fast corner
xmn tank_n gate tank_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 mult={copies} ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn gate bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult={copies} ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, one a unit
xdp gate bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult={copies} ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_gate gate vss 0.04f   $ 0.5 um of met1 from the driver to the unit
.ends dco_fine_unit

* Bank driver
.subckt dco_inverter in out vdd vss copies=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult={copies} ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, copies scaled with the bank load
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult={copies} ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dco_inverter

* Side driver: levels from the bank references, wells on vdd and vss
.subckt dco_side_driver in out reference low vdd vss
xn out in low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ drives 300 kohm loads only
xp out in reference vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dco_side_driver

* Bank references for the coarse sides
* The divider is high_po, a plain resistor model. On xhigh_po, whose body resistance grows with its
* voltage, the slow corner at 125 C found a false operating point with the sides at 1e8 V.
* Open sides sit at 0.55 vdd and closed sides at 0.12 vdd. Closed sides follow the tank's common-mode
* ripple through the MIMs, and with them at vss the switch saw vdd plus that ripple gate to source.
xrref_top vdd bank_reference vss sky130_fd_pr__res_high_po_0p35 l=245   $ 245 kohm, 3.3 uA through the divider
xrref_middle bank_reference bank_low vss sky130_fd_pr__res_high_po_0p35 l=235   $ 235 kohm
xrref_bottom bank_low vss vss sky130_fd_pr__res_high_po_0p35 l=65   $ 65 kohm
xcref bank_reference vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, holds the level against side ripple
xcref_low bank_low vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF
cwire_bank_reference bank_reference vss 10f   $ 150 um of met1 along the side drivers
cwire_bank_low bank_low vss 10f

* Tail mirror, 100 uA in, 2.2 mA out
* The tail gate sits behind a 200 kohm and 1.8 pF low-pass at 440 kHz, so bias noise in the loop's
* jitter band (1 to 100 MHz) does not reach the tail.
xpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1.15 V gate drive at 100 uA, L 2.3 x minimum against flicker noise
xrtail ibias tail_gate vss sky130_fd_pr__res_high_po_0p35 l=200   $ 200 kohm, high_po because the gate has no other DC path
xctail tail_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF
xptail ct tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 m=88 mult=88 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 22 copies, keeps the fast corner's swing inside 1.95 V a device
cwire_ibias ibias vss 20f   $ 250 um of met2 from the bias block
cwire_ct ct vss 15f   $ 100 um of met5 to the coil centre tap

* Cross-coupled pair
xnp tank_p tank_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 21 mS at 1.5 mA, loop gain 4 on the coil alone at typical
xnn tank_n tank_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_tank_p tank_p vss 20f   $ 150 um of 4 um met4 bus along the banks
cwire_tank_n tank_n vss 20f

* Fixed tank capacitance
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4 m=2 mult=2   $ 1.23 pF across the tank, sets the top of the band

* Coarse bank
xcu0 tank_p tank_n coarse_switch0 coarse_bias0 vss dco_coarse_unit m=1 copies=1
xcu1 tank_p tank_n coarse_switch1 coarse_bias1 vss dco_coarse_unit m=2 copies=2
xcu2 tank_p tank_n coarse_switch2 coarse_bias2 vss dco_coarse_unit m=4 copies=4
xcu3 tank_p tank_n coarse_switch3 coarse_bias3 vss dco_coarse_unit m=8 copies=8
xcu4 tank_p tank_n coarse_switch4 coarse_bias4 vss dco_coarse_unit m=16 copies=16
xcu5 tank_p tank_n coarse_switch5 coarse_bias5 vss dco_coarse_unit m=32 copies=32

* Coarse drivers
* A high bit opens the switch and lifts the sides, so higher code = higher frequency
xcd0 coarse0 coarse_switch0 vdd vss dco_inverter m=1 copies=1
xcd1 coarse1 coarse_switch1 vdd vss dco_inverter m=1 copies=1
xcd2 coarse2 coarse_switch2 vdd vss dco_inverter m=1 copies=1
xcd3 coarse3 coarse_switch3 vdd vss dco_inverter m=1 copies=1
xcd4 coarse4 coarse_switch4 vdd vss dco_inverter m=2 copies=2
xcd5 coarse5 coarse_switch5 vdd vss dco_inverter m=4 copies=4
xcb0 coarse_switch0 coarse_bias0 bank_reference bank_low vdd vss dco_side_driver
xcb1 coarse_switch1 coarse_bias1 bank_reference bank_low vdd vss dco_side_driver
xcb2 coarse_switch2 coarse_bias2 bank_reference bank_low vdd vss dco_side_driver
xcb3 coarse_switch3 coarse_bias3 bank_reference bank_low vdd vss dco_side_driver
xcb4 coarse_switch4 coarse_bias4 bank_reference bank_low vdd vss dco_side_driver
xcb5 coarse_switch5 coarse_bias5 bank_reference bank_low vdd vss dco_side_driver
cwire_coarse_switch0 coarse_switch0 vss 4f   $ 50 um of met1 across its units
cwire_coarse_switch1 coarse_switch1 vss 4f
cwire_coarse_switch2 coarse_switch2 vss 4f
cwire_coarse_switch3 coarse_switch3 vss 8f   $ 100 um of met1 across its units
cwire_coarse_switch4 coarse_switch4 vss 8f
cwire_coarse_switch5 coarse_switch5 vss 15f   $ 200 um of met1 across its units

* Fine bank
* A high bit pulls the unit gates low and empties the channel, so higher code = higher frequency
xfu0 tank_p tank_n fine0 vdd vss dco_fine_unit m=1 copies=1
xfu1 tank_p tank_n fine1 vdd vss dco_fine_unit m=2 copies=2
xfu2 tank_p tank_n fine2 vdd vss dco_fine_unit m=4 copies=4
xfu3 tank_p tank_n fine3 vdd vss dco_fine_unit m=8 copies=8
xfu4 tank_p tank_n fine_buffered4 vdd vss dco_fine_unit m=16 copies=16
xfu5 tank_p tank_n fine_buffered5 vdd vss dco_fine_unit m=32 copies=32
xfu6 tank_p tank_n fine_buffered6 vdd vss dco_fine_unit m=64 copies=64
xfu7 tank_p tank_n fine_buffered7 vdd vss dco_fine_unit m=128 copies=128
xfu8 tank_p tank_n fine_buffered8 vdd vss dco_fine_unit m=256 copies=256
xfu9 tank_p tank_n fine_buffered9 vdd vss dco_fine_unit m=512 copies=512
cwire_fine0 fine0 vss 1f   $ 10 um of met1 from the pin to its units
cwire_fine1 fine1 vss 1f
cwire_fine2 fine2 vss 1f
cwire_fine3 fine3 vss 2f   $ 20 um of met1 across its units
cwire_fine_buffered4 fine_buffered4 vss 2f
cwire_fine_buffered5 fine_buffered5 vss 4f   $ 50 um of met1 across its units
cwire_fine_buffered6 fine_buffered6 vss 8f   $ 100 um of met1 across its units
cwire_fine_buffered7 fine_buffered7 vss 8f
cwire_fine_buffered8 fine_buffered8 vss 20f   $ 250 um of met1 across its units
cwire_fine_buffered9 fine_buffered9 vss 20f

* Fine predrivers
* Bits 4 to 9 reach their unit drivers through two inverters, so the logic's pin sees a small load.
xfp4 fine4 fine_inverted4 vdd vss dco_inverter m=1 copies=1
xfq4 fine_inverted4 fine_buffered4 vdd vss dco_inverter m=1 copies=1
xfp5 fine5 fine_inverted5 vdd vss dco_inverter m=1 copies=1
xfq5 fine_inverted5 fine_buffered5 vdd vss dco_inverter m=1 copies=1
xfp6 fine6 fine_inverted6 vdd vss dco_inverter m=1 copies=1
xfq6 fine_inverted6 fine_buffered6 vdd vss dco_inverter m=2 copies=2
xfp7 fine7 fine_inverted7 vdd vss dco_inverter m=1 copies=1
xfq7 fine_inverted7 fine_buffered7 vdd vss dco_inverter m=4 copies=4
xfp8 fine8 fine_inverted8 vdd vss dco_inverter m=2 copies=2
xfq8 fine_inverted8 fine_buffered8 vdd vss dco_inverter m=8 copies=8
xfp9 fine9 fine_inverted9 vdd vss dco_inverter m=4 copies=4
xfq9 fine_inverted9 fine_buffered9 vdd vss dco_inverter m=16 copies=16
.ends dco
