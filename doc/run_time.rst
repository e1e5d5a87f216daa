Sign-off run time
=================

A whole ``signoff run signoff/apurel.toml`` simulates the macro about 30 times as transistors
(func, march and edge at every corner, the clamp at every corner at 0 and 70 C, retention,
wake, power and split) and about 600 small runs of one cell or one column with mismatch. Each
ngspice run uses one thread. A whole-macro run holds about 3.9 GB, so at most five run at once
on 23 GB, and ``make test`` takes its job count from ``scripts/jobs.py``.

The last whole run, ``bash .ci/run`` on a clean clone of 2bbfe2d with an empty HOME, CI=true and
four jobs (the count that ``scripts/jobs.py`` gave with other runs holding memory), spent 3933 s
(66 minutes) in the spec checks and 65.8 minutes in all, against 4148 s (69 minutes) for
6f9f0ef with five jobs. The limit is 45 minutes and the aim 30, and the whole run must also fit
in 120 minutes on a machine of two cores, so the run time stays on ``signoff/pending``.

Time per bench
--------------

The table is printed by ``python3 scripts/run_times.py build/signoff/apurel/spec`` from the
folders of that run. For a deck that prints it, the time is ngspice's analysis time of one core.
The single-cell and column benches print none, so their time is the wall time of each run while
three other runs shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 20 38

   * - Bench
     - Runs
     - Total (s)
     - Longest run (s)
     - Time
   * - march
     - 5
     - 5141
     - 1074
     - ngspice analysis
   * - snm
     - 480
     - 2418
     - 29
     - wall, under load
   * - clamp
     - 10
     - 2301
     - 253
     - ngspice analysis
   * - slice
     - 65
     - 1395
     - 36
     - wall, under load
   * - edge
     - 5
     - 1155
     - 239
     - ngspice analysis
   * - func
     - 6
     - 1084
     - 197
     - ngspice analysis
   * - wake
     - 1
     - 782
     - 782
     - ngspice analysis
   * - retention
     - 1
     - 359
     - 359
     - ngspice analysis
   * - split
     - 1
     - 162
     - 162
     - ngspice analysis
   * - power
     - 1
     - 152
     - 152
     - ngspice analysis
   * - flow
     - 1
     - 70
     - 70
     - wall, under load
   * - sa_offset
     - 60
     - 43
     - 1
     - wall, under load
   * - logic
     - 1
     - 6
     - 6
     - wall, under load

The march is the longest bench. It needs 64 accesses at every corner, and one whole-macro
access costs about 15 s of one core at a 0.5 ns maximum step, so each march run takes up to
1074 s (at fs). The whole-macro benches together need 11136 s of one core, which on four cores
is 46 minutes before any single-cell run.

What shortened the run
----------------------

Each change below gives the same figures as before within the noise of the integration, and
the design failure notes give the runs behind it.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Effect
   * - Accesses start on the edge after RDY rises, three cycles after reset instead of five
     - func 14 to 12 cycles, edge 18 to 16, march 70 to 68
   * - The array state is set with ``.ic`` on Q alone
     - the operating point of the clamp deck falls from 340 s to 140 s of one core
   * - The wake deck starts with its sixteen words in the array instead of writing them
     - 29 % fewer iterations in the wake run

What you should not change
--------------------------

A larger maximum time step, reltol or chgtol, and ``.options bypass=1``, all read wrong bits
or moved VVDD by tens of millivolts in earlier runs. More than five whole-macro runs do not fit
in memory, and every run keeps one thread.
