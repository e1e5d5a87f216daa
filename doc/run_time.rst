Sign-off run time
=================

A whole ``signoff run signoff/apurel.toml`` simulates the macro 32 times as transistors (func,
march and edge at every corner, func at fs, 70 C, the march with inputs 2 ns after the edge at
ss, the clamp at every corner at 0 and 70 C, retention, wake, power, and the reset deck at tt
and sf) and runs about 600 small decks of one cell, one column or the control block. Each
ngspice run uses one thread. A whole-macro run holds about 3.9 GB, so at most five run at once
on 23 GB, and ``make test`` takes its job count from ``scripts/jobs.py``: one run a core, one
for every 4.6 GB of free memory, and five at the most. Under ``taskset -c 0,1`` it runs two.

The run must end within 100 minutes on a machine of two cores, which leaves 20 minutes under
CI's 120, and it must also make room for the drawn array's configuration and the model bench.
``python3 scripts/run_times.py build/signoff/apurel/spec`` prints the time of every bench of a
run from its folders.

Where the time goes
-------------------

The table gives one run of each deck as it was before the cuts below, from ``signoff sim`` of
scratch copies of the decks of d4fd0ec with ``rusage all`` and the time vector written out
(schematic, tt, and ss for func), while five whole-macro runs shared the machine. The model
load of a whole-macro deck takes 15 s (12.5 s user, 2.5 s system) and 0.2 s in a one-cell deck.
Most of the 3.9 GB is the 48 model bins that the kit's continuous models copy into every
transistor: a deck of 50 cells held 337 MB with the kit's models and 48 MB with a copy cut to
the two bins it used.
The fine windows are those of the step guard of each deck (below): a read from 1 ns before
its edge to 20 ns after it, a write to the next edge.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 12 10 12 17 17

   * - Deck
     - Runs
     - Operating point (s)
     - Transient (s)
     - Points
     - Iterations
     - Points a ns in the windows
     - Points a ns outside
   * - march
     - 5
     - 5
     - 1028
     - 12014
     - 56095
     - 3.42
     - 2.78
   * - wake
     - 1
     - 172
     - 722
     - 10685
     - 37855
     - 10.91
     - 0.06
   * - retention
     - 1
     - 97
     - 322
     - 4518
     - 16752
     - 6.40
     - 0.16
   * - edge
     - 5
     - 6
     - 256
     - 2681
     - 11949
     - 3.49
     - 2.65
   * - clamp
     - 10
     - 140
     - 158
     - 2447
     - 8348
     - (none)
     - 0.02
   * - reset
     - 2
     - 92
     - 149
     - 1968
     - 8154
     - 3.56
     - 2.57
   * - func (ss)
     - 6
     - 7
     - 155
     - 1964
     - 8712
     - 3.30
     - 2.55
   * - power
     - 1
     - 5
     - 159
     - 1983
     - 8658
     - 3.43
     - 2.60

A transient iteration of the whole macro costs 18 to 24 ms of one core, three quarters of it in
device evaluation (matrix load) and a tenth in the factorization, and it is slower while more
runs share the machine: the same func run took 207 s beside five other whole-macro runs and
160 s beside three. An snm run took 12.6 s at 0.85 V, where the read SNM is bisected with
transient reads, and 3.0 s at 0.6 V, where only the DC sweeps ran. A DC point takes about 30
Newton iterations, because under the kit's HSPICE compatibility mode ngspice solves a whole
operating point at every point of a ``.dc`` sweep. A slice run takes 22 to 28 s of one core.

The time points fall in three kinds. Each edge of CLK or of an input restarts the step, and the
buffers and the logic switching behind it take about 15 points. Inside an access the step
follows the truncation error and the 0.5 ns cap. Between accesses nothing moves, but the 0.5 ns
cap still set two points a nanosecond. The decks with a retention hold spent most of their
points in their accesses (ten points a nanosecond from their breakpoint trains) and in the
hold at a 20 to 50 ns cap, and three of them solved an operating point with 256 ``.ic`` nodes,
which ngspice walks once for each node in every iteration.

What was cut
------------

