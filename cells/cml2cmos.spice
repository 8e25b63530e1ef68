* Tank to CMOS clock buffer
.subckt cml2cmos vdd vss tank_p tank_n ibias clk_int clk_out

* Tail reference
* The tails cap the current of the first two stages, which limits their crowbar current
* at the fast corner.
xpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 40 uA from the bias block, 2x minimum length
xtail1 tail1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6   $ caps both first-stage sides at 240 uA, sits in triode at tt
xtail2 tail2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6   $ same cap for the second stage

* Input coupling
xcp tank_p gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 102 fF, 10x the stage input, little loss of swing
xcn tank_n gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ same as the p side
* The feedback resistors are high_po, whose model is a plain resistor. The xhigh_po model's body is a
* behavioural element, which ngspice scales with the sources during source stepping: the gates were then
* left floating and the loop deck's operating point failed with a singular matrix at ap.
xrp gp ap vss sky130_fd_pr__res_high_po_0p35 l=100   $ 100 kOhm, biases each input at its own trip point
xrn gn an vss sky130_fd_pr__res_high_po_0p35 l=100   $ same as the p side

* First stage
xp1p ap gp tail1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 3:1 sets the trip point near mid-supply
xn1p ap gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 3:1 sets the trip point near mid-supply
xp1n an gn tail1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ mirror of the p side
xn1n an gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror of the p side

* Second stage
xp2p bp ap tail2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ copy of the first stage, so its trip point matches the first stage's output level
xn2p bp ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of the first stage
xp2n bn an tail2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ mirror of the p side
xn2n bn an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror of the p side

* Third stage with cross-coupled keepers
xp3p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fan-out of 3 into the predrivers
xn3p cp bp vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38   $ fan-out of 3 into the predrivers
xp3n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror of the p side
xn3n cn bn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38   $ mirror of the p side
xpkp cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ weak, holds the two sides in antiphase
xnkp cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
xpkn cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ weak keeper
xnkn cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper

* Loop clock driver
xpi1 di cp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ fan-out of 3.4 into the clk_int driver
xni1 di cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fan-out of 3.4 into the clk_int driver
xpi2 clk_int di vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 80 fF of flop clocks and wire in about 100 ps
xni2 clk_int di vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58   $ 80 fF of flop clocks and wire

* PHY clock driver
xpo1 do1 cn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ fan-out of 3.4 into the next stage
xno1 do1 cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fan-out of 3.4 into the next stage
xpo2 do2 do1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ fan-out of 3.3 into the PHY driver
xno2 do2 do1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58   $ fan-out of 3.3 into the PHY driver
xpo3 clk_out do2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 300 fF of met4 and clock buffers, ratio trimmed for duty cycle
xno3 clk_out do2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 300 fF of met4 and clock buffers

cwire_tail1 tail1 vss 2f   $ 20 um of met1 between the tail and both sides
cwire_ap ap vss 2f   $ 20 um of met1, stage one to two
cwire_an an vss 2f   $ same on the n side
cwire_cp cp vss 3f   $ 30 um of met1 to the loop clock driver
cwire_cn cn vss 3f   $ 30 um of met1 to the PHY clock driver
.ends
