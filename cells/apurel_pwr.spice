* Apurel array power switch and retention clamp
.subckt apurel_pwr VDDA VVDD VREF HDR_OFF CLAMP_EN VDDL VSS

* header
* At ss and sf, 0 C a pfet_01v8 passes only 2.4 to 3.5 uS per um at a small drop. 2000 um
* brings VVDD back within 0.9 mV of VDDA before the next edge after a 2 pC access, and leaks
* 7 pA in retention at ff, 70 C with its gate at VDDL, in super cut-off.
XHDR VVDD hdr_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=2000 l=0.15 nf=200 as=292.9 ad=290 ps=2078.58 pd=2058

* VVDD decap
* About 85 pF of gate, which supplies the access itself. A read draws up to 2.35 pC at ss and
* sf, 0 C and VVDD droops 12.5 mV, and 30 mV is reached only at about 3.7 pC.
XDC VSS dcap_top VSS VSS sky130_fd_pr__nfet_01v8 w=2560 l=4 nf=256 as=374.1 ad=371.2 ps=2654.82 pd=2634.24

* Switch the decap's gate off VVDD in retention, so that it keeps its charge and neither loads
* the entry discharge nor feeds VVDD. With the switch on the channel side instead, the floating
* channel relaxed for milliseconds and sourced 60 nA into VVDD at ff, 70 C while the retention
* current was measured. With its source on VVDD the switch has about half the gate drive of a
* grounded one: at 300 um it adds 2.2 mV at ss and 0.4 mV at sf to the droop of a 2.5 pC access.
XDSW VVDD hdr_b dcap_top VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 as=46.4 ad=43.5 ps=329.28 pd=308.7
* header gate driver
* The sequencer's flop cannot drive the 2000 um gate (about 6 pF) by itself: at sf, 0 C its
* output had not risen by the next clock edge, the sequencer read it back as low and the header
* never turned off. Two VDDL inverters drive the gate, and the first one also switches the decap.
* hdr_b also carries the decap switch's 0.55 pF of gate, and switches only on a mode change
XHB_N hdr_b HDR_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XHB_P hdr_b HDR_OFF VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XHG_N hdr_gate hdr_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XHG_P hdr_gate hdr_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=2

* clamp enable inverter at VDDL, long channel for low leakage
XCEB_N clamp_en_b CLAMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCEB_P clamp_en_b CLAMP_EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* VREF switch
* A transmission gate, because VREF sits above 1 V where an nfet alone would cut off.
XVSW_N VREF CLAMP_EN clamp_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XVSW_P VREF clamp_en_b clamp_gate VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCLAMP_OFF clamp_gate clamp_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* follower clamp
* Sources the domain's leakage at VVDD = VREF - VGS; it cannot sink current. 10 um keeps VVDD
* above 0.6 V at ff and 70 C, where 4 um left it at 0.584 V.
XCLAMP VDDA clamp_gate VVDD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1

* leakage replica
* At 70 C the domain leaks mostly through off pfets, which the follower's VGS does not track.
* With the follower alone VVDD settled at 0.576 V at fs and at 0.661 V at sf. Twenty off pfets
* drawn like the cell's pull-up sense that leakage, and a 4 to 150 um mirror feeds about 23
* times their current into VVDD, so the follower carries less of the load where pfets are fast.
* The kit shifts a narrow pfet further over the corners than a wide one, so the sensors keep
* the pull-up's 0.42 um and are not merged into fingers.
XLS0 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS1 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS2 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS3 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS4 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS5 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS6 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS7 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS8 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS9 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS10 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS11 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS12 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS13 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS14 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS15 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS16 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS17 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS18 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLS19 VSS leak_gate leak_gate leak_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XLD leak_gate leak_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XLO VVDD leak_gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 as=23.2 ad=20.3 ps=164.64 pd=144.06

* entry discharge
* A long diode-connected nfet whose current falls by decades as VVDD nears 0.6 V, so the
* domain leaves its active level within 1 ms at 0 C with no clock and no undershoot.
XDIS_D VVDD VVDD dis_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDIS_S dis_m CLAMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends apurel_pwr
