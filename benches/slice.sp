Apurel one-column slice
* One column of the macro with the real control block, row decoder, column, sense amplifier
* and level shifter. The other fifteen columns and rows are gate and wire
* loads. Row 3 starts at 0 and row 6 at 1, so that both writes flip their cell.
.include $ROOT/build/logic/bench_cells.spice

* supplies
Vvvdd VVDD 0 {vdd}
Vvddl VDDL 0 {vddl}

* cycles of 50 ns: write 1 to row 3, write 0 to row 6, read row 3, read row 6
Vacc acc_s 0 pwl(0 0 20n 0 20.2n {vddl} 45n {vddl} 45.2n 0 70n 0 70.2n {vddl} 95n {vddl} 95.2n 0 120n 0 120.2n {vddl} 145n {vddl} 145.2n 0 170n 0 170.2n {vddl} 195n {vddl} 195.2n 0)
Vpa3 pa3_s 0 pwl(0 0 7.4n 0 7.6n {vddl} 57.4n {vddl} 57.6n 0 107.4n 0 107.6n {vddl} 157.4n {vddl} 157.6n 0)
Vpa2 pa2_s 0 pwl(0 0 57.4n 0 57.6n {vddl} 107.4n {vddl} 107.6n 0 157.4n 0 157.6n {vddl})
Vpb0 pb0_s 0 pwl(0 0 7.4n 0 7.6n {vddl} 57.4n {vddl} 57.6n 0 107.4n 0 107.6n {vddl} 157.4n {vddl} 157.6n 0)
Vpb1 pb1_s 0 pwl(0 0 57.4n 0 57.6n {vddl} 107.4n {vddl} 107.6n 0 157.4n 0 157.6n {vddl})
Vwel wel_s 0 pwl(0 0 7.4n 0 7.6n {vddl} 107.4n {vddl} 107.6n 0)
Vwclk wclk_s 0 pwl(0 0 20n 0 20.2n {vddl} 45n {vddl} 45.2n 0 70n 0 70.2n {vddl} 95n {vddl} 95.2n 0)
Vd d_s 0 pwl(0 0 7.4n 0 7.6n {vddl} 57.4n {vddl} 57.6n 0)
Xb1 acc_s 0 0 VDDL VDDL ACC sky130_fd_sc_hd__buf_2
Xb2 pa3_s 0 0 VDDL VDDL PA3 sky130_fd_sc_hd__buf_2
Xb3 pa2_s 0 0 VDDL VDDL PA2 sky130_fd_sc_hd__buf_2
Xb4 pb0_s 0 0 VDDL VDDL PB0 sky130_fd_sc_hd__buf_2
Xb5 pb1_s 0 0 VDDL VDDL PB1 sky130_fd_sc_hd__buf_2
Xb6 wel_s 0 0 VDDL VDDL WEL sky130_fd_sc_hd__buf_2
Xb7 d_s 0 0 VDDL VDDL D0 sky130_fd_sc_hd__buf_2
Xb8 0 0 0 VDDL VDDL PA0 sky130_fd_sc_hd__buf_2
Xb9 0 0 0 VDDL VDDL PA1 sky130_fd_sc_hd__buf_2
Xb10 0 0 0 VDDL VDDL PB2 sky130_fd_sc_hd__buf_2
Xb11 0 0 0 VDDL VDDL PB3 sky130_fd_sc_hd__buf_2
Xb12 wclk_s 0 0 VDDL VDDL WCLK sky130_fd_sc_hd__buf_2

* control and row decoder
* The other seven completion nodes are held at VSS, as if their amplifiers had resolved.
Xctrl ACC WEL VDDL DONE0 0 0 0 0 0 0 0 ACT RD WR WDE SAE PCH_B STOP RWL REN RWLL RWLG_B WCLK 0 DHOLD DHOLD_B VVDD VDDL 0 apurel_ctrl
Xrow PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR STOP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 RWL REN RWLL RWLG_B VVDD VDDL 0 apurel_rowdec

