Sign-off run time
=================

A whole ``signoff run signoff/apurel.toml`` simulates the macro about 30 times as transistors
(func, march and edge at every corner, the clamp at every corner at 0 and 70 C, retention,
wake, power, and the reset deck at tt and sf) and about 600 small runs of one cell or one column with mismatch. Each
ngspice run uses one thread. A whole-macro run holds about 3.9 GB, so at most five run at once
on 23 GB, and ``make test`` takes its job count from ``scripts/jobs.py``.

The last whole run, ``bash .ci/run`` on a clean clone of 4748f45 with an empty HOME, CI=true and
five jobs, spent 3922 s (65 minutes) in the spec checks and 68.1 minutes in all, with 324
minutes of user time. The split bench is now part of func, and the reset deck (two runs) and 30
more slice samples at sf, 0 C were added. The limit is 45 minutes and the aim 30, and the whole
run must also fit in 120 minutes on a machine of two cores, so the run time stays on
``signoff/pending``.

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
     - 5414
     - 1124
     - ngspice analysis
   * - clamp
     - 10
     - 3168
     - 445
     - ngspice analysis
   * - snm
     - 480
     - 3018
     - 33
     - wall, under load
   * - slice
     - 95
     - 2459
     - 40
     - wall, under load
   * - edge
     - 5
     - 1179
     - 240
     - ngspice analysis
   * - func
     - 6
     - 1100
     - 193
     - ngspice analysis
   * - wake
     - 1
     - 1040
     - 1040
     - ngspice analysis
   * - reset
     - 2
     - 632
     - 319
     - ngspice analysis
   * - retention
     - 1
     - 485
     - 485
     - ngspice analysis
   * - power
     - 1
     - 185
     - 185
     - ngspice analysis
   * - flow
     - 1
     - 82
     - 82
     - wall, under load
   * - sa_offset
     - 60
     - 65
     - 1
     - wall, under load
   * - logic
     - 1
     - 7
     - 7
     - wall, under load

The march is the longest bench. It needs 64 accesses at every corner, and one whole-macro
access costs about 15 s of one core at a 0.5 ns maximum step, so each march run takes up to
1124 s. The whole-macro benches together need 13203 s of one core, which on five cores is
44 minutes before any single-cell run.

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
