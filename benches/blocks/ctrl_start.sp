Apurel access control start after each kind of access
* Five accesses at 20 MHz after a reset: write, write, read, read, write, so that a write
* follows the reset, a write and a read, and a read follows a write and a read. WEL changes
* 0.3 ns after ACC rises, as the logic's flop sets it. Loads are those of ctrl.sp.
Vvvdd VVDD 0 {vdd}
Vvddl VDDL 0 {vddl}
Vrst RST_N 0 pwl(0 0 2n 0 2.2n {vddl})
Vacc acc_source 0 pulse(0 {vddl} 5n 0.2n 0.2n 24.8n 50n 5)
Vwel wel_source 0 pwl(0 0 5.3n 0 5.5n {vddl} 105.3n {vddl} 105.5n 0 205.3n 0 205.5n {vddl})
Racc acc_source ACC 500
Rwel wel_source WEL 500
Xdut ACC WEL RST_N done done done done done done done done ACT RD WR WDE SAE PCH_B STOP RWL REN RWLL RWLG_B 0 0 DHOLD DHOLD_B VVDD VDDL 0 apurel_ctrl

* row decoder with no row selected, for the replica row
Xrow 0 0 0 0 0 0 0 0 ACT RD WR STOP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 RWL REN RWLL RWLG_B VVDD VDDL 0 apurel_rowdec
Xresolve done SAE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
Csae SAE 0 290f
Cpch PCH_B 0 450f
Cwde WDE 0 290f
.tran 10p 260n 0 0.1n
.save v(VDDL) v(ACC) v(WDE) v(SAE) v(xdut.busy) v(xdut.done_b) v(xdut.clr)
.control
set num_threads=1
run
let halfl = v(VDDL)[0]/2
let highl = v(VDDL)[0]*0.9

* busy rise after each ACC edge, and how long before the end of the start pulse done_b is up
let k = 0
let started = 0
let margin = 10
let t_busy_min = 10
let t_busy_max = 0
repeat 5
  let edge = 5e-9 + k*50e-9
  let stop = edge + 10e-9
  meas tran t_acc when v(ACC)=halfl rise=1 from=$&edge to=$&stop
  meas tran t_clr when v(xdut.clr)=halfl fall=1 from=$&t_acc to=$&stop
  let t_busy = -1
  meas tran t_busy when v(xdut.busy)=halfl rise=1 from=$&t_acc to=$&stop
  if t_busy gt 0
    let started = started + 1
    meas tran t_done_b when v(xdut.done_b)=highl rise=last from=$&t_acc to=$&t_busy
    let t_busy_ns = (t_busy - t_acc)*1e9
    let start_margin_ns = (t_clr - t_done_b)*1e9
    let t_busy_min = min(t_busy_min, t_busy_ns)
    let t_busy_max = max(t_busy_max, t_busy_ns)
    let margin = min(margin, start_margin_ns)
    echo "access $&k: busy $&t_busy_ns ns after ACC, done_b up $&start_margin_ns ns before the start pulse ends"
  else
    echo "access $&k: busy does not rise"
  end
  let k = k + 1
end
let missed_starts = 5 - started
echo "missed_starts = $&missed_starts"
* Print the timing only if every access started, so that a missed start fails the row
if missed_starts eq 0
  let busy_spread_ns = t_busy_max - t_busy_min
  let start_margin_ns = margin
  echo "t_busy_max_ns = $&t_busy_max"
  echo "busy_spread_ns = $&busy_spread_ns"
  echo "start_margin_ns = $&start_margin_ns"
end
.endc
.end
