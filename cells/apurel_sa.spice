* Apurel sense amplifier

.subckt apurel_sa BL BLB SAE DO DOB CT CB VVDD VSS

* tail switch, lvt for the resolve time at ss
* At 2 um its gate takes 2.0 fC a read from SAE at tt against 8.8 fC at 8 um, and SAE to Q
* at ss grows from 3.10 to 3.74 ns in the block bench.
* Two fingers share the drain, which halves the tail junction that the resets refill at every
* read.
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2

* Input pair, long for offset. It is nfet_01v8 and not lvt, because its channel charge is refilled
* through the resets at every read. At 3.5/0.35 um it draws 9.4 fC a read less than the 5/0.5 um
* lvt pair at tt, and its lower overdrive gives the latch more gain, so the offset sigma is 6.7 mV
* at tt against 11 mV for the lvt pair with the same latch. It resolves about 0.24 ns later at ss.
XMI1 xp BL tail VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 as=1.015 ad=0.5075 ps=8.16 pd=4.08 nf=2
XMI2 xn BLB tail VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.35 as=1.015 ad=0.5075 ps=8.16 pd=4.08 nf=2

* cross-coupled latch, lvt NMOS because three devices stack under 0.85 V
* op and on swing at every read. Against 3/0.25 um NMOS and 2 um PMOS, the latch resolves
* 0.21 ns sooner at ss and draws 4.0 fC a read less at tt.
XML1 op on xp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XML2 on op xn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMP1 op on VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMP2 on op VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* Reset while SAE is low. 1 um on each node restores all four to within 10 mV of VVDD in
* 17.3 ns at sf, inside the 26 ns gap between reads of the block bench, with op and on within
* 0.1 mV of each other. 2 um on op and on restored them in 11.5 ns for 1.6 fC a read more on
* SAE at tt.
XMR1 op SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMR2 on SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMR3 xp SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMR4 xn SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* Equalise while SAE is low, so that the mismatch of the reset devices does not reach the pair.
* One finger puts the same junction on both sides. Two fingers put twice the drain on on and xn,
* which gave a systematic offset of -6.5 mV at tt. At 0.42 um they draw 1.0 fC a read less
* from SAE than at 1 um, and the offset sigma at tt moves from 6.4 to 6.6 mV.
XME1 op SAE on VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XME2 xp SAE xn VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* inverted latch outputs, light load so that their rising edge is short
* The pfets load the latch node that falls at every read. 2 um draws 2.5 fC a read less than
* 4 um at tt, and SAE to Q at ss is 0.16 ns shorter, because the latch resolves sooner.
XIP1 opb op VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XIN1 opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XIP2 onb on VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XIN2 onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* Drive DO and DOB from the falling latch node alone. The losing node dips to about 0.65 V
* at ss and recovers slowly, so no output edge waits for it. The pull-downs are lvt because
* onb is still near 0.6 V when DO must fall at ss. With 3 um of nfet_01v8 the resolve took
* 2.58 ns there. Their two fingers halve the drain on DO and DOB (0.05 ns at ss and sf).
* The pull-ups carry the last tenth of the rise at sf. With 3 um, SAE to Q there took 4.10 ns
* against 2.79 ns with 5 um, for 2.4 fC a read less at tt.
XSP1 DO op VVDD VVDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.0875 ad=0.725 ps=9.24 pd=6.16 nf=4
XSN1 DO onb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XSP2 DOB on VVDD VVDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.0875 ad=0.725 ps=9.24 pd=6.16 nf=4
XSN2 DOB opb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2

* Keep DO and DOB between reads. The NMOS keeper is cut by the falling latch node, so it
* never fights the set PMOS and needs no long channel on the other output.
XKP1 DO DOB VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKN1 DO DOB kn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKM1 kn1 op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKP2 DOB DO VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKN2 DOB DO kn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKM2 kn2 on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* completion entry between CT and CB
* It conducts once the latch has decided (an inverted latch output high) and the output that
* must rise has risen. The inverted outputs are both low until the latch decides, so the common
* dip of op and on at the start of a resolve cannot end the read early.
* The DONE nodes are precharged to VDDL at every read. Minimum lvt entries put 5.6 fC a read
* into each node at tt against 8.3 fC with 1 um nfet_01v8, and their 0.85 V gates still end a
* read sooner at ss and fs. Minimum nfet_01v8 entries ended it 7.8 ns later at ss.
XCE1 CT DO ce1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCE2 ce1 opb cf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCE3 CT DOB ce2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XCE4 ce2 onb cf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* Open the entry when SAE falls. The inverted outputs fall only once the resets have lifted op
* and on, and without the foot the DONE precharge fights the entry until then, 15.7 fC a read
* on each node at tt and 49.5 fC at sf. It is lvt because it adds a device in series.
XCF cf SAE CB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

.ends apurel_sa
