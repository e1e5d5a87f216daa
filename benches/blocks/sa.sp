* Apurel sense amplifier read

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vvdd vvdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0

* bitlines, precharged, one side drops by the split before SAE and stays there until SAE falls
Vbl blsrc 0 pwl(0 {vdd} 42n {vdd} 43.5n {vdd-0.1} 58.5n {vdd-0.1} 59.5n {vdd})
Vblb blbsrc 0 pwl(0 {vdd} 2n {vdd} 3.5n {vdd-0.1} 18.5n {vdd-0.1} 19.5n {vdd} 82n {vdd} 83.5n {vdd-0.1} 98.5n {vdd-0.1} 99.5n {vdd} 122n {vdd} 123.5n {vdd-0.1} 138.5n {vdd-0.1} 139.5n {vdd})
Rbl blsrc bl 1k
Rblb blbsrc blb 1k
Cbl bl 0 30f
Cblb blb 0 30f

* SAE from the ctrl driver, reads of 1, 0, 1 and 1, each held until well after DONE has fallen
Vsae saesrc 0 pwl(0 0 4n 0 4.2n {vdd} 18n {vdd} 18.2n 0 44n 0 44.2n {vdd} 58n {vdd} 58.2n 0 84n 0 84.2n {vdd} 98n {vdd} 98.2n 0 124n 0 124.2n {vdd} 138n {vdd} 138.2n 0)
Rsae saesrc sae 200

* completion node precharge from the ctrl, off while SAE is high
Vpu pusrc 0 pwl(0 0 4n 0 4.2n {vddl} 18n {vddl} 18.2n 0 44n 0 44.2n {vddl} 58n {vddl} 58.2n 0 84n 0 84.2n {vddl} 98n {vddl} 98.2n 0 124n 0 124.2n {vddl} 138n {vddl} 138.2n 0)
Rpu pusrc pu_gate 1k
XPU done pu_gate vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* The amplifier is the upper of a pair, with the lower one's entry already conducting. The
* node carries the wire and the NOR gate input of the ctrl.
XPAIR1 mid vvdd pair_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XPAIR2 pair_m vvdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
Cdone done 0 5f

* device under test with its level shifter and output load
Xdut bl blb sae do dob done mid vvdd vss apurel_sa
Xls do dob vss q vddl vss apurel_ls
Xload q vss vss vddl vddl qb sky130_fd_sc_hd__inv_2
Cq q 0 5f

.save v(sae) v(do) v(dob) v(q) v(vvdd) v(vddl) v(bl) v(blb) v(done) i(Vvdd) i(Vbl) i(Vblb) i(Vsae)
.tran 5p 165n 0 20p

.control
set num_threads=1
run
meas tran vsup find v(vvdd) at=1n
meas tran vl find v(vddl) at=1n
let lo = 0.1*vsup
let hi = 0.9*vsup
let mid = 0.5*vsup
let qmid = 0.5*vl

* read 0 at 44 ns, DOB rises and DO falls
meas tran t0a when v(sae)=mid rise=1 td=42n
meas tran t0b when v(do)=lo fall=1 td=42n
meas tran t0c when v(dob)=hi rise=1 td=42n

* read 1 at 84 ns
meas tran t1a when v(sae)=mid rise=1 td=82n
meas tran t1b when v(do)=hi rise=1 td=82n
meas tran t1c when v(dob)=lo fall=1 td=82n

* half-swing points and Q
meas tran h0b when v(do)=mid fall=1 td=42n
meas tran h0c when v(dob)=mid rise=1 td=42n
meas tran h1b when v(do)=mid rise=1 td=82n
meas tran h1c when v(dob)=mid fall=1 td=82n

* level shifter behind the SR latch
meas tran td0 when v(do)=mid fall=1 td=42n
meas tran tq0 when v(q)=qmid fall=1 td=42n
meas tran td1 when v(do)=mid rise=1 td=82n
meas tran tq1 when v(q)=qmid rise=1 td=82n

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

* DONE held high until the outputs split, then discharged
meas tran p0 when v(done)=qmid fall=1 td=42n
meas tran p1 when v(done)=qmid fall=1 td=82n
meas tran vdone_held0 min v(done) from=44.2n to=44.6n
meas tran vdone_held1 min v(done) from=84.2n to=84.6n
let t_done0 = (p0 - max(t0b, t0c))*1e9
let t_done1 = (p1 - max(t1b, t1c))*1e9
let t_done = min(t_done0, t_done1)
let v_done_held = min(vdone_held0, vdone_held1)
echo "t_done_after_split_ns = $&t_done"
echo "t_done_read0_ns = $&t_done0"
echo "t_done_read1_ns = $&t_done1"
echo "v_done_while_pending_v = $&v_done_held"

* Measure the charge from VVDD over 40 ns of a read that flips DO and DOB and of one that
* does not, and what the input pair takes from the bitlines and the amplifier from the SAE
* wire while SAE is high. The bitline charge returns when SAE falls.
meas tran q_vvdd0 integ i(Vvdd) from=43.9n to=83.9n
meas tran q_vvdd2 integ i(Vvdd) from=123.9n to=163.9n
meas tran q_kick0 integ i(Vbl) from=43.9n to=58n
meas tran q_kickb0 integ i(Vblb) from=43.9n to=58n
meas tran q_sae0 integ i(Vsae) from=43.9n to=58n
meas tran vbl_min min v(bl) from=44n to=58n
meas tran vblb_min min v(blb) from=44n to=58n
let q_read_fc = -q_vvdd0*1e15
let q_read_same_fc = -q_vvdd2*1e15
let q_kick_fc = -(q_kick0 + q_kickb0)*1e15
let q_sae_fc = -q_sae0*1e15
echo "q_read_fc = $&q_read_fc"
echo "q_read_same_fc = $&q_read_same_fc"
echo "q_kick_fc = $&q_kick_fc"
echo "q_sae_fc = $&q_sae_fc"
.endc
.end
