* Apurel access control
.subckt apurel_ctrl ACC WEL RST_N DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 ACT RD WR WDE SAE PCH_B STOP RWL REN RWLL RWLG_B WCLK ISO DHOLD DHOLD_B VVDD VDDL VSS
* The control logic runs at VDDL, because a 0.85 V pfet at 0 C is too weak to carry a timed
* edge, and only the replica bitline sits at VVDD. ACT, RD, WR and WDE swing to 1.8 V, so
* into VVDD blocks they drive NMOS gates hard and cut PMOS off. SAE and PCH_B load about
* 0.5 pF between them, so they swing only to VVDD, lifted by nfets with 1.8 V gates. The VDDL
* pfets are 0.25 um long, because at 0.15 um they leak about 27 nA/um at ff, 70 C and 1.89 V.
* Gates whose node loads only a few minimum gates have 0.42 um pfets, and the stacked pfets of
* the latches' NORs are 0.42 um too. With 1 to 1.5 um pfets there, the block drew 720 fC a read
* and 517 fC a write from VDDL at tt, against 632 and 460 fC (power bench split device by
* device), and its end of access at ss came 0.35 ns later in the control block bench.
* A read ends on its completion and a write when ACC falls. The replica row is the
* seventeenth row of apurel_rowdec, which hands its WL, EN, WL-low sense and driver input here.

* mode drivers
* RD loads the rows' EN hold devices, about 20 um of gate
XWELB_N welb WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWELB_P welb WEL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRD_N RD WEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRD_P RD WEL VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* access clock and its delayed copy
* Four long-channel stages hold the access back until the registered and predecoded address,
* launched by the same ACC edge, has settled.
XACCB_N accb ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XACCB_P accb ACC VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XD1_N acc1 ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XD1_P acc1 ACC VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XD2_N acc2 acc1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XD2_P acc2 acc1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XD3_N acc3 acc2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XD3_P acc3 acc2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XD4_N accd acc3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XD4_P accd acc3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* start pulse, clr = ACC and not accd
* Both latches clear only in the window between the ACC edge and its delayed copy, so the
* fall of ACC can never restart an access that has ended.
XCLR_N1 clr accb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCLR_N2 clr accd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCLR_P1 clr_k accb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCLR_P2 clr accd clr_k VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* Force both sides of each latch while clr is high, because the pulse is only four short
* stages wide and a NOR latch alone did not always flip inside it.
XCLRB_N clr_b clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCLRB_P clr_b clr VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_PC done_b clr_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XFQB_PC fired_b clr_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* reset
* RST_N ends an access by setting done. The logic clears WEL at once, so a write cut by a
* reset turned into a read of no row, whose amplifiers never completed on the bitlines that
* the write had left, and busy stayed high until the next reset.
XRSTB_N rst RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRSTB_P rst RST_N VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_R done_b rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* done latch, done = nor(clr, done_b), done_b = nor(rdone, wset and accb, done, rst)
* A write's completion acts only while ACC is low. wset stays high after a write until the start
* pulse has cleared fired, too late for done_b to rise inside the pulse, so accb cuts it from
* done_b one gate after ACC rises, before the pulse begins. The series pair is 0.84 um, so that
* busy still falls within 22 ps of its time with one 0.42 um nfet at the end of a write at sf.
XDQ_N1 done clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQ_N2 done done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQ_P1 dq_k clr VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQ_P2 done done_b dq_k VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_N1 done_b rdone VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_N2 done_b wset dqb_w VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XDQB_N4 dqb_w accb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XDQB_N3 done_b done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_P1 dqb_k1 rdone VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_P2 dqb_k2 wset dqb_k1 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_P4 dqb_k2 accb dqb_k1 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_P3 done_b done dqb_k2 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* fired latch, set by the read replica in a read and by the fall of ACC in a write
* fired = nor(clr, fired_b), fired_b = not(fired or RD and STOP or WEL and accb)
XFQ_N1 fired clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFQ_N2 fired fired_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFQ_P1 fq_k clr VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XFQ_P2 fired fired_b fq_k VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XFQB_N1 fired_b fired VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFQB_N2 fired_b RD fqb_r VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XFQB_N3 fqb_r STOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XFQB_N4 fired_b WEL fqb_w VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XFQB_N5 fqb_w accb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XFQB_P1 fqb_k1 fired VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFQB_P2 fqb_k2 RD fqb_k1 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFQB_P3 fqb_k2 STOP fqb_k1 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFQB_P4 fired_b WEL fqb_k2 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFQB_P5 fired_b accb fqb_k2 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* access in progress, busy = not done and (accd or busy)
* busy is a latch that only done clears, so a read runs to its completion whatever CLK does.
* Keep done_b next to the output and the set pair next to VSS. In the other order the node
* between them floated after each read at sf and was lifted to 3.1 V by the rising gates.
XBSB_N2 busy_b done_b bsb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBSB_N1 bsb_x accd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBSB_N3 bsb_x busy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBSB_P1 bsb_k accd VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBSB_P3 busy_b busy bsb_k VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBSB_P2 busy_b done_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBS_N busy busy_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBS_P busy busy_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* ACT = busy and not fired
* ACT loads two gates in the row decoder and two here
XACTB_N1 act_b busy actb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XACTB_N2 actb_x fired_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XACTB_P1 act_b busy VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XACTB_P2 act_b fired_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XACT_N ACT act_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1
XACT_P ACT act_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* write driver enable, busy and WEL, held until done
XWDEB_N1 wde_b busy wdeb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWDEB_N2 wdeb_x WEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWDEB_P1 wde_b busy VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWDEB_P2 wde_b WEL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
* WDE loads 17 columns with 3 um of gate each
XWDE_N WDE wde_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWDE_P WDE wde_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* row write enable, taken from the WDE wire itself
* A write row opens only once WDE is up, so the drivers hold both bitlines before WL rises.
* WR loads one gate in the row decoder and one here.
XWRS_N wrs_b WDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWRS_P wrs_b WDE VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWR_N WR wrs_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWR_P WR wrs_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* replica row loads
* The replica row itself is the seventeenth row of apurel_rowdec, with PA and PB held high, so
* RWL rises with the addressed WL. It is a quarter of a row, so it carries a quarter of a row's
* loads: 8 EN switches of 1.68 um on REN, and 8 access gates of 2 um on RWL, four of them in the
* replica stacks below. Each load is cut by the gate that the replica row's own devices hold
* beyond a quarter of a row's, because they cannot be narrower than 0.42 um.
XREN_LOAD VSS REN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 nf=1
CREN_WIRE REN VSS 2.75f
XRWL_LOAD VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=4.7 l=0.15 as=1.363 ad=1.363 ps=9.98 pd=9.98 nf=1
CRWL_WIRE RWL VSS 2.75f

