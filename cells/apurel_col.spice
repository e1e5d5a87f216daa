* Apurel column periphery

.subckt apurel_col BL BLB PCH_B WDE DL VVDD VDDL VSS

* Precharge and equaliser, in 1 um fingers where pfet_01v8 is strongest per um at sf. 8 um
* restores a written bitline well inside the 35 ns left of a cycle at sf 0 C, and keeps the
* PCH_B load, which switches every cycle, near 450 fF for the 16 columns.
XMPL BL PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=1.45 ad=1.16 ps=12.9 pd=10.32 nf=8
XMPR BLB PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=1.45 ad=1.16 ps=12.9 pd=10.32 nf=8
XMEQ BL PCH_B BLB VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.435 ad=0.29 ps=3.87 pd=2.58 nf=2

* complement of DL at VDDL
* It switches only when the registered data changes, so it is kept small.
XMDB_N dlb DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMDB_P dlb DL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* low side of the write driver, sized for fs against the cell pull-up
* Each bitline has its own enable device next to it, so that a bitline sees the same junctions
* whatever the data. A shared enable under both data devices joined 28 um of junction to the
* bitline whose data device was on, and that side read about 20 % less split.
XMEL BL WDE wnl VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XMWL wnl dlb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 nf=1
XMER BLB WDE wnr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XMWR wnr DL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 nf=1

* high side of the write driver
* nfets with 1.8 V gates hold the high bitline at VVDD for the whole write. Left floating, it
* was drained through the cell's access, EN switch and pull-down of the side that stores 0.
XMHEL BL WDE wpl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMHL wpl DL VVDD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMHER BLB WDE wpr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMHR wpr dlb VVDD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

.ends apurel_col
