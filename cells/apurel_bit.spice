* Apurel 8T bit cell
.subckt apurel_bit BL BLB WL EN VVDD VSS

* pull-ups: the narrowest PMOS, lengthened so that the write at fs (fast PMOS)
* wins, while sf at 0.6 V keeps its hold margin
XPU0 Q QB VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPU1 QB Q VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* EN switches: in series with the access device in a write, and with the
* pull-down in a hold, so twice the minimum width
XSW0 Q EN IQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSW1 QB EN IQB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* pull-downs: set the read current with the access device, and balance the
* stacked pull-down against the pull-up at fs
XPD0 IQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XPD1 IQB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* access devices: the widest, because they carry the write against the pull-up
* and Q never sees them in a read
XAC0 IQ WL BL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XAC1 IQB WL BLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

.ends apurel_bit
