* Tank that never oscillates: no drive and no start, so no kick has crossings around it
rp tank_p wp 2
lp wp ct 1.25n
ln ct wn 1.25n
rn wn tank_n 2
kpn lp ln 0.6
cp tank_p 0 5p
cn tank_n 0 5p
vct ct 0 0.6
.ic v(tank_p)=0.6 v(tank_n)=0.6
