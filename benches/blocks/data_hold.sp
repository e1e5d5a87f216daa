Apurel data latch hold and setup
* Typed out by scripts/data_timing.py; edit the script, not this file.
.include $ROOT/build/logic/apurel_logic.spice
.include $ROOT/build/logic/bench_cells.spice

* supplies
Vvddl VDDL 0 {vddl}
Vvvdd VVDD 0 {vdd}
Vbench bench 0 {vddl}

* inputs through kit buffers
Vclk clk_source 0 pwl(0 0 20n {0.0*vddl} 20.2n {1*vddl} 35n {1*vddl} 35.2n {0*vddl} 50n {0*vddl} 50.2n {1*vddl} 65n {1*vddl} 65.2n {0*vddl} 80n {0*vddl} 80.2n {1*vddl} 95n {1*vddl} 95.2n {0*vddl} 110n {0*vddl} 110.2n {1*vddl} 125n {1*vddl} 125.2n {0*vddl} 140n {0*vddl} 140.2n {1*vddl} 155n {1*vddl} 155.2n {0*vddl} 170n {0*vddl} 170.2n {1*vddl} 185n {1*vddl} 185.2n {0*vddl} 200n {0*vddl} 200.2n {1*vddl} 215n {1*vddl} 215.2n {0*vddl} 230n {0*vddl} 230.2n {1*vddl} 245n {1*vddl} 245.2n {0*vddl} 260n {0*vddl} 260.2n {1*vddl} 275n {1*vddl} 275.2n {0*vddl} 290n {0*vddl} 290.2n {1*vddl} 305n {1*vddl} 305.2n {0*vddl} 320n {0*vddl} 320.2n {1*vddl} 335n {1*vddl} 335.2n {0*vddl} 350n {0*vddl} 350.2n {1*vddl} 365n {1*vddl} 365.2n {0*vddl} 380n {0*vddl} 380.2n {1*vddl} 395n {1*vddl} 395.2n {0*vddl} 410n {0*vddl} 410.2n {1*vddl} 425n {1*vddl} 425.2n {0*vddl} 440n {0*vddl} 440.2n {1*vddl} 455n {1*vddl} 455.2n {0*vddl} 470n {0*vddl} 470.2n {1*vddl} 485n {1*vddl} 485.2n {0*vddl} 500n {0*vddl} 500.2n {1*vddl} 515n {1*vddl} 515.2n {0*vddl} 530n {0*vddl} 530.2n {1*vddl} 545n {1*vddl} 545.2n {0*vddl} 560n {0*vddl} 560.2n {1*vddl} 575n {1*vddl} 575.2n {0*vddl} 590n {0*vddl} 590.2n {1*vddl} 605n {1*vddl} 605.2n {0*vddl} 620n {0*vddl} 620.2n {1*vddl} 635n {1*vddl} 635.2n {0*vddl} 650n {0*vddl} 650.2n {1*vddl} 665n {1*vddl} 665.2n {0*vddl} 680n {0*vddl} 680.2n {1*vddl} 695n {1*vddl} 695.2n {0*vddl} 710n {0*vddl} 710.2n {1*vddl} 725n {1*vddl} 725.2n {0*vddl} 740n {0*vddl} 740.2n {1*vddl} 755n {1*vddl} 755.2n {0*vddl})
Xbuffer_clk clk_source 0 0 bench bench CLK sky130_fd_sc_hd__buf_2
Vrst_n rst_n_source 0 pwl(0 0 42.5n {0.0*vddl} 42.7n {1*vddl})
Xbuffer_rst_n rst_n_source 0 0 bench bench RST_N sky130_fd_sc_hd__buf_2
Vcs cs_source 0 pwl(0 0 102.5n {0.0*vddl} 102.7n {1*vddl})
Xbuffer_cs cs_source 0 0 bench bench CS sky130_fd_sc_hd__buf_2
Vwe we_source 0 pwl(0 0 102.5n {0.0*vddl} 102.7n {1*vddl})
Xbuffer_we we_source 0 0 bench bench WE sky130_fd_sc_hd__buf_2
Vret ret_source 0 pwl(0 0)
Xbuffer_ret ret_source 0 0 bench bench RET sky130_fd_sc_hd__buf_2
Va0 a0_source 0 pwl(0 0)
Xbuffer_a0 a0_source 0 0 bench bench A0 sky130_fd_sc_hd__buf_2
Va1 a1_source 0 pwl(0 0)
Xbuffer_a1 a1_source 0 0 bench bench A1 sky130_fd_sc_hd__buf_2
Va2 a2_source 0 pwl(0 0)
Xbuffer_a2 a2_source 0 0 bench bench A2 sky130_fd_sc_hd__buf_2
Va3 a3_source 0 pwl(0 0)
Xbuffer_a3 a3_source 0 0 bench bench A3 sky130_fd_sc_hd__buf_2
Vd0 d0_source 0 pwl(0 0 110.2n {0.0*vddl} 110.4n {1*vddl} 140.2n {1*vddl} 140.4n {0*vddl} 170.3n {0*vddl} 170.5n {1*vddl} 200.3n {1*vddl} 200.5n {0*vddl} 230.4n {0*vddl} 230.6n {1*vddl} 260.4n {1*vddl} 260.6n {0*vddl} 290.5n {0*vddl} 290.7n {1*vddl} 320.5n {1*vddl} 320.7n {0*vddl} 350.6n {0*vddl} 350.8n {1*vddl} 380.6n {1*vddl} 380.8n {0*vddl} 410.8n {0*vddl} 411n {1*vddl} 440.8n {1*vddl} 441n {0*vddl} 471n {0*vddl} 471.2n {1*vddl} 501n {1*vddl} 501.2n {0*vddl} 522.5n {0*vddl} 522.7n {1*vddl} 529.7n {1*vddl} 529.9n {0*vddl} 559.7n {0*vddl} 559.9n {1*vddl} 589.8n {1*vddl} 590n {0*vddl} 619.8n {0*vddl} 620n {1*vddl} 649.9n {1*vddl} 650.1n {0*vddl} 679.9n {0*vddl} 680.1n {1*vddl} 710n {1*vddl} 710.2n {0*vddl} 740n {0*vddl} 740.2n {1*vddl})
Xbuffer_d0 d0_source 0 0 bench bench D0 sky130_fd_sc_hd__buf_2
Vd1 D1 0 0
Vd2 D2 0 0
Vd3 D3 0 0
Vd4 D4 0 0
Vd5 D5 0 0
Vd6 D6 0 0
Vd7 D7 0 0
Vd8 D8 0 0
Vd9 D9 0 0
Vd10 D10 0 0
Vd11 D11 0 0
Vd12 D12 0 0
Vd13 D13 0 0
Vd14 D14 0 0
Vd15 D15 0 0

