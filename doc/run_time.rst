Sign-off run time
=================

A whole ``signoff run signoff/apurel.toml`` simulates the macro about 30 times as transistors
(func, march and edge at every corner, the clamp at every corner at 0 and 70 C, retention,
wake, power and split) and about 600 small runs of one cell or one column with mismatch. Each
ngspice run uses one thread. A whole-macro run holds about 3.9 GB, so at most five run at once
on 23 GB, and ``make test`` takes its job count from ``scripts/jobs.py``.

The last whole run, ``bash .ci/run`` on a clean clone of 6f9f0ef with an empty HOME, CI=true and
five jobs, spent 4148 s (69 minutes) in the spec checks, against 5276 s (88 minutes) for 9800fdd.
The limit is 45 minutes and the aim 30, so the run time stays on ``signoff/pending``.

Time per bench
--------------

The table is printed by ``python3 scripts/run_times.py build/signoff/apurel/spec`` from the
folders of that run. For a deck that prints it, the time is ngspice's analysis time of one core.
The single-cell and column benches print none, so their time is the wall time of each run while
four other runs shared the machine.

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
     - 6914
     - 1482
     - ngspice analysis
   * - clamp
     - 10
     - 3303
     - 388
     - ngspice analysis
   * - snm
     - 480
     - 2802
     - 36
     - wall, under load
   * - slice
     - 65
     - 1999
     - 36
     - wall, under load
   * - edge
     - 5
     - 1522
     - 310
     - ngspice analysis
   * - func
     - 6
     - 1286
     - 224
     - ngspice analysis
   * - wake
     - 1
     - 976
     - 976
     - ngspice analysis
   * - retention
     - 1
     - 495
     - 495
     - ngspice analysis
   * - split
     - 1
     - 218
     - 218
     - ngspice analysis
   * - power
     - 1
     - 217
     - 217
     - ngspice analysis
   * - flow
     - 1
     - 95
     - 95
     - wall, under load
   * - sa_offset
     - 60
     - 67
     - 1
     - wall, under load
   * - logic
     - 1
     - 11
     - 11
     - wall, under load

The march is the longest bench. It needs 64 accesses at every corner, and one whole-macro
access costs about 20 s of one core at a 0.5 ns maximum step, so each march run takes about
1400 s. The whole-macro benches together need 14931 s of one core, which on five cores is 50
minutes before any single-cell run.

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
