Apurel row decoder stage delays
* Row 5 (PA1, PB1) is read, then written. Loads are the array's: 32 access gates on WL, 32 EN
* switches on EN, plus wire estimates.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vvvdd VVDD 0 {vdd}
Vvddl VDDL 0 {vddl}

* select lines at 1.8 V through 1 kohm
Vpa pa_src 0 pwl(0 0 1n 0 1.2n {vddl})
Vpb pb_src 0 pwl(0 0 1n 0 1.2n {vddl})
Vrd rd_src 0 pwl(0 {vddl} 30n {vddl} 30.2n 0)
Vact act_src 0 pwl(0 0 5n 0 5.2n {vddl} 15n {vddl} 15.2n 0 35n 0 35.2n {vddl} 45n {vddl} 45.2n 0)
Rpa pa_src PA1 1k
Rpb pb_src PB1 1k
Rrd rd_src RD 1k
Ract act_src ACT 300
Xwr RD 0 0 VDDL VDDL WR sky130_fd_sc_hd__inv_2
Rz0 PA0 0 1k
Rz2 PA2 0 1k
Rz3 PA3 0 1k
Rz4 PB0 0 1k
Rz5 PB2 0 1k
Rz6 PB3 0 1k

Xdut PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR 0
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 RWL REN RWLL RWLG_B VVDD VDDL 0 apurel_rowdec
Cwl WL5 0 45f
Cen EN5 0 60f
.tran 10p 50n
.save v(VDDL) v(VVDD) v(ACT) v(WL5) v(EN5) v(WL4) v(EN4) i(Vvddl) i(Vvvdd)
.control
set num_threads=1
run
let half = v(VVDD)[0]/2
let halfl = v(VDDL)[0]/2
meas tran t_en_fall trig v(ACT) val=$&halfl rise=1 targ v(EN5) val=$&half fall=1
meas tran t_wl_rise trig v(EN5) val=$&half fall=1 targ v(WL5) val=$&half rise=1
meas tran t_wl_fall trig v(ACT) val=$&halfl fall=1 targ v(WL5) val=$&half fall=1
meas tran t_en_rise trig v(WL5) val=$&half fall=1 targ v(EN5) val=$&half rise=1
meas tran t_wl_write trig v(ACT) val=$&halfl rise=2 targ v(WL5) val=$&half rise=2
meas tran wl4_max max v(WL4)
meas tran wl5_max max v(WL5)
meas tran en5_min_write min v(EN5) from=35n to=50n
meas tran i_idle avg i(Vvddl) from=25n to=30n
let t_en_fall_ns = t_en_fall*1e9
let t_wl_rise_ns = t_wl_rise*1e9
let t_wl_fall_ns = t_wl_fall*1e9
let t_en_rise_ns = t_en_rise*1e9
let t_wl_write_ns = t_wl_write*1e9
let i_idle_na = -i_idle*1e9
echo "t_en_fall_ns = $&t_en_fall_ns"
echo "t_wl_rise_ns = $&t_wl_rise_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "t_en_rise_ns = $&t_en_rise_ns"
echo "t_wl_write_ns = $&t_wl_write_ns"
echo "wl_idle_max_v = $&wl4_max"
echo "wl_max_v = $&wl5_max"
echo "en_write_min_v = $&en5_min_write"
echo "i_vddl_idle_na = $&i_idle_na"
.endc
.end