* logic, control, rows and columns
Xlogic CLK RST_N CS WE A0 A1 A2 A3 RET ACC WCLK WEL PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 RDY ISO CLAMP_EN HDR_OFF VDDL 0 apurel_logic
Xctrl ACC WEL RST_N DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 ACT RD WR WDE SAE PCH_B STOP RWL REN RWLL RWLG_B WCLK ISO DHOLD DHOLD_B VVDD VDDL 0 apurel_ctrl
Xrow PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR STOP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 RWL REN RWLL RWLG_B VVDD VDDL 0 apurel_rowdec
Cwl0 WL0 0 45f
Cen0 EN0 0 60f
Cwl1 WL1 0 45f
Cen1 EN1 0 60f
Cwl2 WL2 0 45f
Cen2 EN2 0 60f
Cwl3 WL3 0 45f
Cen3 EN3 0 60f
Cwl4 WL4 0 45f
Cen4 EN4 0 60f
Cwl5 WL5 0 45f
Cen5 EN5 0 60f
Cwl6 WL6 0 45f
Cen6 EN6 0 60f
Cwl7 WL7 0 45f
Cen7 EN7 0 60f
Cwl8 WL8 0 45f
Cen8 EN8 0 60f
Cwl9 WL9 0 45f
Cen9 EN9 0 60f
Cwl10 WL10 0 45f
Cen10 EN10 0 60f
Cwl11 WL11 0 45f
Cen11 EN11 0 60f
Cwl12 WL12 0 45f
Cen12 EN12 0 60f
Cwl13 WL13 0 45f
Cen13 EN13 0 60f
Cwl14 WL14 0 45f
Cen14 EN14 0 60f
Cwl15 WL15 0 45f
Cen15 EN15 0 60f
Cdone0 DONE0 0 5f
Cdone1 DONE1 0 5f
Cdone2 DONE2 0 5f
Cdone3 DONE3 0 5f
Cdone4 DONE4 0 5f
Cdone5 DONE5 0 5f
Cdone6 DONE6 0 5f
Cdone7 DONE7 0 5f
Xcol0 BL0 BLB0 PCH_B WDE D0 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl0 BL0 0 40f
Cblb0 BLB0 0 40f
Xcol1 BL1 BLB1 PCH_B WDE D1 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl1 BL1 0 40f
Cblb1 BLB1 0 40f
Xcol2 BL2 BLB2 PCH_B WDE D2 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl2 BL2 0 40f
Cblb2 BLB2 0 40f
Xcol3 BL3 BLB3 PCH_B WDE D3 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl3 BL3 0 40f
Cblb3 BLB3 0 40f
Xcol4 BL4 BLB4 PCH_B WDE D4 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl4 BL4 0 40f
Cblb4 BLB4 0 40f
Xcol5 BL5 BLB5 PCH_B WDE D5 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl5 BL5 0 40f
Cblb5 BLB5 0 40f
Xcol6 BL6 BLB6 PCH_B WDE D6 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl6 BL6 0 40f
Cblb6 BLB6 0 40f
Xcol7 BL7 BLB7 PCH_B WDE D7 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl7 BL7 0 40f
Cblb7 BLB7 0 40f
Xcol8 BL8 BLB8 PCH_B WDE D8 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl8 BL8 0 40f
Cblb8 BLB8 0 40f
Xcol9 BL9 BLB9 PCH_B WDE D9 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl9 BL9 0 40f
Cblb9 BLB9 0 40f
Xcol10 BL10 BLB10 PCH_B WDE D10 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl10 BL10 0 40f
Cblb10 BLB10 0 40f
Xcol11 BL11 BLB11 PCH_B WDE D11 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl11 BL11 0 40f
Cblb11 BLB11 0 40f
Xcol12 BL12 BLB12 PCH_B WDE D12 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl12 BL12 0 40f
Cblb12 BLB12 0 40f
Xcol13 BL13 BLB13 PCH_B WDE D13 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl13 BL13 0 40f
Cblb13 BLB13 0 40f
Xcol14 BL14 BLB14 PCH_B WDE D14 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl14 BL14 0 40f
Cblb14 BLB14 0 40f
Xcol15 BL15 BLB15 PCH_B WDE D15 DHOLD DHOLD_B VVDD VDDL 0 apurel_col
Cbl15 BL15 0 40f
Cblb15 BLB15 0 40f

