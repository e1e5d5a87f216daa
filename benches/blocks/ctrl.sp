Apurel access control read timing
* One read: ACC rises with WEL low, loads are 16 sense amplifier tails and 16 precharge
* columns as gate capacitance estimates on SAE and PCH_B.
Vvvdd VVDD 0 {vdd}
Vvddl VDDL 0 {vddl}
Vacc acc_source 0 pwl(0 0 5n 0 5.2n {vddl} 30n {vddl} 30.2n 0)
Vwel wel_source 0 0
Racc acc_source ACC 500
Rwel wel_source WEL 500
Xdut ACC WEL ACT RD WR WDE SAE PCH_B VVDD VDDL 0 apurel_ctrl
Csae SAE 0 580f
Cpch PCH_B 0 450f
Cact ACT 0 80f
Crd RD 0 80f
Cwr WR 0 40f
Cwde WDE 0 290f
.tran 10p 60n 0 0.1n
.save v(VVDD) v(VDDL) v(ACC) v(ACT) v(SAE) v(PCH_B) v(xdut.RBL) v(xdut.rwl) v(xdut.ren) v(xdut.rinv) v(xdut.rdet) v(xdut.dset) v(xdut.done)
.control
set num_threads=1
run
let half = v(VVDD)[0]/2
let halfl = v(VDDL)[0]/2
meas tran rbl_min min v(xdut.RBL) from=5n to=40n
meas tran rwl_max max v(xdut.rwl) from=5n to=40n
meas tran ren_min min v(xdut.ren) from=5n to=40n
meas tran rinv_max max v(xdut.rinv) from=5n to=40n
meas tran sae_max max v(SAE) from=5n to=40n
meas tran act_max max v(ACT) from=5n to=40n
meas tran pchb_max max v(PCH_B) from=5n to=40n
echo "rbl_min_v = $&rbl_min"
echo "rwl_max_v = $&rwl_max"
echo "ren_min_v = $&ren_min"
echo "rinv_max_v = $&rinv_max"
echo "sae_max_v = $&sae_max"
echo "act_max_v = $&act_max"
echo "pchb_max_v = $&pchb_max"
.endc
.end
