* Beta-multiplier bias with start-up and power-down
.subckt bias vdd vss en ibias_dco ibias_buf

* Enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ logic speed only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ logic speed only

* Core
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit sink, 20 uA, 7x minimum length for flicker noise
xn2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4   $ K = 4 units
xp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ low overdrive leaves xn2 headroom when slow and cold
xp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode on the resistor side keeps the loop gain below one
xrs nsrc vss vss sky130_fd_pr__res_high_po_1p41 l=18   $ about 4.4 kOhm for 20 uA, positive TC partly offsets the mobility drift

* Start-up
* The injector pulls pgate to vss, not into ngate. Tied into ngate it clamped pgate to ngate
* and held the core at 0.3 uA when slow and cold.
xsup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak pull-up, about 1 uA
xsdn kick ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ overpowers the pull-up once the core runs
xsoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ holds start-up off while disabled
xsinj pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small, so the core takes over quickly

* Power-down
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ parks the PMOS gates at vdd
xoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ parks the NMOS gates at vss

* Output sinks
xodco ibias_dco ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5   $ 5 units, 100 uA into the DCO tail diode
xobuf ibias_buf ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2   $ 2 units, 40 uA into the buffer's reference diode

cwire_ngate ngate vss 10f   $ 100 um of met1 from the core to the output sinks
.ends
