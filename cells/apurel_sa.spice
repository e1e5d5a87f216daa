* Apurel sense amplifier

.subckt apurel_sa BL BLB SAE DO DOB CT CB VVDD VSS

* tail switch, lvt and wide for the resolve time at ss
* Two fingers share the drain, which halves the tail junction that the resets refill at every
* read (0.3 fC at tt).
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=1.16 ps=17.16 pd=8.58 nf=2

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

* Reset while SAE is low. 1 um left op at 0.75 V after a 26 ns gap at sf and the next read
* resolved the wrong way. xp and xn hold less charge with the smaller pair, and 1 um there
* restores every node to within 10 mV in 11.6 ns at sf, for 1.4 fC a read less on SAE.
XMR1 op SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XMR2 on SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XMR3 xp SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMR4 xn SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* Equalise while SAE is low, so that the mismatch of the reset devices does not reach the pair.
* One finger puts the same junction on both sides. Two fingers put twice the drain on on and xn,
* which gave a systematic offset of -6.5 mV at tt.
XME1 op SAE on VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XME2 xp SAE xn VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* inverted latch outputs, light load so that their rising edge is short
XIP1 opb op VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XIN1 opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XIP2 onb on VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XIN2 onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* Drive DO and DOB from the falling latch node alone. The losing node dips to about 0.65 V
* at ss and recovers slowly, so no output edge waits for it. The pull-downs are lvt because
* onb is still near 0.6 V when DO must fall at ss. With 3 um of nfet_01v8 the resolve took
* 2.58 ns there. Their two fingers halve the drain on DO and DOB (0.05 ns at ss and sf).
* The pull-ups carry the last tenth of the rise at sf. 5 um gives 2.84 ns there against
* 2.91 ns with 4 um, for 1.5 fC a read at tt.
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
* The DONE nodes are precharged to VDDL at every read and drew 349 fC a read at tt with 2 um
* entries, most of it these junctions. At 1 um the node and its drive halve together.
XCE1 CT DO ce1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCE2 ce1 opb CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCE3 CT DOB ce2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCE4 ce2 onb CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

.ends apurel_sa