* replica bitline
* Four cell-sized access and pull-down stacks discharge RBL four times faster than one cell
* discharges its bitline. The count is set where the split is smallest: over 30 seeds in the
* slice it leaves 76.0 mV at fs, 70 C and 85.1 mV at ss, 0 C (mean minus 3 sigma, against
* 60 mV), and the low bitline at tt stays above 0.45 V.
XRPCH RBL PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XRAC0 RBL RWL rbl_s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRPD0 rbl_s0 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XRAC1 RBL RWL rbl_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRPD1 rbl_s1 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XRAC2 RBL RWL rbl_s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRPD2 rbl_s2 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XRAC3 RBL RWL rbl_s3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRPD3 rbl_s3 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
* a real bitline's loads and no more: 13 more access junctions, the equaliser and write driver
* junctions (1 and 0.5 um), and one input gate of the sense amplifier's pair
XRBL_LOAD RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 nf=1
XRBL_EQ RBL VVDD VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRBL_WD RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XRBL_SA VSS RBL VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 as=1.015 ad=0.5075 ps=8.16 pd=4.08 nf=2
* bitline wire, the estimate of apurel_wires
CRBL RBL VSS 8f

* replica detector
* RBL turns off an nfet that holds rdn low against a VDDL pfet, so the trip edge rises at
* VDDL with a 1.8 V gate drive and no 0.85 V pfet in its path. The pfet conducts only while
* the replica row's driver is on in a read, so it can be eight times the 0.42/1 um that it
* was when it conducted through the whole access. Its gate is the driver's own input, because
* RWLL, a ratioed sense of RWL at 0.9 V, fell 0.5 ns after RWL and held the trip back.
XRDN_N rdn RBL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XRDN_P rdn RWLG_B rdn_k VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
* Open the detector in reads only. In a write the replica row still rises, because RWLL
* times the precharge, and the detector drew 45 fC a write at tt fighting RBL.
XRDN_PW rdn_k WEL VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
* Hold rdn high once tripped, and low outside a read. Left floating after a read with RBL
* still low, it was lifted to 2.2 V at tt by the rising gate of its pfet.
XRDN_KH rdn rdet_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRDN_KI rdn busy_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRDN_KW rdn WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDB_N rdet_b rdn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRDB_P rdet_b rdn VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
* STOP pulls the WL gate of every row low at once, which ends the read WL without waiting for
* fired, ACT and the row select. It loads two small gates a row (0.5 and 0.42 um) and the wire.
XRDET_N STOP rdet_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1
XRDET_P STOP rdet_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
CSTOP_WIRE STOP VSS 10f

