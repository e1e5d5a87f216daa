* Apurel access control
.subckt apurel_ctrl ACC WEL ACT RD WR WDE SAE PCH_B VVDD VDDL VSS
* The control logic runs at VDDL, because a 0.85 V pfet at 0 C is too weak to carry a timed
* edge, and only the replica bitline sits at VVDD. ACT, RD, WR and WDE swing to 1.8 V, so
* into VVDD blocks they drive NMOS gates hard and cut PMOS off. SAE and PCH_B load nearly
* 1.5 pF, so they swing only to VVDD, lifted by nfets with 1.8 V gates. The VDDL pfets are
* 0.25 um long, because at 0.15 um they leak about 27 nA/um at ff, 70 C and 1.89 V.

* mode drivers
* RD loads 16 rows with about 55 um of gate, WR about 25 um
XWELB_N welb WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWELB_P welb WEL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRD_N RD WEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRD_P RD WEL VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XWR_N WR welb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWR_P WR welb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* access clock and its delayed copy
* Four long-channel stages hold ACT back until the registered and predecoded address,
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

* done latch, cleared while ACC is low
* done = nor(accb, done_b), done_b = nor(dset, done)
XDQ_N1 done accb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQ_N2 done done_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQ_P1 dq_k accb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDQ_P2 done done_b dq_k VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDQB_N1 done_b dset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_N2 done_b done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDQB_P1 dqb_k dset VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDQB_P2 done_b done dqb_k VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* ACT = accd and not done
XACTB_N1 act_b accd actb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XACTB_N2 actb_x done_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XACTB_P1 act_b accd VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XACTB_P2 act_b done_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
* ACT loads 16 rows with about 50 um of gate
XACT_N ACT act_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XACT_P ACT act_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=6 l=0.25 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1

* write driver enable
XWDEB_N1 wde_b ACT wdeb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWDEB_N2 wdeb_x WR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWDEB_P1 wde_b ACT VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWDEB_P2 wde_b WR VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWDE_N WDE wde_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XWDE_P WDE wde_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* replica row, built as a row of apurel_rowdec with PA and PB held high
XRSRD_N0 rsrd_b ACT rsrd_x0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSRD_N1 rsrd_x0 RD rsrd_x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSRD_N2 rsrd_x1 VDDL rsrd_x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSRD_N3 rsrd_x2 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSRD_P0 rsrd_b ACT VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRSRD_P1 rsrd_b RD VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRSWR_N0 rswr_b ACT rswr_x0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSWR_N1 rswr_x0 WR rswr_x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSWR_N2 rswr_x1 VDDL rswr_x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSWR_N3 rswr_x2 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSWR_P0 rswr_b ACT VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRSWR_P1 rswr_b WR VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRSRDI_N rsrd rsrd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRSRDI_P rsrd rsrd_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* replica EN
XREN_N1 ren rsrd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XREN_N2 ren RD ren_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XREN_N3 ren_m rwl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XREN_P1 ren RD VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XREN_P2 ren_k rsrd VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XREN_P3 ren rwl ren_k VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XREN_N4 VVDD rsrd_b ren_u VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XREN_N5 ren_u rwll ren VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XRWLL_P rwll rwl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRWLL_N rwll rwl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
* 32 EN switches of 0.84 um as one gate load
XREN_LOAD VSS ren VSS VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 as=7.7952 ad=7.7952 ps=54.34 pd=54.34 nf=1

* replica WL gate and driver
XRWLG_P1 rwlg rswr_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRWLG_P2 rwlg_k rsrd_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRWLG_P3 rwlg ren rwlg_k VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRWLG_N1 rwlg rswr_b rwlg_m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRWLG_N2 rwlg_m rsrd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRWLG_N3 rwlg_m ren VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRWLGB_N rwlg_b rwlg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRWLGB_P rwlg_b rwlg VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRWL_NU VVDD rwlg rwl VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1
XRWL_PU rwl rwlg_b VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XRWL_ND rwl rwlg_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
* 32 access gates of 1 um as one gate load, less the three replica cells below
XRWL_LOAD VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 w=29 l=0.15 as=8.41 ad=8.41 ps=58.58 pd=58.58 nf=1

* replica bitline
* Three cell-sized access and pull-down stacks discharge RBL three times faster than one
* cell discharges its bitline, so the detector trips near a third of its swing on the real one.
XRPCH RBL PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=1.45 ad=1.16 ps=12.9 pd=10.32 nf=8
XRAC0 RBL rwl rbl_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRPD0 rbl_s0 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XRAC1 RBL rwl rbl_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRPD1 rbl_s1 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XRAC2 RBL rwl rbl_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRPD2 rbl_s2 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
* a real bitline's loads: 13 more access junctions, the equaliser and write driver
* junctions, and the sense amplifier's input gate, which is the largest of them
XRBL_LOAD RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 as=3.77 ad=3.77 ps=26.58 pd=26.58 nf=1
XRBL_EQ RBL VVDD VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.435 ad=0.29 ps=3.87 pd=2.58 nf=2
XRBL_WD RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XRBL_SA VSS RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
* bitline wire, the estimate of apurel_wires
CRBL RBL VSS 9f

* replica detector
* The VVDD inverter senses RBL, and a ratioed NAND at VDDL turns its 0.85 V output into
* a 1.8 V edge. The weak long pfet only conducts while the replica has fired.
XRINV_N rinv RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRINV_P rinv RBL VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XRDB_N1 rdet_b rinv rdb_x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRDB_N2 rdb_x ACT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRDB_P1 rdet_b rinv VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRDB_P2 rdet_b ACT VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRDET_N rdet rdet_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1
XRDET_P rdet rdet_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* sense enable, reads only; 16 sense amplifier tails
XSAEB_N1 sae_b rdet saeb_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAEB_N2 saeb_x RD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAEB_P1 sae_b rdet VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAEB_P2 sae_b RD VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAET_N sae_t sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAET_P sae_t sae_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
* VVDD-swing SAE driver, about 580 fF of tails and resets
XSAE_NU VVDD sae_t SAE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XSAE_PK SAE sae_b VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XSAE_ND SAE sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* end of access, after the sense amplifiers have resolved
XDS1_N ds1 rdet VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDS1_P ds1 rdet VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDS2_N ds2 ds1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDS2_P ds2 ds1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDS3_N ds3 ds2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDS3_P ds3 ds2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDS4_N dset ds3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDS4_P dset ds3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* precharge, held off from ACT until the replica WL is low again
* pch_off = nand(rwll, act_b)
XPCH_N1 pch_off rwll pch_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_N2 pch_x act_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_P1 pch_off rwll VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCH_P2 pch_off act_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCHB_N pch_on pch_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCHB_P pch_on pch_off VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
* VVDD-swing PCH_B driver, about 450 fF of precharge and equaliser gates
XPCH_NU VVDD pch_off PCH_B VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPCH_PK PCH_B pch_on VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XPCH_ND PCH_B pch_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
.ends apurel_ctrl