Each change gives the figures of the old deck, run against run, and the design failure notes
give the runs and the figures (sections "Time step between accesses", "Work in the sampled
benches", "Operating point of the retention decks" and "Step through the retention hold").

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Effect in one run
   * - A step guard in every access (three 270 MHz sources on 1 pF that hold the step at 0.45
       to 0.50 ns) with a 5 ns cap between accesses, in place of a 0.5 ns cap everywhere
     - func 8712 to 7717 iterations at ss, edge 12204 to 11136, reset 8154 to 6311 (with the
       pull below), power 8658 to 7578, march 55832 to 54689
   * - The same guard in wake and retention, in place of breakpoint trains
     - wake 37855 to 33302 iterations at ss
   * - A 1 uA pull on the low node of every cell for the first nanosecond, in place of ``.ic``
     - the operating point of clamp, retention, wake and reset falls from 82 to 172 s to 5 to
       11 s
   * - A 200 ns cap through the retention hold of clamp, retention and wake
     - clamp 8348 to about 4000 iterations, wake 33302 to 19827, retention 16062 to 14204
   * - snm: a bisection step ends at the first state that flips, the write sweep stops at 0 V
       unless the cell has not written, the hold butterfly runs only below 0.7 V and the write
       sweep only above it, and the butterfly no row reads is gone
     - 17 % less at 0.85 V, 0.9 s instead of 3 to 4 s at 0.6 V
   * - slice: the run ends at 215.2 ns, after the last Q sample
     - 2 % fewer points

The march barely moved. Half of its 64 accesses are writes, whose window runs to the next edge,
and the edge bursts of its reads stay, so it keeps 98 % of its iterations and 38 % of the run.

The run on two cores
--------------------

``bash .ci/run`` on a clean clone of 1e78aeb, with an empty HOME, CI=true and
``taskset -c 0,1`` (so ``scripts/jobs.py`` gave two jobs), ended SIGNOFF OPEN with the same
verdict on every row as the run of 5b83bea: 38 of 39 spec items (``model_access_agreement``
open), both faults caught and 137 unit tests. It took 121.4 minutes, of which 7106 s were spec
checks and 169 s the faults, with 235 minutes of user and 3.8 of system time. On 8 cores with
five jobs, ``bash .ci/run`` on a clean clone of 112f79d, which has the same decks, took
49.8 minutes, 2836 s of them spec checks, with 234 minutes of user time (the run of 5b83bea
had taken 78.7). The table is ``scripts/run_times.py`` on the folders of the two-core
run. A deck
that prints its analysis time gives it, the others give the wall time of each run, which on two
cores is its CPU time. Each whole-macro run adds about 15 s of model load to the figures.

.. list-table::
   :header-rows: 1
   :widths: 12 7 10 10 10 10 11 10 10 10

   * - Bench
     - Runs
     - Total (s)
     - Operating point (s)
     - Transient (s)
     - Points
     - Iterations
     - Points a ns inside
     - Points a ns outside
     - Longest run (s)
   * - march
     - 5
     - 5229
     - 27
     - 5202
     - 57524
     - 272677
     - 3.62
     - 1.76
     - 1109
   * - slice
     - 95
     - 2683
     -
     -
     -
     -
     -
     -
     - 43
   * - snm
     - 480
     - 1611
     -
     -
     -
     -
     -
     -
     - 25
   * - edge
     - 5
     - 1090
     - 28
     - 1062
     - 11495
     - 56007
     - 3.78
     - 1.45
     - 242
   * - func
     - 6
     - 884
     - 29
     - 854
     - 9692
     - 46819
     - 3.62
     - 1.26
     - 164
   * - clamp
     - 10
     - 812
     - 64
     - 748
     - 9541
     - 39194
     -
     - 0.01
     - 87
   * - wake
     - 1
     - 389
     - 7
     - 382
     - 4085
     - 19827
     - 4.17
     - 0.02
     - 389
   * - retention
     - 1
     - 287
     - 5
     - 282
     - 3516
     - 14204
     - 4.47
     - 0.12
     - 287
   * - reset
     - 2
     - 271
     - 19
     - 252
     - 2668
     - 13474
     - 3.85
     - 1.18
     - 142
   * - power
     - 1
     - 154
     - 5
     - 148
     - 1608
     - 7578
     - 3.63
     - 1.28
     - 154
   * - flow
     - 1
     - 111
     -
     -
     -
     -
     -
     -
     - 111
   * - sa_offset
     - 60
     - 44
     -
     -
     -
     -
     -
     -
     - 1
   * - logic
     - 1
     - 7
     -
     -
     -
     -
     -
     -
     - 7

The benches took 13571 s, and with the model loads, the faults and the set-up the run needed
about 14300 s of one core, so two cores could not end it much before 120 minutes. An iteration
of the whole macro cost 19 ms with two runs at once, about what it cost with four.

Budget on two cores
-------------------

100 minutes on two cores is 12000 s of one core. The budget below also holds the drawn array's
configuration and the model bench, estimated from the edge deck: the array bench drives rows 0
and 15 of the array with its column, sense and row driver blocks, about a fifth of the macro's
devices, so five corners take about 300 s, with 120 s for DRC, LVS and extraction; the
extracted capacitance is assumed to add 5 % to every whole-macro run; and the model bench reads
the macro once at each corner, as edge does (about 220 s), with 100 s of block runs in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Deck
     - Two-core run of 1e78aeb (s)
     - Budget (s)
     - Still to cut (s)
   * - march
     - 5229
     - 3400
     - 1829
   * - slice
     - 2683
     - 1450
     - 1233
   * - snm
     - 1611
     - 1200
     - 411
   * - edge
     - 1090
     - 800
     - 290
   * - func
     - 884
     - 700
     - 184
   * - clamp
     - 812
     - 600
     - 212
   * - wake, retention, reset and power
     - 1101
     - 870
     - 231
   * - flow, logic and sa_offset
     - 162
     - 160
     - 2
   * - model loads, faults and set-up
     - about 730
     - 770
     - 0
   * - array configuration
     - not built
     - 420
     -
   * - extracted array in the whole-macro decks
     - not built
     - 430
     -
   * - model bench
     - not built
     - 1200
     -
   * - total
     - about 14300
     - 12000
     - about 4400

The budget is not met. The march alone is 38 % of the run, and neither a coarser step nor
fewer accesses is open to it, so the next cut must lower the device evaluations of an access:
fewer Newton iterations a point (4.7 in the march), or event-driven logic wherever the rows
allow it. The run time stays on ``signoff/pending`` with the figure of this run.

What you should not change
--------------------------

A larger maximum time step inside an access, reltol or chgtol, and ``.option bypass=1`` all
read wrong bits or moved VVDD by tens of millivolts in earlier runs. The 0.5 ns step itself
reads the split at SAE about 21 mV low and the droop about 6 mV low at ss against a 0.1 ns
step, so no coarser step inside an access is safe. Gear integration in the access decks moved
the split by 20 mV and took more points. A coarser step in the slice moved single splits by up
to 13 mV. Shorter write windows and ``itl4`` changed nothing or cost more iterations.
