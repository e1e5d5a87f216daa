* Apurel sense amplifier

.subckt apurel_sa BL BLB SAE DO DOB VVDD VSS

* tail switch, lvt and wide for the resolve time at ss
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1

* input pair, lvt for overdrive at 0.85 V and long for offset
XMI1 xp BL tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XMI2 xn BLB tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1

* cross-coupled latch, lvt NMOS because three devices stack under 0.85 V
XML1 op on xp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XML2 on op xn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XMP1 op on VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XMP2 on op VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2

* Reset while SAE is low. The inner nodes get wide devices because op and on also charge
* into them through the latch NMOS, and a slow xp or xn leaves the pair unbalanced at sf.
XMR1 op SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XMR2 on SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XMR3 xp SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XMR4 xn SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4

* Equalise both sides while SAE is low. At sf the reset PMOS leaves op and on short of VVDD
* after a short gap, and the pair must still start level.
XME1 op SAE on VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2
XME2 xp SAE xn VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.29 ps=5.16 pd=2.58 nf=2

* inverted SA outputs, lightly loaded so that their rising edge is short
XIP1 opb op VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XIN1 opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XIP2 onb on VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=0.87 ad=0.58 ps=7.74 pd=5.16 nf=4
XIN2 onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* Drive DO and DOB push-pull from both sides at once, so that a read waits for one edge
* and not for the SR feedback. PMOS fingers are 1 um wide, where pfet_01v8 gives the most
* current per um at ss and sf.
XSP1 DO op VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=1.45 ad=1.16 ps=12.9 pd=10.32 nf=8
XSN1 DO onb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XSP2 DOB on VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=1.45 ad=1.16 ps=12.9 pd=10.32 nf=8
XSN2 DOB opb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* keeper holds DO and DOB between reads, long NMOS so that the set PMOS wins at sf
XKP1 DO DOB VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKN1 DO DOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKP2 DOB DO VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XKN2 DOB DO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

.ends apurel_sa
