* Apurel sense amplifier offset

* supplies
Vvdd vvdd 0 {vdd}
Vss vss 0 0

* Precharge both bitlines to VVDD, discharge the lower one by the split under test and
* release both 0.8 ns before SAE. They float from then on, so the kickback of the input pair
* stays on them as in a read.
Vramp ramp 0 pwl(0 0 1n 0 1.5n 1)
Vsplit split 0 dc 0
Bbl blsrc 0 v = {vdd} - v(ramp)*(abs(v(split)) - v(split))/2
Bblb blbsrc 0 v = {vdd} - v(ramp)*(abs(v(split)) + v(split))/2
Vrelease release 0 pwl(0 1 3.1n 1 3.2n 0)
Sbl blsrc bl release 0 hold
Sblb blbsrc blb release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e15

* One column's bitline less the amplifier's own input, from bl_cap.sp on the schematic over
* 100 mV under VVDD with SAE low: 34.4 fF at tt and 37.7 fF at fs (38.2 and 41.5 fF with the
* amplifier). The tt figure is used at both corners because the smaller load takes the larger
* kickback. The extracted bitline will replace it.
Cbl bl 0 34.4f
Cblb blb 0 34.4f

* one strobe
Vsae saesrc 0 pwl(0 0 4n 0 4.2n {vdd})
Rsae saesrc sae 200

Xdut bl blb sae do dob done 0 vvdd vss apurel_sa
Cdone done 0 5f

.save v(xdut.op) v(xdut.on) v(bl) v(blb)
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
  if step < 10
    destroy all
  end
end

* kickback on BL in the last step, floating level before SAE to the end
* Vector arithmetic stands in for meas so that no extra figure is printed.
let floating = v(bl) + 10*(time lt 3.5n) + 10*(time gt 3.9n)
let kick_mv = (vecmin(floating) - v(bl)[length(v(bl))-1])*1e3
echo "kick_mv = $&kick_mv"

* Print no figure when the search ended at a bound, so that the run fails.
let offset_mv = ($low + $high)/2*1e3
if abs(offset_mv) < 49
  echo "offset_mv = $&offset_mv"
else
  echo "offset search ended at a bound"
end
.endc
.end
