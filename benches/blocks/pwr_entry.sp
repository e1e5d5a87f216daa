* Apurel retention entry with the decap switched off

* supplies through a small series resistance
Vvdda vdda_source 0 {vdd}
Rvdda vdda_source vdda 0.5
Vvddl vddl_source 0 {vddl}
Rvddl vddl_source vddl 0.5
Vvref vref_source 0 1.22
Rvref vref_source vref 10k

* entry sequence one cycle apart, clamp first and then the header
Vce ce_source 0 pwl(0 0 100n 0 100.2n {vddl})
Rce ce_source clamp_en 1k
Vhdr hdr_source 0 pwl(0 0 150n 0 150.2n {vddl})
Rhdr hdr_source hdr_off 1k

Xdut vdda vvdd vref hdr_off clamp_en vddl 0 apurel_pwr

* rest of the VVDD domain: leakage of 300 um of off nfet and 20 pF of junctions and wires
Xleak vvdd 0 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 as=87 ad=87 ps=600 pd=600 nf=1
Cdomain vvdd 0 20p

.option method=gear
.save v(vvdd)
.tran 10n 1m 0 2u

.control
set num_threads=1
run

* VVDD at the end, and when it first comes within 20 mV of that level
meas tran v_ret_v find v(vvdd) at=1m
let v_near = v_ret_v + 0.02
meas tran t_near when v(vvdd)=v_near fall=1
let t_settle_us = t_near*1e6
echo "t_settle_us = $&t_settle_us"
.endc
.end