* the column
XC0 BL BLB WL0 EN0 VVDD 0 apurel_bit
XC1 BL BLB WL1 EN1 VVDD 0 apurel_bit
XC2 BL BLB WL2 EN2 VVDD 0 apurel_bit
XC3 BL BLB WL3 EN3 VVDD 0 apurel_bit
XC4 BL BLB WL4 EN4 VVDD 0 apurel_bit
XC5 BL BLB WL5 EN5 VVDD 0 apurel_bit
XC6 BL BLB WL6 EN6 VVDD 0 apurel_bit
XC7 BL BLB WL7 EN7 VVDD 0 apurel_bit
XC8 BL BLB WL8 EN8 VVDD 0 apurel_bit
XC9 BL BLB WL9 EN9 VVDD 0 apurel_bit
XC10 BL BLB WL10 EN10 VVDD 0 apurel_bit
XC11 BL BLB WL11 EN11 VVDD 0 apurel_bit
XC12 BL BLB WL12 EN12 VVDD 0 apurel_bit
XC13 BL BLB WL13 EN13 VVDD 0 apurel_bit
XC14 BL BLB WL14 EN14 VVDD 0 apurel_bit
XC15 BL BLB WL15 EN15 VVDD 0 apurel_bit
Xcol BL BLB PCH_B WDE D0 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Xsa BL BLB SAE DO DOB DONE0 0 VVDD 0 apurel_sa
Xls DO DOB 0 Q VDDL 0 apurel_ls
Xq Q 0 0 VDDL VDDL q_load sky130_fd_sc_hd__inv_2
Cq_wire Q 0 20f

* wires of apurel_wires
Cbl BL 0 8f
Cblb BLB 0 8f
Cwl3 WL3 0 11f
Cwl6 WL6 0 11f
Cen3 EN3 0 11f
Cen6 EN6 0 11f

* gates of the fifteen other cells on rows 3 and 6
XLWL3 0 WL3 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58 nf=1
XLWL6 0 WL6 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58 nf=1
XLEN3 0 EN3 0 0 sky130_fd_pr__nfet_01v8 w=50.4 l=0.15 as=14.62 ad=14.62 ps=101.4 pd=101.4 nf=1
XLEN6 0 EN6 0 0 sky130_fd_pr__nfet_01v8 w=50.4 l=0.15 as=14.62 ad=14.62 ps=101.4 pd=101.4 nf=1

* the other fifteen columns on SAE, PCH_B, WDE and the data latch enables
* A column's latch loads each enable with 0.93 fF at tt (charge of one edge).
CLSAE SAE 0 540f
CLPCH PCH_B 0 420f
CLWDE WDE 0 380f
CLHOLD DHOLD 0 14f
CLHOLDB DHOLD_B 0 14f

.ic v(xc3.q)=0 v(xc3.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
* The reads need the 0.1 ns step (0.2 ns moved the split at sf by 22 mV), and nothing that the
* figures read moves after Q is sampled at 215 ns, so the run ends there.
.tran 10p 215.2n 0 0.1n
.save v(VVDD) v(VDDL) v(SAE) v(BL) v(BLB) v(Q) v(xc3.q) v(xc3.qb) v(xc6.q) v(xc6.qb) v(WL3) v(WL6) v(RWL)
.control
set num_threads=1
run
let vv = v(VVDD)[0]
let halfa = vv/2
let halfl = v(VDDL)[0]/2

* written high nodes at the next rising edge
meas tran high3 find v(xc3.q) at=69.9n
meas tran low3 find v(xc3.qb) at=69.9n
meas tran high6 find v(xc6.qb) at=119.9n
meas tran low6 find v(xc6.q) at=119.9n
let write_high_pct = 100*min(high3, high6)/vv
let write_errors = (high3 lt low3) + (high6 lt low6)

* reads before the next rising edge
meas tran q3 find v(Q) at=165n
meas tran q6 find v(Q) at=215n
let read_errors = (q3 lt halfl) + (q6 gt halfl)
let errors = write_errors + read_errors

* write slack, WL fall less the flip of the cell's rising node
meas tran tflip3 when v(xc3.q)=halfa rise=1 from=20n to=70n
meas tran twl3 when v(WL3)=halfa fall=1 from=20n to=70n
meas tran tflip6 when v(xc6.qb)=halfa rise=1 from=70n to=120n
meas tran twl6 when v(WL6)=halfa fall=1 from=70n to=120n
let write_slack_ns = 1e9*min(twl3 - tflip3, twl6 - tflip6)

* split at SAE in each read
meas tran tsae3 when v(SAE)=halfa rise=1 from=120n to=170n
meas tran tsae6 when v(SAE)=halfa rise=1 from=170n to=215n
meas tran bl3 find v(BL) at=tsae3
meas tran blb3 find v(BLB) at=tsae3
meas tran bl6 find v(BL) at=tsae6
meas tran blb6 find v(BLB) at=tsae6
let split_mv = 1000*min(bl3 - blb3, blb6 - bl6)

echo "write_high_pct = $&write_high_pct"
echo "errors = $&errors"
echo "split_mv = $&split_mv"
echo "write_slack_ns = $&write_slack_ns"
.endc
.end
