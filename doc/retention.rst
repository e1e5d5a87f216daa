Retention
=========

In retention the header in ``apurel_pwr`` is off, with its gate driven to VDDL so that it sits
in super cut-off, and an nfet source follower holds the array supply VVDD near 0.65 V. The
follower's drain is on VDDA and its gate is switched to VREF while CLAMP_EN is high. It sets
VVDD at VREF minus its own VGS at the current that the domain draws, and it can only source
current. The array, the row decoder, the columns, the sense amplifiers, the control block and
both replicas stay on VVDD, so WL stays low and EN high while the cells hold their data.

Two more parts of ``apurel_pwr`` set the level:

- The entry discharge, a diode-connected 0.42/8 um nfet switched in by CLAMP_EN, pulls VVDD
  down from VDDA after the header turns off. Its current falls by decades as VVDD nears the
  level, so it cannot undershoot and needs no clock. At 0 C it carries most of the follower's
  current, and because both are nfets the level then depends little on the corner.
- The leakage replica sources a copy of the domain's pfet leakage into VVDD. At 70 C the
  domain leaks mostly through off pfets, which the follower's VGS does not track. Twenty off
  pfets drawn like the cell's pull-up feed a 4 to 150 um pfet mirror, so the follower carries
  a smaller share of the load at the corners where the pfets are fast.

The sequencer enters retention four clock edges after RET is sampled high (RDY falls, ISO
rises, CLAMP_EN rises, HDR_OFF rises), and the clock may then be stopped low. Wait until VVDD
has settled before you rely on the retention current below. The settling times are in the level
table.

The figures on this page hold when retention is entered after the leakage replica has settled
following power-up. A fast rise of VDDA couples the replica's gate up with it, and the gate then
falls to its own level only through the leakage of the twenty sensor pfets, which takes
microseconds and longer when cold. Until then the mirror sources nothing into VVDD. An entry
soon after VDDA rises therefore undershoots the level, at fs, 70 C below 0.6 V, and settles
later than the level table gives. The clamp testbench starts from an operating point with the
supplies up, and no testbench of the project enters retention that soon after power-up.

VREF
----

You must supply VREF at 1.22 V. It draws no DC current: it only charges the follower's gate
through a transmission gate. The table gives the range of VREF over which the settled level
stays within 0.6 to 0.7 V at the corners that set each end, for an entry made after the leakage
replica has settled, so VREF may lie within -51 mV and +39 mV of its nominal value.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Run
   * - VREF, nominal
     - 1.22 V
     - the value in every whole-macro testbench
   * - VREF, lowest
     - 1.169 V
     - ``make clamp-vref`` on the netlists of 5f5dcc8, fs, 70 C, schematic (VVDD reaches 0.6 V)
   * - VREF, highest
     - 1.259 V
     - ``make clamp-vref`` on the netlists of 5f5dcc8, sf, 70 C, schematic (VVDD reaches 0.7 V)

``make clamp-vref`` runs the clamp testbench twice, at the corner and temperature that give
the lowest and the highest level (``CLAMP_LOW`` and ``CLAMP_HIGH``, by default ``fs:70`` and
``sf:70``). Each run settles at 1.22 V and then steps VREF by 10 mV, down at the low end and up
at the high end, and the level of each step is extrapolated from three samples. The edge is
interpolated between the two steps that straddle the limit. The result is printed and written
to ``build/clamp_vref/summary.txt``. If a later change moves an end of the level to another
corner, set the two variables to match.

Clamp level
-----------

The clamp testbench writes the checkerboard into every row, enters retention, stops the clock
and holds for 100 us. ``v_ret_min_v`` is the lowest VVDD after CLAMP_EN rises or the settled
level, whichever is lower, ``v_ret_final_v`` the settled level (extrapolated from three samples)
and ``t_settle_us`` the time from CLAMP_EN until VVDD stays within 10 mV of that level. The
specification requires at least 0.6 V and at most 1000 us, and the project holds the level to at
most 0.7 V.

The whole sign-off run of 2bbfe2d (``bash .ci/run`` on a clean clone, schematic, VREF at
1.22 V) gives these levels in the clamp testbench, the figures that the rows are judged on.
``v_ret_min_v`` equals the settled level within 0.3 mV at every corner, so in an entry made after
the leakage replica has settled VVDD does not dip below it on the way down. The levels and
settling times hold for such an entry. The corners' supplies are those of the sign-off
configuration.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Level at 0 C (V)
     - Settle at 0 C (us)
     - Level at 70 C (V)
     - Settle at 70 C (us)
   * - tt (VDDA 0.9 V)
     - 0.6368
     - 8.8
     - 0.6590
     - 4.8
   * - ss (VDDA 0.85 V)
     - 0.6364
     - 12.7
     - 0.6654
     - 6.7
   * - ff (VDDA 0.95 V)
     - 0.6374
     - 6.2
     - 0.6418
     - 2.6
   * - sf (VDDA 0.85 V)
     - 0.6418
     - 5.0
     - 0.6745
     - 3.3
   * - fs (VDDA 0.85 V)
     - 0.6311
     - 16.2
     - 0.6273
     - 4.1

