Apurel bit cell noise margins and write margin

* Build one cell from two instances, so that each loop input can be cut: half A
* of XA drives Q (xa.q) and half B of XB drives QB (xb.qb). The idle halves only
* load the nodes as the real ones would, and their outputs are overdriven.
XA bl bldum wl en vvdd vss apurel_bit
XB bldum blb wl en vvdd vss apurel_bit

* supplies
Vvdd vvdd 0 {vdd}
Vvss vss 0 0

* bitlines at VVDD through a small resistance
Vbl bl_src 0 dc {vdd}
Rbl bl_src bl 100
Vblb blb_src 0 dc {vdd}
Rblb blb_src blb 100
Vbld bld_src 0 dc {vdd}
Rbld bld_src bldum 100

* one read: EN falls, WL rises, WL falls, EN rises
Ven en_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 8n 0 8.2n {vdd})
Ren en_src en 100
Vwlh wl_base 0 dc 0
Vwl wl_src wl_base pwl(0 0 3n 0 3.2n {vdd} 7n {vdd} 7.2n 0)
Rwl wl_src wl 100

* Seevinck's noise sources, amp times dir (-1 pushes a stored 1 down, +1 a stored
* 0 up). They are on from the start, so that no noise edge couples into Q, and
* stay on to the end of the run, because a cell near its margin flips slowly.
Vamp amp 0 dc 0
Vdir dir 0 dc -1
Vshape shape 0 dc 1

* The loop inputs follow fq and fqb while loop is 0. A transient starts that way,
* from the stored state with the noise already on, and closes the loop within
* 1 ns. The butterflies keep the loop open and take both inputs from sweep.
Vloopdc loopdc 0 dc 0
Vloop loop loopdc pwl(0 0 0.5n 0 1n 1)
Vsweep sweep 0 dc 0
Vfq fq sweep dc 0
Vfqb fqb sweep dc 0
Bqb xa.qb 0 V = v(loop)*v(xb.qb) + (1 - v(loop))*v(fqb) - v(amp)*v(dir)*v(shape)
Bq xb.q 0 V = v(loop)*v(xa.q) + (1 - v(loop))*v(fq) + v(amp)*v(dir)*v(shape)

.nodeset v(xa.q)={vdd} v(xb.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vvdd) v(xa.q) v(xb.qb) v(bl) i(vbl)

* supply from the deck
op
let vd = v(vvdd)
let half = vd/2
set vd = "$&vd"
set half = "$&half"

* Hold the cell at the retention supply, read and write it at the active supply.
* The rows judge the hold SNM at 0.6 V and the read SNM and write margin at
* 0.85 V, so each sweep runs only on its own side of 0.7 V.
if $vd lt 0.7
  * hold butterfly with the loop cut
  dc vsweep 0 $vd 1m
  wrdata hold.txt v(xa.q) v(xb.qb)
  echo "note: read SNM and write margin are not run below 0.7 V"
  quit 0
end

* Write margin is the BL voltage at which Q falls through VVDD/2 as BL is swept
* down with WL and EN high. A cell that has not flipped by 0 V is swept again to
* -VVDD/2, so that it gives a negative figure. The sweep to 0 V gives the same
* points as the first part of the longer one.
alter vwlh dc = $vd
alter vloopdc dc = 1
dc vbl $vd 0 -1m
let qlow = vecmin(v(xa.q))
if qlow ge $half
  let bottom = -$vd/2
  set bottom = "$&bottom"
  dc vbl $vd $bottom -1m
end
wrdata write.txt v(xa.q) v(bl)
alter vloopdc dc = 0
alter vwlh dc = 0
alter vbl dc = $vd
destroy all

* Bounds first: no noise must hold both states, VVDD/2 must flip one. Then bisect
* to 1 mV. A step ends at the first state that flips, and the state that flipped
* last is read first, because the weaker lobe flips at every amplitude above the
* margin.
set lo = 0
set hi = $half
set first = 1
set second = 0
set pass = 0
let gap = $hi - $lo
while gap gt 1m
  if $pass eq 0
    set amp = $lo
  else
    if $pass eq 1
      set amp = $hi
    else
      let mid = ($lo + $hi)/2
      set amp = "$&mid"
    end
  end
  alter vamp dc = $amp
  set held = 1
  foreach turn 1 2
    if $held eq 1
      if $turn eq 1
        set state = $first
      else
        set state = $second
      end
      if $state eq 1
        alter vdir dc = -1
        alter vfq dc = $vd
        alter vfqb dc = 0
      else
        alter vdir dc = 1
        alter vfq dc = 0
        alter vfqb dc = $vd
      end

      * End the read once the stored nodes are within 3 % of the flipped rails or have
      * crossed, or once their difference has not moved toward a flip over the last 20 ns.
      * A held cell first creeps inward from its rails, and near the margin a cell at sf
      * flips over microseconds, so the window grows by four, and a cell still
      * undecided at the bound fails the run.
      set decided = 0
      foreach stoptxt 58.2n 232.8n 931.2n 3724.8n
        if $decided eq 0
          destroy all
          tran 20p $stoptxt 0 50p
          let last = length(time) - 1
          let qend = v(xa.q)[last]
          let qbend = v(xb.qb)[last]
          let past = time[last] - 20n
          set pasttxt = "$&past"
          meas tran qpast find v(xa.q) at=$pasttxt
          meas tran qbpast find v(xb.qb) at=$pasttxt
          let rail = 0.03*$vd
          let top = $vd - rail
          if $state eq 1
            if qend lt rail and qbend gt top
              set held = 0
              set decided = 1
            else
              let drift = (qend - qbend) - (qpast - qbpast)
              if drift gt -0.2m and qend gt qbend
                set decided = 1
              end
              if qend lt qbend
                set held = 0
                set decided = 1
              end
            end
          else
            if qend gt top and qbend lt rail
              set held = 0
              set decided = 1
            else
              let drift = (qbend - qend) - (qbpast - qpast)
              if drift gt -0.2m and qend lt qbend
                set decided = 1
              end
              if qend gt qbend
                set held = 0
                set decided = 1
              end
            end
          end
        end
      end
      if $decided eq 0
        echo "ERROR: the read at noise $amp V neither reached the rails nor settled within 3.7 us of EN rising"
        quit 1
      end

      * read current of a stored 0 with no noise
      if $pass eq 0
        if $state eq 0
          meas tran iread avg i(vbl) from=5n to=7n
          let iread_ua = -iread*1e6
          echo "i_read_ua = $&iread_ua"
        end
      end
      destroy all

      * put the state that flipped first in the next step
      if $held eq 0
        set first = $state
        if $state eq 1
          set second = 0
        else
          set second = 1
        end
      end
    end
  end

  if $pass eq 0
    if $held eq 0
      echo "ERROR: read SNM bisection at its lower bound: the cell flips with no noise"
      quit 1
    end
  end
  if $pass eq 1
    if $held eq 1
      echo "ERROR: read SNM bisection at its upper bound: no flip at VVDD/2"
      quit 1
    end
  end
  if $pass ge 2
    if $held eq 1
      set lo = $amp
    else
      set hi = $amp
    end
  end
  let next = $pass + 1
  set pass = "$&next"
  let gap = $hi - $lo
end
let snm = $lo*1000
echo "read_snm_mv = $&snm"
quit 0
.endc

.end
