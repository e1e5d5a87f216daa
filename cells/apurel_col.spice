* Apurel column periphery

.subckt apurel_col BL BLB PCH_B WDE DL VVDD VSS

* Precharge and equaliser, in 1 um fingers where pfet_01v8 is strongest per um at sf. 8 um
* restores a written bitline well inside the 35 ns left of a cycle at sf 0 C, and keeps the
* PCH_B load, which switches every cycle, near 450 fF for the 16 columns.
XMPL BL PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=1.45 ad=1.16 ps=12.9 pd=10.32 nf=8
XMPR BLB PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=1.45 ad=1.16 ps=12.9 pd=10.32 nf=8
XMEQ BL PCH_B BLB VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.435 ad=0.29 ps=3.87 pd=2.58 nf=2

* down-shift DL to VVDD, the NMOS gets the full 1.8 V drive
XMD1 dlb DL VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XMD2 dlb DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* true data at VVDD, wide PMOS so that the data settles at sf before WDE
XMD3 dlt dlb VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XMD4 dlt dlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* write driver, data devices over a shared enable, sized for fs against the cell pull-up
XMWL BL dlb wn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XMWR BLB dlt wn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XMWE wn WDE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 nf=1

.ends apurel_col
