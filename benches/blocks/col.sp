* Apurel column write and precharge

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vvdd vvdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0

* Three writes: 1 to set the cell, then 0 (BL pulled) and 1 (BLB pulled), each followed by
* a precharge. The data latch is closed around each write, and D is turned over from the start
* of the second write until the latch opens after it.
Vpch pchsrc 0 pwl(0 0 3n 0 3.2n {vdd} 8n {vdd} 8.2n 0 18n 0 18.2n {vdd} 23n {vdd} 23.2n 0 33n 0 33.2n {vdd} 38n {vdd} 38.2n 0)
Vwde wdesrc 0 pwl(0 0 4n 0 4.2n {vddl} 7.5n {vddl} 7.7n 0 19n 0 19.2n {vddl} 22.5n {vddl} 22.7n 0 34n 0 34.2n {vddl} 37.5n {vddl} 37.7n 0)
Vwl wlsrc 0 pwl(0 0 4n 0 4.2n {vdd} 7n {vdd} 7.2n 0 19n 0 19.2n {vdd} 22n {vdd} 22.2n 0 34n 0 34.2n {vdd} 37n {vdd} 37.2n 0)
Vhold holdsrc 0 pwl(0 0 3n 0 3.2n {vddl} 8n {vddl} 8.2n 0 18n 0 18.2n {vddl} 23n {vddl} 23.2n 0 33n 0 33.2n {vddl} 38n {vddl} 38.2n 0)
Vhold_b holdbsrc 0 pwl(0 {vddl} 3n {vddl} 3.2n 0 8n 0 8.2n {vddl} 18n {vddl} 18.2n 0 23n 0 23.2n {vddl} 33n {vddl} 33.2n 0 38n 0 38.2n {vddl})
Vd dsrc 0 pwl(0 {vddl} 12n {vddl} 12.2n 0 19.5n 0 19.7n {vddl} 24n {vddl} 24.2n 0 30n 0 30.2n {vddl})
Rpch pchsrc pch_b 200
Rwde wdesrc wde 200
Rwl wlsrc wl 500
Rhold holdsrc hold 200
Rhold_b holdbsrc hold_b 200
Xdbuf dsrc vss vss vddl vddl d sky130_fd_sc_hd__buf_2

* bitlines of 30 fF with one cell, EN high for a write
Cbl bl 0 30f
Cblb blb 0 30f
Xcell bl blb wl vvdd vvdd vss apurel_bit
Xdut bl blb pch_b wde d hold hold_b vvdd vddl vss apurel_col

.save v(bl) v(blb) v(wde) v(pch_b) v(xcell.q) v(vvdd)
.tran 5p 48n 0 20p

.control
set num_threads=1
run
meas tran vsup find v(vvdd) at=1n
let mid = 0.5*vsup
let low = 0.1*vsup
let high = 0.95*vsup

* write 0, BL pulled low
meas tran tw0a when v(wde)=mid rise=1 td=18n
meas tran tw0b when v(bl)=low fall=1 td=18n
meas tran q0 find v(xcell.q) at=32n

* write 1, BLB pulled low
meas tran tw1a when v(wde)=mid rise=1 td=33n
meas tran tw1b when v(blb)=low fall=1 td=33n
meas tran q1 find v(xcell.q) at=47n

* precharge after each write
meas tran tp0a when v(pch_b)=mid fall=1 td=22n
meas tran tp0b when v(bl)=high rise=1 td=22n
meas tran tp1a when v(pch_b)=mid fall=1 td=37n
meas tran tp1b when v(blb)=high rise=1 td=37n
meas tran dv0 find v(bl) at=28.2n
meas tran dv1 find v(blb) at=43.2n

let t_write_ns = max(tw0b - tw0a, tw1b - tw1a)*1e9
let t_precharge_ns = max(tp0b - tp0a, tp1b - tp1a)*1e9
let v_short_mv = (vsup - min(dv0, dv1))*1e3
* the cell must hold the new data before the next write
let write_errors = 0
if q0 > mid
  let write_errors = write_errors + 1
end
if q1 < mid
  let write_errors = write_errors + 1
end
echo "t_write_ns = $&t_write_ns"
echo "t_precharge_ns = $&t_precharge_ns"
echo "v_precharge_short_mv = $&v_short_mv"
echo "write_errors = $&write_errors"
.endc
.end
