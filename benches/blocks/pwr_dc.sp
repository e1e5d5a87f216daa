Apurel clamp level against VREF
* The array and periphery are stood in for by one long nfet whose leakage follows the corner,
* which is close enough to choose VREF. The whole-macro clamp bench makes the real figure.
Vvdda VDDA 0 {vdd}
Vvddl VDDL 0 {vddl}
Vref VREF 0 1.0
Vhdr HDR_OFF 0 {vddl}
Vce CLAMP_EN 0 {vddl}
Xdut VDDA VVDD VREF HDR_OFF CLAMP_EN VDDL 0 apurel_pwr
* leakage stand-in: 300 um of off nfet
Xleak VVDD 0 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 as=87 ad=87 ps=600 pd=600 nf=1
.control
set num_threads=1
dc Vref 0.8 1.3 0.1
print v(VVDD)
print -i(Vvdda)
.endc
.end
