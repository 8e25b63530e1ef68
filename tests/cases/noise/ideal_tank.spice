* Ideal tank for the kick analysis, known answer Gamma(x) = 0.5 cos x into tank_p
* 4.0 nH differential as the coil with 2 ohm a half (Q = 10), 5 pF a side (2.5 pF across), ct held,
* and a tanh limiter of 2 mA for about 1 V of differential amplitude.
rp tank_p wp 2
lp wp ct 1.25n
ln ct wn 1.25n
rn wn tank_n 2
kpn lp ln 0.6
cp tank_p 0 5p
cn tank_n 0 5p
vct ct 0 0.6
bneg tank_p tank_n i = -{gneg}*0.2*tanh((v(tank_p)-v(tank_n))/0.2)
.ic v(tank_p)=0.63 v(tank_n)=0.53
