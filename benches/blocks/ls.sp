* Apurel level shifter delay

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vvdd vvdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0

* complementary data at VVDD swing
Vdo dosrc 0 pwl(0 0 2n 0 2.2n {vdd} 8n {vdd} 8.2n 0 14n 0 14.2n {vdd})
Vdob dobsrc 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 8n 0 8.2n {vdd} 14n {vdd} 14.2n 0)
Rdo dosrc do 1k
Rdob dobsrc dob 1k

* ISO from the logic, released at start and raised while DO is high
Viso isosrc 0 pwl(0 0 18n 0 18.2n {vddl})
Riso isosrc iso 1k

* device under test and its load
Xdut do dob iso q vddl vss apurel_ls
Xload q vss vss vddl vddl qb sky130_fd_sc_hd__inv_2
Cq q 0 5f

.save v(do) v(q) v(iso) v(vvdd) v(vddl)
.tran 2p 22n 0 10p

.control
set num_threads=1
run
meas tran vsup find v(vvdd) at=1n
meas tran vl find v(vddl) at=1n
let mid = 0.5*vsup
let qmid = 0.5*vl

* rising and falling data
meas tran tdr when v(do)=mid rise=1
meas tran tqr when v(q)=qmid rise=1
meas tran tdf when v(do)=mid fall=1
meas tran tqf when v(q)=qmid fall=1

* ISO forces Q low
meas tran q_iso find v(q) at=21.9n
meas tran q_high find v(q) at=17.9n

let t_rise = (tqr - tdr)*1e9
let t_fall = (tqf - tdf)*1e9
let t_ls = max(t_rise, t_fall)
let q_iso_mv = q_iso*1e3
let q_high_frac = q_high/vl
echo "t_ls_ns = $&t_ls"
echo "t_ls_rise_ns = $&t_rise"
echo "t_ls_fall_ns = $&t_fall"
echo "q_high_frac = $&q_high_frac"
echo "q_iso_mv = $&q_iso_mv"
.endc
.end
