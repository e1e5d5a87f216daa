* Apurel output level shifter

.subckt apurel_ls DO DOB ISO Q VDDL VSS

* PMOS here are at least 0.25 um long. At ff 70 C and 1.89 V a 0.15 um pfet_01v8 leaks
* about 27 nA per um when off, a 0.25 um one a few pA.

* isolation control
XMI1 isob ISO VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XMI2 isob ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* Input pair, lvt to beat the mirror at fs with a 0.85 V gate, each with its own footer. A shared footer would join x and y through the two
* inputs when DO and DOB both sit near 0.6 V under ISO.
XMN1 x DO s1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMN2 y DOB s2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMF1 s1 isob VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMF2 s2 isob VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* Wilson mirror, diode at x, output into y
* cut device opens the diode branch once y is high
XMP3 a y VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMP1 x x a VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1
* long output device so that MN2 pulls y below the cut point at fs and 1.89 V
XMP2 y x VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1

* ISO parks y low and x high, so that neither branch conducts
XMY y ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XMX x isob VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* y inverted
XMZ1 z y VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XMZ2 z y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* output NOR of z and ISO
XMQ1 qm ISO VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMQ2 Q z qm VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMQ3 Q z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMQ4 Q ISO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

.ends apurel_ls
