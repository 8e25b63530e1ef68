* Divide-by-16 prescaler for the monitor clock
.subckt prescaler vdd vss clk out

* Four toggling stages
xstage1 vdd vss clk div2 prescaler_tspc wn=0.6 wp=0.9   $ 2.8 GHz at ss, 4 fF on clk_int
xstage2 vdd vss div2 div4 prescaler_tspc wn=0.5 wp=0.7   $ near minimum from here on, light load on the stage before
xstage3 vdd vss div4 div8 prescaler_tspc wn=0.5 wp=0.7
xstage4 vdd vss div8 div16 prescaler_tspc wn=0.5 wp=0.7

* Output driver
xpo1 out_bar div16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ light load on the dynamic node
xno1 out_bar div16 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo2 out out_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 100 ps edge into 33 fF
xno2 out out_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_out out vss 30f   $ 250 um of met2 to the monitor's clock root
.ends

* True single-phase clock flip-flop with its inverted output fed back to its input,
* so q_bar toggles on every rising clk edge.
.subckt prescaler_tspc vdd vss clk q_bar wn=1 wp=1.5
xp1 n1 q_bar vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn1 a q_bar vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}

xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}

xp4 q_bar b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn4 q_bar clk n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends
