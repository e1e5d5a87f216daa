Apurel one-column slice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vvvdd VVDD 0 {vdd}
Vvddl VDDL 0 {vddl}
* cycle 50 ns: ACC high 25 ns from t=20n+50k; address and data set 12.5 ns before
Vacc acc_s 0 pwl(0 0 20n 0 20.2n {vddl} 45n {vddl} 45.2n 0 70n 0 70.2n {vddl} 95n {vddl} 95.2n 0 120n 0 120.2n {vddl} 145n {vddl} 145.2n 0 170n 0 170.2n {vddl} 195n {vddl} 195.2n 0)
* row 3 = PA3 PB0 ; row 6 = PA2 PB1
Vpa3 pa3_s 0 pwl(0 0 20.4n 0 20.6n {vddl} 70.4n {vddl} 70.6n 0 120.4n 0 120.6n {vddl} 170.4n {vddl} 170.6n 0)
Vpa2 pa2_s 0 pwl(0 0 70.4n 0 70.6n {vddl} 120.4n {vddl} 120.6n 0 170.4n 0 170.6n {vddl})
Vpb0 pb0_s 0 pwl(0 0 20.4n 0 20.6n {vddl} 70.4n {vddl} 70.6n 0 120.4n 0 120.6n {vddl} 170.4n {vddl} 170.6n 0)
Vpb1 pb1_s 0 pwl(0 0 70.4n 0 70.6n {vddl} 120.4n {vddl} 120.6n 0 170.4n 0 170.6n {vddl})
* write, write, read, read
Vwel wel_s 0 pwl(0 0 20.4n 0 20.6n {vddl} 120.4n {vddl} 120.6n 0)
* write 1 to row 3, 0 to row 6
Vdl dl_s 0 pwl(0 0 20.4n 0 20.6n {vddl} 70.4n {vddl} 70.6n 0)
Xb1 acc_s 0 0 VDDL VDDL ACC sky130_fd_sc_hd__buf_2
Xb2 pa3_s 0 0 VDDL VDDL PA3 sky130_fd_sc_hd__buf_2
Xb3 pa2_s 0 0 VDDL VDDL PA2 sky130_fd_sc_hd__buf_2
Xb4 pb0_s 0 0 VDDL VDDL PB0 sky130_fd_sc_hd__buf_2
Xb5 pb1_s 0 0 VDDL VDDL PB1 sky130_fd_sc_hd__buf_2
Xb6 wel_s 0 0 VDDL VDDL WEL sky130_fd_sc_hd__buf_2
Xb7 dl_s 0 0 VDDL VDDL DL0 sky130_fd_sc_hd__buf_2
Rz0 PA0 0 1k
Rz1 PA1 0 1k
Rz2 PB2 0 1k
Rz3 PB3 0 1k
Xctrl ACC WEL ACT RD WR WDE SAE PCH_B VVDD VDDL 0 apurel_ctrl
Xrow PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 VVDD VDDL 0 apurel_rowdec
Xc0 BL BLB WL0 EN0 VVDD 0 apurel_bit
Xc1 BL BLB WL1 EN1 VVDD 0 apurel_bit
Xc2 BL BLB WL2 EN2 VVDD 0 apurel_bit
Xc3 BL BLB WL3 EN3 VVDD 0 apurel_bit
Xc4 BL BLB WL4 EN4 VVDD 0 apurel_bit
Xc5 BL BLB WL5 EN5 VVDD 0 apurel_bit
Xc6 BL BLB WL6 EN6 VVDD 0 apurel_bit
Xc7 BL BLB WL7 EN7 VVDD 0 apurel_bit
Xc8 BL BLB WL8 EN8 VVDD 0 apurel_bit
Xc9 BL BLB WL9 EN9 VVDD 0 apurel_bit
Xc10 BL BLB WL10 EN10 VVDD 0 apurel_bit
Xc11 BL BLB WL11 EN11 VVDD 0 apurel_bit
Xc12 BL BLB WL12 EN12 VVDD 0 apurel_bit
Xc13 BL BLB WL13 EN13 VVDD 0 apurel_bit
Xc14 BL BLB WL14 EN14 VVDD 0 apurel_bit
Xc15 BL BLB WL15 EN15 VVDD 0 apurel_bit
Cbl BL 0 8f
Cblb BLB 0 8f
Cwl3 WL3 0 40f
Cwl6 WL6 0 40f
Cen3 EN3 0 40f
Cen6 EN6 0 40f
Xcol BL BLB PCH_B WDE DL0 VVDD VDDL 0 apurel_col
Xsa BL BLB SAE DO DOB VVDD 0 apurel_sa
Xls DO DOB 0 Q VDDL 0 apurel_ls
Xq Q 0 0 VDDL VDDL qb sky130_fd_sc_hd__inv_1
Csae SAE 0 540f
Cpch PCH_B 0 420f
Cwde WDE 0 270f
.tran 10p 220n 0 0.1n
.save i(Vvvdd) i(Vvddl) v(VVDD) v(VDDL) v(ACC) v(ACT) v(SAE) v(PCH_B) v(WDE) v(WL3) v(EN3) v(WL6) v(BL) v(BLB) v(DO) v(DOB) v(Q) v(xc3.q) v(xc3.qb) v(xc6.q) v(xc6.qb) v(xctrl.RBL) v(xctrl.done)
.control
set num_threads=1
run
meas tran q3_w find v(xc3.q) at=65n
meas tran q6_w find v(xc6.q) at=115n
meas tran q_r3 find v(Q) at=165n
meas tran q_r6 find v(Q) at=215n
meas tran wl3_max max v(WL3) from=20n to=60n
meas tran split_r3 find v(BLB) when v(SAE)=0.4 rise=3
meas tran bl_r3 find v(BL) when v(SAE)=0.4 rise=3
meas tran i_acc_w avg i(Vvvdd) from=35n to=44n
meas tran i_idle avg i(Vvvdd) from=50n to=68n
meas tran i_acc_r avg i(Vvvdd) from=135n to=144n
meas tran i_idle_r avg i(Vvvdd) from=150n to=168n
meas tran il_acc_w avg i(Vvddl) from=35n to=44n
meas tran il_idle avg i(Vvddl) from=50n to=68n
echo "i_after_write_ua = $&i_acc_w"
echo "i_idle_ua = $&i_idle"
echo "i_after_read_ua = $&i_acc_r"
echo "i_idle_read_ua = $&i_idle_r"
echo "il_after_write = $&il_acc_w"
echo "il_idle = $&il_idle"
echo "q3_after_write_v = $&q3_w"
echo "q6_after_write_v = $&q6_w"
echo "q_read3_v = $&q_r3"
echo "q_read6_v = $&q_r6"
echo "wl3_max_v = $&wl3_max"
wrdata slice_waves.txt v(ACC) v(ACT) v(SAE) v(PCH_B) v(WDE) v(WL3) v(EN3) v(BL) v(BLB) v(DO) v(DOB) v(Q) v(xc3.q) v(xc3.qb) v(xctrl.RBL) v(xctrl.done)
.endc
.end