The lowest level is at fs, 70 C (27.3 mV above 0.6 V) and the highest at sf, 70 C (25.5 mV
below 0.7 V). The settling times are about a quarter of those before the decap's switch moved to
its gate side (70.1 us at fs, 0 C in the run of 6f9f0ef), because in retention the switch cuts
the decap off VVDD, so the entry discharge no longer pulls the decap down with VVDD.

Retention current
-----------------

``make supply-split SPLIT_BENCH=retention SPLIT_CORNER=ff`` measures the retention current per
block at ff, 70 C (VDDA 0.95 V, VDDL 1.89 V, clock stopped). It runs a copy of the retention
testbench with a 0 V source in series with each block's supply pins, integrates with gear, and
gives each source's mean current over the two halves of the window that ``retention_current``
is measured in, 16.52 to 20.52 us, once VVDD has settled. The two halves agree to 0.1 nA on
every line. The table gives the run on the cells of 77d7e0b (schematic), against the plan's
budget.

.. list-table:: Retention current at ff, 70 C (nA), ``make supply-split SPLIT_BENCH=retention SPLIT_CORNER=ff``, cells of 77d7e0b, schematic
   :header-rows: 1
   :widths: 50 14 14 22

   * - Line
     - Budget
     - Measured
     - Supply and note
   * - array, 256 cells at the retention level
     - 500
     - 125.0
     - VVDD
   * - VVDD periphery: sense amplifiers
     - 250 (the whole periphery)
     - 329.0
     - VVDD; 13.4 um of off pfet in each amplifier
   * - VVDD periphery: columns, row decoder, control block, both replicas
     -
     - 7.8
     - VVDD (columns 4.6, write replica 2.0, row decoder 0.9, control 0.2, column replica 0.1)
   * - header in super cut-off
     - 50 (with the follower and replica)
     - 0.0
     - VDDA through the header
   * - follower
     -
     - 0.0
     - VDDA: 434.7 nA, all of it fed into VVDD for the lines above and below
   * - leakage replica, its own share
     -
     - 7.0
     - VDDA: 166.8 nA, of which 159.8 nA is fed into VVDD
   * - entry discharge, standing at the retention level
     - 50
     - 132.9
     - VVDD
   * - 16 level shifters with ISO high
     - 200
     - 1.0
     - VDDL
   * - logic with the sequencer
     - 300
     - 5.8
     - VDDL
   * - row decoder, control block, columns and header driver at VDDL
     -
     - 1.1
     - VDDL (row decoder 0.4, control 0.5, columns 0.1, header driver 0.1)
   * - margin
     - 150
     -
     -
   * - total (limit 1500, stretch 600)
     - 1500
     - 609.4
     - VDDA 601.5, VDDL 7.9

The same run prints the bench's own figures: ``i_ret_ua`` 0.6094 (VDDA 0.6015, VDDL 0.0079) with
a settling ratio of 0.0003 %, and 2.83 uA with the clock running in retention. The
``retention_current`` row (1.5 uA) is met. The stretch row (0.6 uA) was missed there by 9 nA.
Since the sense amplifier's inverter pfets went from 4 to 2 um, the whole sign-off run of
871d600 gives ``i_ret_ua`` 0.523 uA at ff, 70 C, and the stretch row is met.

Two lines are over their budget. The sense amplifiers' outputs leave one of DO and DOB low and
both inverted latch nodes low, so two 4 um inverter pfets, one 5 um output pfet and a 0.42 um
keeper are off with 0.6 V across them, 13.4 um in all, which leak about 1.4 nA/um at 0.15 um
and ff, 70 C. The sense amplifier retention bench (``signoff sim benches/blocks/supply.toml sa_ret --corner ff
--at temp=70``, schematic) gives 18.5 nA an amplifier, and 2.0 nA with the inverter and output
pfets at 0.18 um in a scratch copy of the cell. That change slowed the resolve at ss from 2.50 to 4.63 ns and at sf from 2.80 to
7.27 ns in the amplifier bench (``signoff sim benches/blocks/datapath.toml sa``), so it is not
taken. The entry discharge carries 133 nA at ff, 70 C because it also sets the level at 0 C;
see the clamp level above.

The tail switch is not the leak: at 8/0.25 um lvt, 8/0.15 um nfet_01v8 and 12/0.15 um
nfet_01v8 (scratch copies) the retention bench gave 18.3, 18.3 and 18.2 nA.

The block testbench ``benches/blocks/pwr_replica.sp`` gives the replica's own share at
0.62 V, the current that it draws from VDDA beyond what it feeds into VVDD: 7.0 nA at ff, 70 C
and 18.0 nA at fs, 70 C (``signoff sim benches/blocks/supply.toml pwr_replica --corner ff``,
schematic). The replica's output is not a new load, because it supplies part of the leakage
that the follower supplied before. The level at ff, 70 C rose from 0.613 V to 0.637 V, and the
domain's leakage and the entry discharge rise with it.
