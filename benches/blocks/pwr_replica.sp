* Apurel clamp currents at the retention level

* supplies, VVDD held near its retention level from the bench
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
Vvvdd vvdd_source 0 0.62
Rvvdd vvdd_source vvdd 0.5
Vvref vref_source 0 1.22
Rvref vref_source vref 10k

* header off; clamp off for 3 us, then on
Vhdr hdr_source 0 {vddl}
Rhdr hdr_source hdr_off 1k
Vce ce_source 0 pwl(0 0 3u 0 3.01u {vddl})
Rce ce_source clamp_en 1k

Xdut vdda vvdd vref hdr_off clamp_en vddl 0 apurel_pwr

.option method=gear
.save i(Vvdda) i(Vvvdd)
.tran 10n 6u 0 50n

.control
set num_threads=1
run

* clamp off: VDDA feeds the header and the leakage replica, which sources into VVDD
meas tran q_vdda_off integ i(Vvdda) from=2u to=3u
meas tran q_vvdd_off integ i(Vvvdd) from=2u to=3u
let replica_in_na = -q_vdda_off/1e-6*1e9
let replica_out_na = q_vvdd_off/1e-6*1e9
let replica_overhead_na = replica_in_na - replica_out_na
echo "i_replica_na = $&replica_out_na"
echo "i_replica_overhead_na = $&replica_overhead_na"

* clamp on: the follower adds to VDDA and the discharge sinks from VVDD
meas tran q_vdda_on integ i(Vvdda) from=5u to=6u
meas tran q_vvdd_on integ i(Vvvdd) from=5u to=6u
let follower_na = -q_vdda_on/1e-6*1e9 - replica_in_na
let discharge_na = -q_vvdd_on/1e-6*1e9 + follower_na + replica_out_na
echo "i_follower_na = $&follower_na"
echo "i_discharge_na = $&discharge_na"
.endc
.end
