* Apurel write replica

.subckt apurel_write_replica RBL RBLB RWL WDE PCH_B WDONE VVDD VDDL VSS

* replica cell, four copies of apurel_bit with EN tied high and Q and QB shared
* One copy's mismatch spread its WDONE delay by 2.5 ns (sigma) at ss and 0 C, as wide as the
* margin it gives. Four in parallel halve that spread and keep the mean. They must keep the
* sizes of apurel_bit. Q is written to 1 in every write.
XPU0_0 q qb VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPU1_0 qb q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSW0_0 q VVDD iq0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XSW1_0 qb VVDD iqb0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XPD0_0 iq0 qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XPD1_0 iqb0 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XAC0_0 iq0 RWL RBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XAC1_0 iqb0 RWL RBLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XPU0_1 q qb VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPU1_1 qb q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSW0_1 q VVDD iq1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XSW1_1 qb VVDD iqb1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XPD0_1 iq1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XPD1_1 iqb1 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XAC0_1 iq1 RWL RBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XAC1_1 iqb1 RWL RBLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XPU0_2 q qb VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPU1_2 qb q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSW0_2 q VVDD iq2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XSW1_2 qb VVDD iqb2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XPD0_2 iq2 qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XPD1_2 iqb2 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XAC0_2 iq2 RWL RBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XAC1_2 iqb2 RWL RBLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XPU0_3 q qb VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPU1_3 qb q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSW0_3 q VVDD iq3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XSW1_3 qb VVDD iqb3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XPD0_3 iq3 qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XPD1_3 iqb3 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XAC0_3 iq3 RWL RBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XAC1_3 iqb3 RWL RBLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* reset to Q = 0 while PCH_B is low, from both sides
* The nfet on Q wins at sf and the pfet on QB at fs. A lone 0.42 um nfet lost to one pull-up
* at fs and 70 C (8.4 uA), so both devices carry four times that width.
XRSB_N rst PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XRSB_P rst PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRSQ q rst VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XRSQB qb PCH_B VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1

* the other 12 cells' access junctions, a sense amplifier input gate and the wire, each side
XLJ0 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 nf=1
XLJ1 RBLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 nf=1
XLSA0 VSS RBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
XLSA1 VSS RBLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
CW0 RBL VSS 8f
CW1 RBLB VSS 8f

* written detector, a dynamic node at VDDL precharged while WDE is low
* An lvt nfet senses Q directly, because at sf and 0 C an nfet_01v8 gate only opens once Q
* is past 60 % of VVDD, and a VVDD inverter after it adds a slow PMOS edge. The sense device
* sits below the WDE device, so that Q carries no Miller charge from the node, and adds a
* 0.42 um gate per copy. The node has no keeper and floats only
* for the length of a write.
XDP x WDE VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XDN1 x WDE xm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XDN2 xm q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XWD_N WDONE x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XWD_P WDONE x VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

.ends apurel_write_replica
