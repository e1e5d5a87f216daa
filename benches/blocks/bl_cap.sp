* Apurel bitline capacitance

* supplies
Vvdd vvdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0

* read state, precharge off, no write, SAE low
Vpch pch_b 0 {vdd}
Vwde wde 0 0
Vd d 0 0
Vhold hold 0 0
Vhold_b hold_b 0 {vddl}
Vsae sae 0 0
Vwl wl 0 0
Ven en 0 0

* BL swept 100 mV under VVDD and back, BLB held between
Vbl bl 0 pwl(0 {vdd-0.1} 2n {vdd-0.1} 3n {vdd} 5n {vdd} 6n {vdd-0.1})
Vblb blb 0 {vdd-0.05}

* one column: 16 cells, periphery, amplifier and wire estimate
Xbit0 bl blb wl en vvdd vss apurel_bit
Xbit1 bl blb wl en vvdd vss apurel_bit
Xbit2 bl blb wl en vvdd vss apurel_bit
Xbit3 bl blb wl en vvdd vss apurel_bit
Xbit4 bl blb wl en vvdd vss apurel_bit
Xbit5 bl blb wl en vvdd vss apurel_bit
Xbit6 bl blb wl en vvdd vss apurel_bit
Xbit7 bl blb wl en vvdd vss apurel_bit
Xbit8 bl blb wl en vvdd vss apurel_bit
Xbit9 bl blb wl en vvdd vss apurel_bit
Xbit10 bl blb wl en vvdd vss apurel_bit
Xbit11 bl blb wl en vvdd vss apurel_bit
Xbit12 bl blb wl en vvdd vss apurel_bit
Xbit13 bl blb wl en vvdd vss apurel_bit
Xbit14 bl blb wl en vvdd vss apurel_bit
Xbit15 bl blb wl en vvdd vss apurel_bit
Xcol bl blb pch_b wde d hold hold_b vvdd vddl vss apurel_col
Xsa bl blb sae do dob ct 0 vvdd vss apurel_sa
Cct ct 0 5f
Xwires bl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss apurel_wires

* the amplifier alone on a second pair, swept the same way
Vbla bla 0 pwl(0 {vdd-0.1} 2n {vdd-0.1} 3n {vdd} 5n {vdd} 6n {vdd-0.1})
Vblba blba 0 {vdd-0.05}
Xsa_alone bla blba sae doa doba cta 0 vvdd vss apurel_sa
Ccta cta 0 5f

* Store 1 in the even cells and 0 in the odd ones. Without a start value the operating
* point can leave a cell at its metastable point.
.ic v(xbit0.q)=0 v(xbit1.qb)=0 v(xbit2.q)=0 v(xbit3.qb)=0 v(xbit4.q)=0 v(xbit5.qb)=0
.ic v(xbit6.q)=0 v(xbit7.qb)=0 v(xbit8.q)=0 v(xbit9.qb)=0 v(xbit10.q)=0 v(xbit11.qb)=0
.ic v(xbit12.q)=0 v(xbit13.qb)=0 v(xbit14.q)=0 v(xbit15.qb)=0

.save v(bl) i(Vbl) i(Vbla) v(xsa.tail) v(xsa_alone.tail)
.tran 5p 8n 0 20p

.control
set num_threads=1
run

* Take the charge into BL over two windows of equal length, one around the rise and one
* around the fall. Their difference is twice the charge of the 100 mV swing, and the
* leakage, the same in both, cancels.
meas tran q_rise integ i(Vbl) from=1.5n to=4.5n
meas tran q_fall integ i(Vbl) from=4.5n to=7.5n
meas tran qa_rise integ i(Vbla) from=1.5n to=4.5n
meas tran qa_fall integ i(Vbla) from=4.5n to=7.5n

* capacitances in fF
let bl_cap_ff = -(q_rise - q_fall)/(2*0.1)*1e15
let sa_input_ff = -(qa_rise - qa_fall)/(2*0.1)*1e15
let bl_load_ff = bl_cap_ff - sa_input_ff
echo "bl_cap_ff = $&bl_cap_ff"
echo "sa_input_ff = $&sa_input_ff"
echo "bl_load_ff = $&bl_load_ff"
.endc
.end
