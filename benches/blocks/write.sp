Apurel one-column write with the write replica
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies through a small series resistance
Vvvdd vvdd_s 0 {vdd}
Rvvdd vvdd_s VVDD 0.5
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s VDDL 0.5

* Three writes to row 3 at clock edges of 10, 60 and 110 ns: 0, 1, 0. Each access lifts PCH_B
* at +1 ns, WDE at +2 ns and the access request at +3 ns, which falls at +20 ns, then WDE at
* +21 ns and PCH_B at +22 ns.
Vpch pch_s 0 pwl(0 0 11n 0 11.2n {vddl} 32n {vddl} 32.2n 0 61n 0 61.2n {vddl} 82n {vddl} 82.2n 0 111n 0 111.2n {vddl} 132n {vddl} 132.2n 0)
Vwde wde_s 0 pwl(0 0 12n 0 12.2n {vddl} 31n {vddl} 31.2n 0 62n 0 62.2n {vddl} 81n {vddl} 81.2n 0 112n 0 112.2n {vddl} 131n {vddl} 131.2n 0)
Vact act_s 0 pwl(0 0 13n 0 13.2n {vddl} 30n {vddl} 30.2n 0 63n 0 63.2n {vddl} 80n {vddl} 80.2n 0 113n 0 113.2n {vddl} 130n {vddl} 130.2n 0)
Vdl dl_s 0 pwl(0 0 60.5n 0 60.7n {vddl} 110.5n {vddl} 110.7n 0)
Vwr wr_s 0 dc {vddl}
Vrd rd_s 0 dc 0
Vsel sel_s 0 dc {vddl}

* kit buffers
Xbpch pch_s 0 0 VDDL VDDL pch_h sky130_fd_sc_hd__buf_2
Xbwde wde_s 0 0 VDDL VDDL WDE sky130_fd_sc_hd__buf_2
Xbact act_s 0 0 VDDL VDDL act_l sky130_fd_sc_hd__buf_2
Xbdl dl_s 0 0 VDDL VDDL DL sky130_fd_sc_hd__buf_2
Xbwr wr_s 0 0 VDDL VDDL WR sky130_fd_sc_hd__buf_2
Xbrd rd_s 0 0 VDDL VDDL RD sky130_fd_sc_hd__buf_2
Xbpa3 sel_s 0 0 VDDL VDDL PA3 sky130_fd_sc_hd__buf_2
Xbpa0 sel_s 0 0 VDDL VDDL PA0 sky130_fd_sc_hd__buf_2
Xbpb0 sel_s 0 0 VDDL VDDL PB0 sky130_fd_sc_hd__buf_2
Rz1 PA1 0 1k
Rz2 PA2 0 1k
Rz3 PB1 0 1k
Rz4 PB2 0 1k
Rz5 PB3 0 1k

* PCH_B swings to VVDD, lifted by an nfet with a 1.8 V gate as in the control block
* The kit cells' hvt pfets do not switch at 0.85 V and 0 C, so no kit cell runs from VVDD.
Xpchn pch_h 0 0 VDDL VDDL pch_hb sky130_fd_sc_hd__inv_2
XPCH_U VVDD pch_h PCH_B 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPCH_D PCH_B pch_hb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* stand-in for the control block: ACT falls once WDONE rises
Xactn act_l 0 0 VDDL VDDL act_n sky130_fd_sc_hd__inv_2
Xact act_n WDONE 0 0 VDDL VDDL ACT sky130_fd_sc_hd__nor2_4

* Row 0 of the decoder stands in for the replica row, so that RWL rises and falls with WL3
* through the same driver.
Xrow PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR
+ RWL WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 VVDD VDDL 0 apurel_rowdec

* one column of 16 cells; cell 0's row is the replica row, so its WL is held low
Xc0 BL BLB 0 VVDD VVDD 0 apurel_bit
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
Xcol BL BLB PCH_B WDE DL VVDD VDDL 0 apurel_col
Xsa BL BLB 0 DO DOB done 0 VVDD 0 apurel_sa
Cbl BL 0 8f
Cblb BLB 0 8f