.tran 10p 775n 0 0.2n
.save v(CLK) v(WCLK) v(DHOLD) v(DHOLD_B) v(WDE) v(D0) v(xcol0.DL) v(VDDL)
.control
set num_threads=1
run
let halfl = v(VDDL)[0]/2
let hold_errors = 0
let setup_errors = 0
meas tran t_clk when v(CLK)=halfl rise=1 from=109n
meas tran t_hold_b when v(DHOLD_B)=halfl fall=1 from=109n
meas tran t_hold when v(DHOLD)=halfl rise=1 from=109n
let hold_b_ns = (t_hold_b - t_clk)*1e9
let hold_ns = (t_hold - t_clk)*1e9
echo "hold_b_ns = $&hold_b_ns"
echo "hold_ns = $&hold_ns"
meas tran dl_hold0 find v(xcol0.DL) at=122n
let wrong_hold0 = (dl_hold0 gt halfl) ne 0
echo "hold step 0.2 ns data 0: DL $&dl_hold0 V"
meas tran dl_hold1 find v(xcol0.DL) at=152n
let wrong_hold1 = (dl_hold1 gt halfl) ne 1
echo "hold step 0.2 ns data 1: DL $&dl_hold1 V"
meas tran dl_hold2 find v(xcol0.DL) at=182n
let wrong_hold2 = (dl_hold2 gt halfl) ne 0
echo "hold step 0.3 ns data 0: DL $&dl_hold2 V"
let hold_errors = hold_errors + wrong_hold2
meas tran dl_hold3 find v(xcol0.DL) at=212n
let wrong_hold3 = (dl_hold3 gt halfl) ne 1
echo "hold step 0.3 ns data 1: DL $&dl_hold3 V"
let hold_errors = hold_errors + wrong_hold3
meas tran dl_hold4 find v(xcol0.DL) at=242n
let wrong_hold4 = (dl_hold4 gt halfl) ne 0
echo "hold step 0.4 ns data 0: DL $&dl_hold4 V"
let hold_errors = hold_errors + wrong_hold4
meas tran dl_hold5 find v(xcol0.DL) at=272n
let wrong_hold5 = (dl_hold5 gt halfl) ne 1
echo "hold step 0.4 ns data 1: DL $&dl_hold5 V"
let hold_errors = hold_errors + wrong_hold5
meas tran dl_hold6 find v(xcol0.DL) at=302n
let wrong_hold6 = (dl_hold6 gt halfl) ne 0
echo "hold step 0.5 ns data 0: DL $&dl_hold6 V"
let hold_errors = hold_errors + wrong_hold6
meas tran dl_hold7 find v(xcol0.DL) at=332n
let wrong_hold7 = (dl_hold7 gt halfl) ne 1
echo "hold step 0.5 ns data 1: DL $&dl_hold7 V"
let hold_errors = hold_errors + wrong_hold7
meas tran dl_hold8 find v(xcol0.DL) at=362n
let wrong_hold8 = (dl_hold8 gt halfl) ne 0
echo "hold step 0.6 ns data 0: DL $&dl_hold8 V"
let hold_errors = hold_errors + wrong_hold8
meas tran dl_hold9 find v(xcol0.DL) at=392n
let wrong_hold9 = (dl_hold9 gt halfl) ne 1
echo "hold step 0.6 ns data 1: DL $&dl_hold9 V"
let hold_errors = hold_errors + wrong_hold9
meas tran dl_hold10 find v(xcol0.DL) at=422n
let wrong_hold10 = (dl_hold10 gt halfl) ne 0
echo "hold step 0.8 ns data 0: DL $&dl_hold10 V"
let hold_errors = hold_errors + wrong_hold10
meas tran dl_hold11 find v(xcol0.DL) at=452n
let wrong_hold11 = (dl_hold11 gt halfl) ne 1
echo "hold step 0.8 ns data 1: DL $&dl_hold11 V"
let hold_errors = hold_errors + wrong_hold11
meas tran dl_hold12 find v(xcol0.DL) at=482n
let wrong_hold12 = (dl_hold12 gt halfl) ne 0
echo "hold step 1.0 ns data 0: DL $&dl_hold12 V"
let hold_errors = hold_errors + wrong_hold12
meas tran dl_hold13 find v(xcol0.DL) at=512n
let wrong_hold13 = (dl_hold13 gt halfl) ne 1
echo "hold step 1.0 ns data 1: DL $&dl_hold13 V"
let hold_errors = hold_errors + wrong_hold13
meas tran dl_setup14 find v(xcol0.DL) at=542n
let wrong_setup14 = (dl_setup14 gt halfl) ne 0
echo "setup step 0.3 ns data 0: DL $&dl_setup14 V"
let setup_errors = setup_errors + wrong_setup14
meas tran dl_setup15 find v(xcol0.DL) at=572n
let wrong_setup15 = (dl_setup15 gt halfl) ne 1
echo "setup step 0.3 ns data 1: DL $&dl_setup15 V"
let setup_errors = setup_errors + wrong_setup15
meas tran dl_setup16 find v(xcol0.DL) at=602n
let wrong_setup16 = (dl_setup16 gt halfl) ne 0
echo "setup step 0.2 ns data 0: DL $&dl_setup16 V"
meas tran dl_setup17 find v(xcol0.DL) at=632n
let wrong_setup17 = (dl_setup17 gt halfl) ne 1
echo "setup step 0.2 ns data 1: DL $&dl_setup17 V"
meas tran dl_setup18 find v(xcol0.DL) at=662n
let wrong_setup18 = (dl_setup18 gt halfl) ne 0
echo "setup step 0.1 ns data 0: DL $&dl_setup18 V"
meas tran dl_setup19 find v(xcol0.DL) at=692n
let wrong_setup19 = (dl_setup19 gt halfl) ne 1
echo "setup step 0.1 ns data 1: DL $&dl_setup19 V"
meas tran dl_setup20 find v(xcol0.DL) at=722n
let wrong_setup20 = (dl_setup20 gt halfl) ne 0
echo "setup step 0.0 ns data 0: DL $&dl_setup20 V"
meas tran dl_setup21 find v(xcol0.DL) at=752n
let wrong_setup21 = (dl_setup21 gt halfl) ne 1
echo "setup step 0.0 ns data 1: DL $&dl_setup21 V"
echo "hold_errors = $&hold_errors"
echo "setup_errors = $&setup_errors"
.endc
.end
