* Apurel sense amplifier leakage in retention

* supplies, VVDD at its retention level
Vvdd vvdd 0 0.6
Vss vss 0 0

* bitlines held at VVDD by the precharge, SAE low
Vbl blsrc 0 0.6
Rbl blsrc bl 1k
Rblb blsrc blb 1k
Vsae saesrc 0 0
Rsae saesrc sae 200

* one amplifier for each stored output value, its completion node precharged to VDDL
Vvddl vddl 0 1.89
Xone bl blb sae do1 dob1 vddl 0 vvdd vss apurel_sa
Xzero bl blb sae do0 dob0 vddl 0 vvdd vss apurel_sa

* Set the two output latches opposite ways.
.ic v(do1)=0.6 v(dob1)=0 v(do0)=0 v(dob0)=0.6

.option method=gear
.save i(Vvdd) i(Vvddl)
.tran 10n 3u 0 50n

.control
set num_threads=1
run

* average over the last microsecond, per amplifier
meas tran q_vvdd integ i(Vvdd) from=2u to=3u
let i_sa_ret_na = -q_vvdd/1e-6*1e9/2
echo "i_sa_ret_na = $&i_sa_ret_na"
meas tran q_vddl integ i(Vvddl) from=2u to=3u
let i_sa_ret_vddl_na = -q_vddl/1e-6*1e9/2
echo "i_sa_ret_vddl_na = $&i_sa_ret_vddl_na"
.endc
.end