* row wires, and the access gates of the other 12 cells on the replica row
Cwl3 WL3 0 40f
Cen3 EN3 0 40f
Crwl RWL 0 40f
Cen0 EN0 0 40f
XRWL_LOAD 0 RWL 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 as=13.92 ad=13.92 ps=96.58 pd=96.58 nf=1
Xrep RBL RBLB RWL WDE PCH_B WDONE VVDD VDDL 0 apurel_write_replica
Xrep_col RBL RBLB PCH_B WDE VDDL VVDD VDDL 0 apurel_col

* the rest of the macro on PCH_B and WDE
Cpch PCH_B 0 420f
Cwde WDE 0 270f

.ic v(xc3.q)={vdd} v(xc3.qb)=0
.tran 10p 161n 0 0.1n
.save v(VVDD) v(VDDL) v(PCH_B) v(WDE) v(ACT) v(WL3) v(RWL) v(BL) v(BLB) v(WDONE) v(xc3.q) v(xc3.qb) v(xrep.q)

.control
set num_threads=1
run
let half = v(VVDD)[0]/2
let halfl = v(VDDL)[0]/2
set half = "$&half"
set halfl = "$&halfl"

* time each write
let flip = vector(3)
let flip_rep = vector(3)
let wdone_delay = vector(3)
let pulse = vector(3)
let high_pct = vector(3)
let bl_high_min = vector(3)
let edges = vector(3)*50n + 10n
let k = 0
foreach rising qb q qb
  let edge = edges[k]
  let next = edge + 50n
  set edge = "$&edge"
  set next = "$&next"
  meas tran twl when v(WL3)=$half rise=1 td=$edge
  meas tran twlf when v(WL3)=$half fall=1 td=$edge
  meas tran tq when v(xc3.$rising)=$half rise=1 td=$edge
  meas tran trwl when v(RWL)=$half rise=1 td=$edge
  meas tran trq when v(xrep.q)=$half rise=1 td=$edge
  meas tran twd trig v(RWL) val=$half rise=1 td=$edge targ v(WDONE) val=$halfl rise=1 td=$edge
  meas tran vhigh find v(xc3.$rising) at=$next
  meas tran vsup find v(VVDD) at=$next
  meas tran vwlf find v(xc3.$rising) when v(WL3)=$half fall=1 td=$edge
  if k eq 1
    meas tran vbl min v(BL) from=$edge to=$next
  else
    meas tran vbl min v(BLB) from=$edge to=$next
  end
  let f = (tq - twl)*1e9
  let fr = (trq - trwl)*1e9
  let wd = twd*1e9
  let wp = (twlf - twl)*1e9
  let hp = 100*vhigh/vsup
  let blp = 100*vbl/vsup
  let flip[k] = f
  let flip_rep[k] = fr
  let wdone_delay[k] = wd
  let pulse[k] = wp
  let high_pct[k] = hp
  let bl_high_min[k] = blp
  echo "write $&k: high node at WL fall $&vwlf V"
  echo "write $&k: cell flip $&f ns, replica $&fr ns, WDONE $&wd ns, WL $&wp ns, high node $&hp %, high bitline $&blp %"
  let k = k + 1
end

* worst of the three writes
let t_flip_cell_ns = vecmax(flip)
let t_flip_replica_ns = vecmin(flip_rep)
let t_wdone_ns = vecmin(wdone_delay)
let t_wl_pulse_ns = vecmax(pulse)
let write_high_pct = vecmin(high_pct)
let bl_high_min_pct = vecmin(bl_high_min)
echo "t_flip_cell_ns = $&t_flip_cell_ns"
echo "t_flip_replica_ns = $&t_flip_replica_ns"
echo "t_wdone_ns = $&t_wdone_ns"
echo "t_wl_pulse_ns = $&t_wl_pulse_ns"
echo "write_high_pct = $&write_high_pct"
echo "bl_high_min_pct = $&bl_high_min_pct"
.endc
.end
