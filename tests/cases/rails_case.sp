Rail scan case
* Written once with ngspice -b into rails_case.raw and rails_case_devices.txt.
.model pmod pmos level=1
.model nmod nmos level=1
.subckt macro VDDA VDDL
Vvvdd VVDD 0 0.9
* rdn passes VDDL + 0.2 V by 100 mV from 11 to 19 ns, on a pfet in the VDDL well
Vrdn rdn 0 pwl(0 0 10n 0 12n 2.2 18n 2.2 20n 0)
Mrdn rdn VDDL rdn_k VDDL pmod w=1u l=1u
Rrdn rdn_k 0 1meg
* bl sits exactly on the band's edge of VVDD, on a pfet in the VVDD well
Vbl bl 0 pwl(0 0.9 10n 0.9 12n 1.1 18n 1.1 20n 0.9)
Mbl bl VVDD VVDD VVDD pmod w=1u l=1u
* one side of a node on both wells: 1 mV past VVDD + 0.2 V at 30 ns only
Vmix mix 0 pwl(0 0 20n 0 30n 1.101 40n 0)
Mmix1 mix VDDL VDDL VDDL pmod w=1u l=1u
Mmix2 mix VVDD VVDD VVDD pmod w=1u l=1u
* rbl_s0 has no pfet and falls 300 mV below VSS twice
Vrbl rbl_s0 0 pwl(0 0 5n -0.5 7n 0 25n 0 27n -0.5 29n 0)
Mrbl rbl_s0 VDDL 0 0 nmod w=1u l=1u
.ends macro
Vvddl vddl 0 1.8
Vvdda vdda 0 0.9
Xmacro vdda vddl macro
* a bench node that no pfet touches, below VDDL + 0.2 V
Vfree free 0 pwl(0 0 10n 1.95 40n 1.95)
.tran 1n 40n
.save all
.control
run
set filetype=binary
write rails_case.raw
listing e > rails_case_devices.txt
.endc
.end
