Apurel access control read timing
* One read: ACC rises with WEL low. Loads are 16 sense amplifier tails and 16 precharge
* columns as gate capacitance estimates on SAE and PCH_B. The eight completion nodes are
* joined and discharged by an nfet on SAE, as if every amplifier resolved as SAE rises.
Vvvdd VVDD 0 {vdd}
Vvddl VDDL 0 {vddl}
Vacc acc_source 0 pwl(0 0 5n 0 5.2n {vddl} 30n {vddl} 30.2n 0)
Vwel wel_source 0 0
Racc acc_source ACC 500
Rwel wel_source WEL 500
Xdut ACC WEL VDDL done done done done done done done done ACT RD WR WDE SAE PCH_B STOP RWL REN RWLL RWLG_B 0 0 DHOLD DHOLD_B VVDD VDDL 0 apurel_ctrl

* row decoder with no row selected, for the replica row
Xrow 0 0 0 0 0 0 0 0 ACT RD WR STOP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 RWL REN RWLL RWLG_B VVDD VDDL 0 apurel_rowdec
Xresolve done SAE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
Csae SAE 0 290f
Cpch PCH_B 0 450f
Cwde WDE 0 290f
.tran 10p 60n 0 0.1n
.save v(VVDD) v(VDDL) v(ACC) v(ACT) v(SAE) v(PCH_B) v(RWL) v(xdut.RBL) v(REN) v(xdut.rdn) v(xdut.fired) v(xdut.busy)
.control
set num_threads=1
run
let half = v(VVDD)[0]/2
let halfl = v(VDDL)[0]/2

* replica timing from the ACC edge
meas tran t_acc when v(ACC)=halfl rise=1
meas tran t_rwl when v(RWL)=half rise=1
meas tran t_fired when v(xdut.fired)=halfl rise=1 from=5n
meas tran t_sae when v(SAE)=half rise=1
meas tran t_end when v(xdut.busy)=halfl fall=1 from=6n
meas tran rbl_fired find v(xdut.RBL) at=t_fired
meas tran act_max max v(ACT) from=31n to=60n
let t_rwl_ns = (t_rwl - t_acc)*1e9
let t_fired_ns = (t_fired - t_acc)*1e9
let t_sae_ns = (t_sae - t_acc)*1e9
let t_end_ns = (t_end - t_acc)*1e9
echo "t_rwl_ns = $&t_rwl_ns"
echo "t_fired_ns = $&t_fired_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "t_end_ns = $&t_end_ns"
echo "rbl_at_fired_v = $&rbl_fired"
echo "act_after_acc_fall_v = $&act_max"
.endc
.end
