* Apurel sense amplifier read

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vvdd vvdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0

* bitlines, precharged, one side drops by the split before SAE
Vbl blsrc 0 pwl(0 {vdd} 17n {vdd} 18.5n {vdd-0.1} 23n {vdd-0.1} 24n {vdd})
Vblb blbsrc 0 pwl(0 {vdd} 2n {vdd} 3.5n {vdd-0.1} 8n {vdd-0.1} 9n {vdd} 32n {vdd} 33.5n {vdd-0.1} 38n {vdd-0.1} 39n {vdd})
Rbl blsrc bl 1k
Rblb blbsrc blb 1k
Cbl bl 0 30f
Cblb blb 0 30f

* SAE from the ctrl driver, reads of 1, 0 and 1
Vsae saesrc 0 pwl(0 0 4n 0 4.2n {vdd} 7n {vdd} 7.2n 0 19n 0 19.2n {vdd} 22n {vdd} 22.2n 0 34n 0 34.2n {vdd} 37n {vdd} 37.2n 0)
Rsae saesrc sae 200

* device under test with its level shifter and output load
Xdut bl blb sae do dob vvdd vss apurel_sa
Xls do dob vss q vddl vss apurel_ls
Xload q vss vss vddl vddl qb sky130_fd_sc_hd__inv_2
Cq q 0 5f

.save v(sae) v(do) v(dob) v(q) v(vvdd) v(vddl)
.tran 5p 40n 0 20p

.control
set num_threads=1
run
meas tran vsup find v(vvdd) at=1n
meas tran vl find v(vddl) at=1n
let lo = 0.1*vsup
let hi = 0.9*vsup
let mid = 0.5*vsup
let qmid = 0.5*vl

* read 0 at 19 ns, DOB rises and DO falls
meas tran t0a when v(sae)=mid rise=1 td=17n
meas tran t0b when v(do)=lo fall=1 td=17n
meas tran t0c when v(dob)=hi rise=1 td=17n

* read 1 at 34 ns
meas tran t1a when v(sae)=mid rise=1 td=32n
meas tran t1b when v(do)=hi rise=1 td=32n
meas tran t1c when v(dob)=lo fall=1 td=32n

* half-swing points and Q
meas tran h0b when v(do)=mid fall=1 td=17n
meas tran h0c when v(dob)=mid rise=1 td=17n
meas tran h1b when v(do)=mid rise=1 td=32n
meas tran h1c when v(dob)=mid fall=1 td=32n

* level shifter behind the SR latch
meas tran td0 when v(do)=mid fall=1 td=17n
meas tran tq0 when v(q)=qmid fall=1 td=17n
meas tran td1 when v(do)=mid rise=1 td=32n
meas tran tq1 when v(q)=qmid rise=1 td=32n

let t_read0 = (max(t0b, t0c) - t0a)*1e9
let t_read1 = (max(t1b, t1c) - t1a)*1e9
let t_sa = max(t_read0, t_read1)
let t_half = max(max(h0b, h0c) - t0a, max(h1b, h1c) - t1a)*1e9
let t_sae_q = max(tq0 - t0a, tq1 - t1a)*1e9
let t_ls_fall = (tq0 - td0)*1e9
let t_ls_rise = (tq1 - td1)*1e9
echo "t_sa_ns = $&t_sa"
echo "t_sa_read0_ns = $&t_read0"
echo "t_sa_read1_ns = $&t_read1"
echo "t_sa_half_ns = $&t_half"
echo "t_sae_q_ns = $&t_sae_q"
echo "t_ls_sa_fall_ns = $&t_ls_fall"
echo "t_ls_sa_rise_ns = $&t_ls_rise"
.endc
.end
