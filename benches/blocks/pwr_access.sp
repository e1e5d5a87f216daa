* Apurel VVDD droop and refill per access

* supplies through a small series resistance
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 0.5
Vvddl vddl_source 0 {vddl}
Rvddl vddl_source vddl 0.5
Vvref vref_source 0 1.22
Rvref vref_source vref 10k

* header on and clamp off, as in an access cycle
Vhdr hdr_source 0 0
Rhdr hdr_source hdr_off 1k
Vce ce_source 0 0
Rce ce_source clamp_en 1k

Xdut vdda vvdd vref hdr_off clamp_en vddl 0 apurel_pwr

* Draw the charge of one access from VVDD at each of three clock edges 50 ns apart. The
* access takes q_access over 12 ns, most of it in the first 5 ns after WL and SAE rise.
.param q_access=2.5p
.param i_peak={q_access/6.375n}
Iaccess vvdd 0 pwl(0 0 100n 0 101n {i_peak} 105n {i_peak} 107n {0.25*i_peak} 112n 0 150n 0 151n {i_peak} 155n {i_peak} 157n {0.25*i_peak} 162n 0 200n 0 201n {i_peak} 205n {i_peak} 207n {0.25*i_peak} 212n 0)

.save v(vvdd) v(vdda) i(Vvdda)
.tran 0.1n 250n 0 0.5n

.control
set num_threads=1
run

* droop of the third access and what is left at the next edge
meas tran v_before find v(vvdd) at=200n
meas tran v_min min v(vvdd) from=200n to=250n
meas tran v_next find v(vvdd) at=250n
meas tran va_next find v(vdda) at=250n
let droop_mv = (v_before - v_min)*1e3
let refill_left_mv = (va_next - v_next)*1e3
echo "droop_mv = $&droop_mv"
echo "refill_left_mv = $&refill_left_mv"

* charge that the header passes in one cycle, which is the access charge once settled
meas tran q_header integ i(Vvdda) from=200n to=250n
let q_header_pc = -q_header*1e12
echo "q_header_pc = $&q_header_pc"
.endc
.end
