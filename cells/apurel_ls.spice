* Apurel output level shifter

.subckt apurel_ls DO DOB ISO Q VDDL VSS

* PMOS here are at least 0.25 um long. At ff 70 C and 1.89 V a 0.15 um pfet_01v8 leaks
* about 27 nA per um when off, a 0.25 um one a few pA.

* isolation control
XMI1 isob ISO VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XMI2 isob ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* Input pair, lvt to beat the mirror at fs with a 0.85 V gate, each with its own footer. A shared footer would join x and y through the two
* inputs when DO and DOB both sit near 0.6 V under ISO.
* DO pulls the output node y down, so that Q is a single inverter of y. With the same mirror,
* a second inverter cost 4.5 fC a cycle more at tt, and its Q rise took 0.77 ns at fs.
* MN1 only has to beat the diode branch. At 2 um it cost 2.0 fC a cycle more at tt, and at
* 0.8 um the Q fall took 0.74 ns at fs.
XMN1 x DOB s1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
* MN2 fights XMP2 at fs and 1.89 V. At 1.5 um the Q rise took 0.70 ns there, and at 2.5 um the
* charge did not fall.
XMN2 y DO s2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMF1 s1 isob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMF2 s2 isob VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* Wilson mirror, diode at x, output into y
* The cut device sits between the diode and x, so the diode's drain a rests at VDDL while y is
* high. With the cut device at the rail, a was recharged from about 0.8 V at every rise of Q,
* and the diode's source lost its body bias: 2.2 fC a cycle more at tt.
XMP1 a x VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* cut device opens the diode branch once y is high
XMP3 x y a VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* Output device, 0.5 um long so that MN2 pulls y below the cut point at fs and 1.89 V. At
* 0.6 um the Q fall took 0.70 ns at fs.
XMP2 y x VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* ISO parks x low, so that XMP2 holds y high, XMP3 is off and neither branch conducts
XMX x ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* Output inverter, minimum size, because its gates load y in the fight. Q rises in 0.53 ns at
* ss into the delay bench's load.
XMQ1 Q y VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XMQ2 Q y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

.ends apurel_ls
