* Apurel array power switch and retention clamp
.subckt apurel_pwr VDDA VVDD VREF HDR_OFF CLAMP_EN VDDL VSS

* header
* 40 um in 8 fingers keeps the access droop under 30 mV with the decap below, and refills
* the domain from retention within two cycles. HDR_OFF at VDDL puts it in super cut-off.
XHDR VVDD HDR_OFF VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32

* VVDD decap, 12 gates of 10 x 4 um, about 4 pF
XDC0 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC1 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC2 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC3 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC4 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC5 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC6 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC7 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC8 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC9 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC10 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XDC11 VSS VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1

* clamp enable inverter at VDDL, long channel for low leakage
XCEB_N clamp_en_b CLAMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCEB_P clamp_en_b CLAMP_EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* VREF switch
* A transmission gate, because VREF sits above 1 V where an nfet alone would cut off.
XVSW_N VREF CLAMP_EN clamp_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XVSW_P VREF clamp_en_b clamp_gate VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCLAMP_OFF clamp_gate clamp_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* follower clamp
* Sources the array leakage at VVDD = VREF - VGS; it cannot sink current. 10 um keeps VVDD
* above 0.6 V at ff and 70 C, where 4 um left it at 0.584 V.
XCLAMP VDDA clamp_gate VVDD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1

* entry discharge
* A long diode-connected nfet whose current falls by decades as VVDD nears 0.6 V, so the
* domain leaves its active level within 1 ms at 0 C with no clock and no undershoot.
XDIS_D VVDD VVDD dis_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XDIS_S dis_m CLAMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends apurel_pwr
