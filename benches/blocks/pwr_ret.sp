* Apurel header leakage in retention

* supplies, VVDD held at its retention level from the bench
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
Vvvdd vvdd_source 0 0.6
Rvvdd vvdd_source vvdd 0.5
Vvref vref_source 0 1.22
Rvref vref_source vref 10k

* header off with its gate at VDDL, clamp off so that VDDA feeds only the header
Vhdr hdr_source 0 {vddl}
Rhdr hdr_source hdr_off 1k
Vce ce_source 0 0
Rce ce_source clamp_en 1k

Xdut vdda vvdd vref hdr_off clamp_en vddl 0 apurel_pwr

.option method=gear
.save i(Vvdda) i(Vvddl) i(Vvvdd)
.tran 10n 3u 0 50n

.control
set num_threads=1
run

* average the supply currents over the last microsecond
meas tran q_vdda integ i(Vvdda) from=2u to=3u
meas tran q_vddl integ i(Vvddl) from=2u to=3u
let i_header_na = -q_vdda/1e-6*1e9
let i_vddl_na = -q_vddl/1e-6*1e9
echo "i_header_ret_na = $&i_header_na"
echo "i_vddl_ret_na = $&i_vddl_na"
.endc
.end
