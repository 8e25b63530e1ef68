DCO tuning at the band edges and mid-range

.param vdd=1.8
.param coarse=32 fine=512
.include ../cells/coil.spice
.include ../cells/dco.spice
.include ../cells/cml2cmos.spice
.include phy_load.spice

* Sources
vdco vdd_dco_src 0 {vdd}
rdco vdd_dco_src vdd_dco 0.1
vlogic vdd_logic_src 0 {vdd}
rlogic vdd_logic_src vdd_logic 0.1
vbuffer vdd_buffer_src 0 {vdd}
rbuffer vdd_buffer_src vdd_buffer 0.1
ibias_src ibias 0 100u
rbias_src ibias 0 1meg
ibuffer_src ibias_buffer 0 40u
rbuffer_bias ibias_buffer 0 1meg

* Code bits through the logic's output buffers
.subckt dco_tuning_bit out vdd level=0
vbit in_src 0 {level}
rbit in_src in 1k
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends dco_tuning_bit
xcoarse0 coarse0 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/1)-2*floor(coarse/2))}
xcoarse1 coarse1 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/2)-2*floor(coarse/4))}
xcoarse2 coarse2 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/4)-2*floor(coarse/8))}
xcoarse3 coarse3 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/8)-2*floor(coarse/16))}
xcoarse4 coarse4 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/16)-2*floor(coarse/32))}
xcoarse5 coarse5 vdd_logic dco_tuning_bit level={vdd*(floor(coarse/32)-2*floor(coarse/64))}
xfine0 fine0 vdd_logic dco_tuning_bit level={vdd*(floor(fine/1)-2*floor(fine/2))}
xfine1 fine1 vdd_logic dco_tuning_bit level={vdd*(floor(fine/2)-2*floor(fine/4))}
xfine2 fine2 vdd_logic dco_tuning_bit level={vdd*(floor(fine/4)-2*floor(fine/8))}
xfine3 fine3 vdd_logic dco_tuning_bit level={vdd*(floor(fine/8)-2*floor(fine/16))}
xfine4 fine4 vdd_logic dco_tuning_bit level={vdd*(floor(fine/16)-2*floor(fine/32))}
xfine5 fine5 vdd_logic dco_tuning_bit level={vdd*(floor(fine/32)-2*floor(fine/64))}
xfine6 fine6 vdd_logic dco_tuning_bit level={vdd*(floor(fine/64)-2*floor(fine/128))}
xfine7 fine7 vdd_logic dco_tuning_bit level={vdd*(floor(fine/128)-2*floor(fine/256))}
xfine8 fine8 vdd_logic dco_tuning_bit level={vdd*(floor(fine/256)-2*floor(fine/512))}
xfine9 fine9 vdd_logic dco_tuning_bit level={vdd*(floor(fine/512)-2*floor(fine/1024))}

* Device under test
xdco vdd_dco 0 tank_p tank_n ct ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco
xcoil tank_p tank_n ct coil

* Next stage: the CML-to-CMOS buffer with its own loads
xbuffer vdd_buffer 0 tank_p tank_n ibias_buffer clk_int clk_out cml2cmos
cwire_clk_int clk_int 0 80f   $ flop clocks of the four dividers and the prescaler, with their route
xphy clk_out clk_phy vdd_buffer 0 phy_load

* A 0.1 V differential start puts about 25 mA in the coil at time zero, close to the steady peak
* current, so the tank starts near its final amplitude.
.ic v(tank_p)=0.63 v(tank_n)=0.53 v(ct)=0.58

* Analysis
.options method=trap
.control
compose coarse_list values 0 0 0 32 32 32 63 63 63 32 32 31 33
compose fine_list values 0 512 1023 0 512 1023 0 512 1023 448 576 512 512
let n = 0
while n < 13
  let coarse_value = coarse_list[n]
  let fine_value = fine_list[n]
  set c = "$&coarse_value"
  set f = "$&fine_value"
  alterparam coarse=$c
  alterparam fine=$f
  reset
  tran 5p 30n 0 12.5p

* Measures
  let vdiff = v(tank_p)-v(tank_n)
  meas tran t_start when vdiff=0 rise=6
  meas tran t_stop when vdiff=0 rise=36
  let freq = 30/(t_stop-t_start)
  echo "f_c{$c}_f{$f} = $&freq"
  if n = 4
    set f_mid = "$&freq"
    meas tran swing_pp pp vdiff from=t_start to=t_stop
    meas tran ct_avg avg v(ct) from=t_start to=t_stop
    meas tran tank_p_avg avg v(tank_p) from=t_start to=t_stop
    meas tran tank_p_max max v(tank_p) from=t_start to=t_stop
    meas tran tank_p_min min v(tank_p) from=t_start to=t_stop
    meas tran tank_n_avg avg v(tank_n) from=t_start to=t_stop
    meas tran idd avg i(vdco) from=t_start to=t_stop
    let supply_current = -idd
    let supply_power = -v(vdd_dco_src)*i(vdco)
    meas tran power avg supply_power from=t_start to=t_stop
    echo "swing_diff_pp = $&swing_pp"
    echo "ct_v = $&ct_avg"
    echo "tank_p_dc = $&tank_p_avg"
    echo "tank_p_max = $&tank_p_max"
    echo "tank_p_min = $&tank_p_min"
    echo "tank_n_dc = $&tank_n_avg"
    echo "supply_current = $&supply_current"
    echo "supply_power = $&power"
  end
  if n = 9
    set f_fine_low = "$&freq"
  end
  if n = 10
    let fine_step = (freq-$f_fine_low)/128
    echo "fine_step_hz = $&fine_step"
  end
  if n = 11
    set f_coarse_low = "$&freq"
    let msb_step = $f_mid - freq
    echo "coarse_step_31_32_hz = $&msb_step"
  end
  if n = 12
    let coarse_step = (freq-$f_coarse_low)/2
    echo "coarse_step_hz = $&coarse_step"
  end
  let n = n + 1
end
.endc
.end
