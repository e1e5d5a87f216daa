* Apurel column periphery

.subckt apurel_col BL BLB PCH_B WDE D HOLD HOLD_B VVDD VDDL VSS

* Precharge and equaliser, in 1 um fingers where pfet_01v8 is strongest per um at sf
* PCH_B switches every cycle and drew 286 fC a cycle at tt with 8 um a side. With 4 um a
* written bitline is back at 99.9 % of VVDD before the next edge at sf, 0 C.
XMPL BL PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XMPR BLB PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XMEQ BL PCH_B BLB VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* write data latch at VDDL, open while HOLD is low
* The control block closes it from the rising edge of a write until WDE falls, so DL and dlb
* stand still under the write drivers. dlb, the storage node, is the complement that they need.
* The devices are near minimum. D falling through the two input pfets is the slower side, which
* sets a setup time of 0.15 ns at ss, and the clocked gates load each enable wire with 0.93 fF.
XMDI_P di_p D VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDI_PC dlb HOLD di_p VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDI_NC dlb HOLD_B di_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDI_N di_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDL_N DL dlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDL_P DL dlb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMDF_P df_p DL VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDF_PC dlb HOLD_B df_p VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDF_NC dlb HOLD df_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDF_N df_n DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* low side of the write driver
* Each bitline has its own enable device next to it, so that a bitline sees the same junctions
* whatever the data. A shared enable under both data devices joined 28 um of junction to the
* bitline whose data device was on, and that side read about 20 % less split.
* WDE switches 1.8 V into every column at each write, and with 8 um enables it drew 783 fC a
* write at tt. A 1 um enable over a 2 um data device takes the bitline below 10 % of VVDD
* 0.34 ns after WDE at fs, 0 C, and WL, which follows WDE through four more stages, crosses
* half 0.51 ns later.
XMEL BL WDE wnl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMWL wnl dlb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMER BLB WDE wnr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMWR wnr DL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* high side of the write driver
* nfets with 1.8 V gates hold the high bitline at VVDD for the whole write. Left floating, it
* was drained through the cell's access, EN switch and pull-down of the side that stores 0.
* They only replace that cell current, so 0.5 um does.
XMHEL BL WDE wpl VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1
XMHL wpl DL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1
XMHER BLB WDE wpr VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1
XMHR wpr dlb VVDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1

.ends apurel_col