* sense enable, busy and fired and RD; 16 sense amplifier tails
XSAEB_N1 sae_b busy saeb_x VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XSAEB_N2 saeb_x fired saeb_y VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XSAEB_N3 saeb_y RD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XSAEB_P1 sae_b busy VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSAEB_P2 sae_b fired VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSAEB_P3 sae_b RD VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSAET_N sae_t sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAET_P sae_t sae_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
* VVDD-swing SAE driver, about 290 fF of tails, resets and entry feet
* It raises SAE from 10 to 90 % in 0.37 ns at ss into the 16 amplifiers.
XSAE_NU VVDD sae_t SAE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XSAE_PK SAE sae_b VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAE_ND SAE sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* completion of a read
* Each pair of sense amplifiers discharges its DONE node once both have resolved and their
* outputs have split. The nodes are precharged to VDDL while SAE is low and evaluate only
* while SAE is up, because the amplifier outputs are dual-rail and return to zero between reads.
XDONE_P0 DONE0 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDONE_P1 DONE1 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDONE_P2 DONE2 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDONE_P3 DONE3 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDONE_P4 DONE4 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDONE_P5 DONE5 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDONE_P6 DONE6 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDONE_P7 DONE7 sae_t VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
* rdone = nor4(DONE0..3) and nor4(DONE4..7)
XDNOR0_N0 dnor0 DONE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR0_N1 dnor0 DONE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR0_N2 dnor0 DONE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR0_N3 dnor0 DONE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR0_P0 dnor0_k0 DONE0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR0_P1 dnor0_k1 DONE1 dnor0_k0 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR0_P2 dnor0_k2 DONE2 dnor0_k1 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR0_P3 dnor0 DONE3 dnor0_k2 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_N0 dnor1 DONE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_N1 dnor1 DONE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_N2 dnor1 DONE6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_N3 dnor1 DONE7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_P0 dnor1_k0 DONE4 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_P1 dnor1_k1 DONE5 dnor1_k0 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_P2 dnor1_k2 DONE6 dnor1_k1 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDNOR1_P3 dnor1 DONE7 dnor1_k2 VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDB_N1 rdone_b dnor0 rdb_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDB_N2 rdb_x dnor1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDB_P1 rdone_b dnor0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDB_P2 rdone_b dnor1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDONE_N rdone rdone_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDONE_P rdone rdone_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* completion of a write, once ACC has fallen and the replica WL is low
* wset = nor(fired_b, welb, rwll_b), rwll_b = not(RWLL)
XRWLLB_N rwll_b RWLL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRWLLB_P rwll_b RWLL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWSET_N1 wset fired_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWSET_N2 wset welb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWSET_N3 wset rwll_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWSET_P1 wset_k1 fired_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XWSET_P2 wset_k2 welb wset_k1 VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XWSET_P3 wset rwll_b wset_k2 VDDL sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

* precharge, held off while busy, until the replica WL is low again and until WDE is low
* pch_off = nand(RWLL, busy_b, wrs_b)
* PCH_B fell about 0.2 ns before WDE crossed half of VDDL at the end of each write at fs, 0 C,
* so the precharge briefly fought the write drivers that held the bitline at VSS.
XPCH_N1 pch_off RWLL pch_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_N2 pch_x busy_b pch_y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_N3 pch_y wrs_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_P1 pch_off RWLL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_P2 pch_off busy_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_P3 pch_off wrs_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPCHB_N pch_on pch_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
* pch_on drives only the PCH_B keeper and pull-down, 3 um of gate
XPCHB_P pch_on pch_off VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
* VVDD-swing PCH_B driver, about 230 fF of precharge and equaliser gates
XPCH_NU VVDD pch_off PCH_B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPCH_PK PCH_B pch_on VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_ND PCH_B pch_on VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* write data latch enable, DHOLD = WCLK or WDE or ISO
* WCLK closes the column latches at the rising edge of a write, and WDE keeps them closed until
* the write has ended. ISO keeps D pins that toggle in retention or before RDY away from them.
* Each wire carries 0.93 fF of clocked gates in each of 16 columns and 11 fF of its own. The NOR
* drives DHOLD_B itself and the 2 um pfet drives DHOLD, which cross half VDDL 0.38 and 0.65 ns
* after the CLK pin at ss, so D needs a hold time of 0.25 ns. The series pfets only reopen the
* latches once WDE has fallen (2.4 ns later at ss), which has no deadline.
XDHB_NC DHOLD_B WCLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDHB_NW DHOLD_B WDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDHB_NI DHOLD_B ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDHB_PI dhb_k1 ISO VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDHB_PC dhb_k2 WCLK dhb_k1 VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDHB_PW DHOLD_B WDE dhb_k2 VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDH_N DHOLD DHOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDH_P DHOLD DHOLD_B VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
* both wires cross the 16 columns, the estimate of a WL
CDHOLD_WIRE DHOLD VSS 11f
CDHOLDB_WIRE DHOLD_B VSS 11f
.ends apurel_ctrl
