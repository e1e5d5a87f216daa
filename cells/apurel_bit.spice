* Apurel 8T bit cell
.subckt apurel_bit BL BLB WL EN VVDD VSS

* pull-ups, the narrowest and shortest PMOS
* At sf and 0 C a 0.42/0.15 pull-up gives 114 nA, which restores the written high node
* within the cycle. At 0.40 um it gave 10 nA and left the node near 60 % of VVDD at the next
* edge.
XPU0 Q QB VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPU1 QB Q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* EN switches, in series with the access device in a write
* They are widened with the access device until the write at fs and 70 C wins against the
* short pull-up (8.4 uA there). EN keeps them both off Q in a read.
XSW0 Q EN IQ VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XSW1 QB EN IQB VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1

* pull-downs, which set the read current with the access device
* At 0.84 um the read current at ss and 0 C spread by 29 % (one sigma), and the weakest cells
* left too little split at SAE. 1.26 um gives 18 %. At 1.68 um the spread fell to 13 %, but a
* write at sf flipped 15 % slower, because the pull-down holds the rising node low.
XPD0 IQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1
XPD1 IQB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 nf=1

* access devices
XAC0 IQ WL BL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XAC1 IQB WL BLB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

.ends apurel_bit
