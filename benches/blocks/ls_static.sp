* Apurel level shifter static current

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the load on its own so that only the shifter is measured
Vvddl vddl 0 {vddl}
Vload vload 0 {vddl}
Vss vss 0 0

* Steps of 200 ns: DO high, DO low, then ISO high with DO and DOB both at 0.6 V, both at
* mid-rail, and complementary.
Vdo dosrc 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 400n 0 400.2n 0.6 600n 0.6 600.2n {vdd/2} 800n {vdd/2} 800.2n {vdd})
Vdob dobsrc 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0.6 600n 0.6 600.2n {vdd/2} 800n {vdd/2} 800.2n 0)
Viso isosrc 0 pwl(0 0 400n 0 400.2n {vddl})
Rdo dosrc do 1k
Rdob dobsrc dob 1k
Riso isosrc iso 1k

* device under test and its load
Xdut do dob iso q vddl vss apurel_ls
Xload q vss vss vload vload qb sky130_fd_sc_hd__inv_2
Cq q 0 5f

.save i(vvddl) v(q)
* Gear integration, because the trapezoidal rule rings on the idle nodes at the nA scale
.option method=gear
.tran 0.1n 1000n 0 1n

.control
set num_threads=1
run

* mean supply current over the end of each step
meas tran i_high avg i(vvddl) from=150n to=195n
meas tran i_low avg i(vvddl) from=350n to=395n
meas tran i_iso_06 avg i(vvddl) from=550n to=595n
meas tran i_iso_mid avg i(vvddl) from=750n to=795n
meas tran i_iso_data avg i(vvddl) from=950n to=995n
meas tran q_high find v(q) at=190n
meas tran q_iso find v(q) at=990n

let i_ls_static_high_na = -i_high*1e9
let i_ls_static_low_na = -i_low*1e9
let i_iso_a = -i_iso_06*1e9
let i_iso_b = -i_iso_mid*1e9
let i_iso_c = -i_iso_data*1e9
let i_ls_iso_na = max(max(i_iso_a, i_iso_b), i_iso_c)
let i_ls_static_na = max(max(i_ls_static_high_na, i_ls_static_low_na), i_ls_iso_na)
let q_iso_mv = q_iso*1e3
echo "i_ls_static_na = $&i_ls_static_na"
echo "i_ls_static_high_na = $&i_ls_static_high_na"
echo "i_ls_static_low_na = $&i_ls_static_low_na"
echo "i_ls_iso_na = $&i_ls_iso_na"
echo "i_ls_iso_06_na = $&i_iso_a"
echo "i_ls_iso_mid_na = $&i_iso_b"
echo "i_ls_iso_data_na = $&i_iso_c"
echo "q_iso_mv = $&q_iso_mv"
.endc
.end
