* Apurel sense amplifier offset

* supplies
Vvdd vvdd 0 {vdd}
Vss vss 0 0

* bitlines 50 mV under VVDD, BL above BLB by the split under test
Vcm cm 0 {vdd-0.05}
Vsplit blsrc cm dc 0
Rbl blsrc bl 1k
Rblb cm blb 1k
Cbl bl 0 30f
Cblb blb 0 30f

* one strobe
Vsae saesrc 0 pwl(0 0 4n 0 4.2n {vdd})
Rsae saesrc sae 200

Xdut bl blb sae do dob done 0 vvdd vss apurel_sa
Cdone done 0 5f

.save v(xdut.op) v(xdut.on)
.tran 5p 7n 0 20p

.control
set num_threads=1

* bisect the split at which op and on swap, to 0.1 mV
set low = -0.05
set high = 0.05
let step = 0
while step < 10
  let middle = ($low + $high)/2
  alter vsplit dc = $&middle
  tran 5p 7n 0 20p
  let decision = v(xdut.on)[length(v(xdut.on))-1] - v(xdut.op)[length(v(xdut.op))-1]
  if decision > 0
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  echo "step $&step split $&middle decision $&decision"
  let step = step + 1
  destroy all
end

* Print no figure when the search ended at a bound, so that the run fails.
let offset_mv = ($low + $high)/2*1e3
if abs(offset_mv) < 49
  echo "offset_mv = $&offset_mv"
else
  echo "offset search ended at a bound"
end
.endc
.end
