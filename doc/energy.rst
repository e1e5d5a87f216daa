Active energy
=============

The macro draws its active energy from two supplies. VDDL (1.8 V) feeds the logic, the access
control, the row select, the write enables and the output level shifters, so a node swung to
1.8 V costs four times the energy of the same capacitance swung to VVDD. VDDA (0.9 V at tt)
feeds VVDD through the header, and carries the bitlines, the wordlines and EN, the sense
amplifiers and the VVDD-swing PCH_B and SAE wires. The specification holds the macro to 80 uW
at tt, 25 C, with reads and writes alternating at 20 MHz, which is 4.0 pJ a cycle.

Measured energy at tt
---------------------

``benches/power.sp`` alternates writes and reads at 20 MHz and alternates the written word
between 0xAAAA and 0x5555, so every bit of DL toggles in each write and every bit of DO, DOB
and Q in each read. The tables give the charge that each block draws from each supply in one
read cycle and in one write cycle, the mean of the bench's four reads and four writes (cycles
starting at 270 to 620 ns), and the energy per cycle (charge times supply, averaged over a read
and a write). All figures are from the schematic with estimated wire loads.

You make the split with ``make supply-split`` (``SPLIT_BENCH=power SPLIT_CORNER=tt``, the
defaults). ``scripts/supply_split.py`` writes a copy of the macro top into ``build/split`` with a
0 V source in series with each block's VDDL and VVDD pins and with VDDA into the header, and a
copy of the power bench that integrates each source's current with gear over each cycle.
``SPLIT_DEVICES=ctrl`` splits the control block device by device as well. The copy integrates
with gear, because the trapezoidal rule rings through the supplies' 0.5 ohm.

.. list-table:: Runs behind the energy tables
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Command
     - Netlist
     - p_active_uw (gear)
   * - C
     - ``make supply-split SPLIT_DEVICES=ctrl``, tt, schematic
     - cells of fe2f157
     - 84.3
   * - D
     - ``make supply-split SPLIT_DEVICES=ctrl``, tt, schematic
     - cells of 77d7e0b
     - 75.6

The locked row is judged on the bench itself, which integrates with the trapezoidal rule.
``signoff sim signoff/apurel.toml power --corner tt -j 1`` on the cells of 77d7e0b gives
76.06 uW with no errors (schematic), against 80 uW.

.. list-table:: Charge per cycle (fC) and energy per cycle (pJ) at tt, runs C and D, schematic
   :header-rows: 1
   :widths: 16 8 28 8 8 8 8 8 8

   * - Block
     - Supply
     - Budget line
     - Read, C
     - Write, C
     - Read, D
     - Write, D
     - pJ, C
     - pJ, D
   * - logic
     - VDDL
     - registers, clock gates, clock input, sequencer
     - 156
     - 637
     - 155
     - 633
     - 0.713
     - 0.709
   * - ctrl
     - VDDL
     - three lines, see the control block table
     - 720
     - 517
     - 632
     - 460
     - 1.113
     - 0.984
   * - ctrl
     - VVDD
     - three lines, see the control block table
     - 696
     - 307
     - 641
     - 302
     - 0.451
     - 0.425
   * - write_replica
     - VDDL
     - WL, EN, row gates, ctrl and replica bitline
     - 0
     - 18
     - 0
     - 16
     - 0.016
     - 0.014
   * - write_replica
     - VVDD
     - WL, EN, row gates, ctrl and replica bitline
     - 3
     - 51
     - 3
     - 51
     - 0.024
     - 0.024
   * - col_replica
     - VVDD
     - bitlines
     - 62
     - 85
     - 62
     - 85
     - 0.066
     - 0.066
   * - rowdec
     - VDDL
     - WL, EN, row gates, ctrl and replica bitline
     - 146
     - 121
     - 146
     - 121
     - 0.240
     - 0.240
   * - rowdec
     - VVDD
     - WL, EN, row gates, ctrl and replica bitline
     - 198
     - 126
     - 183
     - 133
     - 0.146
     - 0.142
   * - array
     - VVDD
     - bitlines
     - 142
     - 159
     - 135
     - 164
     - 0.135
     - 0.135
   * - col x16
     - VDDL
     - bitlines
     - -0
     - 44
     - 0
     - 44
     - 0.040
     - 0.040
   * - col x16
     - VVDD
     - bitlines
     - 526
     - 688
     - 493
     - 671
     - 0.547
     - 0.524
   * - sa x16
     - VVDD
     - sense amplifiers and SR latches
     - 811
     - 10
     - 637
     - 13
     - 0.369
     - 0.292
   * - ls x16
     - VDDL
     - level shifters and Q loads
     - 379
     - 3
     - 189
     - 2
     - 0.344
     - 0.172
   * - pwr, decap switch
     - VVDD
     - none (the VVDD decap switch)
     - 14
     - 13
     - 17
     - 8
     - 0.012
     - 0.011
   * - pwr, header
     - VDDA
     - none (VVDD's whole charge, drawn through the header)
     - 2452
     - 1440
     - 2171
     - 1428
     - 1.751
     - 1.620

The header's VDDA charge is the whole VVDD charge of the blocks above it, so it is left out of
the sums. The write replica's column is counted in ``write_replica``.

The control block holds parts of three budget lines, so its devices are grouped below. Each
group is the sum of the 0 V sources of its devices.

.. list-table:: Control block groups (fC, read and write), runs C and D, schematic
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - Group
     - Budget line
     - Read, C
     - Write, C
     - Read, D
     - Write, D
   * - ACC delay chain and start pulse
     - rows, ctrl, replica
     - 75
     - 74
     - 70
     - 69
   * - busy, ACT and the done and fired latches
     - rows, ctrl, replica
     - 164
     - 148
     - 129
     - 114
   * - RD and WEL drivers
     - rows, ctrl, replica
     - 61
     - -3
     - 57
     - -2
   * - replica row select, EN, RWL and replica bitline
     - rows, ctrl, replica
     - 106 and 249 (VVDD)
     - 84 and 171 (VVDD)
     - 106 and 251 (VVDD)
     - 84 and 170 (VVDD)
   * - replica detector
     - rows, ctrl, replica
     - 47
     - -2
     - 44
     - -2
   * - write completion
     - rows, ctrl, replica
     - 1
     - 21
     - 1
     - 16
   * - WDE and WR
     - bitlines
     - 4
     - 150
     - 3
     - 146
   * - PCH_B logic and driver
     - bitlines
     - 37 and 137 (VVDD)
     - 37 and 136 (VVDD)
     - 28 and 138 (VVDD)
     - 28 and 133 (VVDD)
   * - SAE logic and driver
     - sense amplifiers and SR latches
     - 54 and 310 (VVDD)
     - 7
     - 53 and 252 (VVDD)
     - 5
   * - read completion (DONE nodes)
     - sense amplifiers and SR latches
     - 171
     - 1
     - 142
     - 1

Per budget line, with the control block's groups placed as above, the energy per cycle is:

.. list-table:: Energy per cycle against the plan's budget (pJ), runs C and D, schematic
   :header-rows: 1
   :widths: 50 12 12 12

   * - Budget line
     - Budget
     - C
     - D
   * - bitlines (precharge, write drivers and WDE, PCH_B, the array's own supply)
     - 0.3
     - 1.116
     - 1.071
   * - WL, EN, row gates, ctrl and replica bitline
     - 0.5
     - 1.313
     - 1.228
   * - sense amplifiers and SR latches (with SAE and read completion)
     - 0.2
     - 0.718
     - 0.587
   * - level shifters and Q loads
     - 0.6
     - 0.344
     - 0.172
   * - registers, clock gates, clock input, sequencer
     - 1.7
     - 0.713
     - 0.709
   * - margin
     - 0.4
     -
     -
   * - total (the sum of the block shares)
     - 4.0
     - 4.205
     - 3.767

The plan's lines for the bitlines, the rows and the sense amplifiers are each over by two to
four times, and the level shifters and the registers are under. The total is under the plan's
4.0 pJ with 0.23 pJ to spare.

How the energy was cut
----------------------

Each cut removed a measured charge at its cause. The first rows were measured in two earlier
runs of a scratch copy of the split (the design failure notes give each run); the last three
come from runs C and D.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Cause
     - Change
     - Charge before and after
   * - WDE driving 20 um of gate in each of 17 columns at 1.8 V
     - write enables 8 to 1 um, high side 2 to 0.5 um, data devices 12 to 2 um, WDE driver halved
     - 783 to 152 fC a write
   * - precharge switched on 0.21 to 0.27 ns before WDE fell at fs, 0 C, against the write
       drivers
     - PCH_B also waits for WDE to fall, and now falls 0.37 to 0.41 ns after it
     - no change that the integral resolves; the column's write share fell from 1341 to 665 fC
       with the narrower write driver and precharge
   * - PCH_B switching 18 um of precharge gate in every column
     - precharge 8 to 4 um a side, equaliser 2 to 1 um, PCH_B driver halved
     - 286 to 137 fC a cycle
   * - ACT in both select gates of every row, RD and WR in 16 rows each
     - ACT gated once with RD and once with WR in the row decoder; 0.5 um select nfets; EN hold
       devices 1 to 0.5 um; ACT and RD drivers for their new loads
     - ACT and RD 324 to 137 fC a read, row decoder VDDL 85 to 146 fC a read
   * - 8 completion nodes at VDDL with 2 um entries and 2 um NOR pfets
     - 1 um entries and 1 um NOR pfets
     - 337 to 171 fC a read
   * - sequencer's nine flops on the free clock
     - a clock gate that passes only the edges that can move the sequencer
     - 91 to 8 fC a cycle
   * - replica detector fighting RBL and toggling the fired path in writes
     - detector pfet opened by WEL low only
     - 52 to -2 fC a write
   * - 8 um DO pull-ups on each latch node of the sense amplifiers
     - 4 um pull-ups
     - amplifiers 791 to 704 fC a read, with the lighter completion entries
   * - 4x ANDs in the clock gates
     - 1x AND for ACC and the sequencer, 2x for the write data clock
     - access gate 54 to 38 fC a cycle
   * - level shifter contention: DO's branch pulled the output node through a NOR with ISO,
       and the cut device sat at the rail, so the diode's drain was recharged at every rise
     - DO pulls the output node, Q is one inverter of it, the cut device sits below the diode,
       ISO parks x low; input, mirror and output devices sized from the charge per toggle and
       the fs contention
     - 378 to 189 fC a read (16 shifters), runs C and D
   * - sense amplifier pair and latch: the lvt 5/0.5 um pair's channel and the 3 um latch were
       refilled through the resets at every read
     - nfet_01v8 pair of 3.5/0.35 um, latch 2/0.2 um and 1 um, resets on xp and xn and the
       equalisers 1 um and one finger
     - amplifiers 810 to 637 fC a read, SAE driver 305 to 252 fC a read, runs C and D
   * - control block pfets of 1 to 1.5 um on nodes that drive a few minimum gates
     - 0.42 um pfets there and in the latches' NOR stacks
     - control block VDDL 720 to 633 fC a read and 517 to 460 fC a write, runs C and D

Read bitline swing
------------------

A read discharges one bitline of each column by the swing, and the precharge refills it from
VVDD, with the fall that the amplifier's kickback leaves on the other bitline. The column's VVDD
charge in a read carries it. Run E is ``make supply-split`` at tt on the cells of 7bc4638 less
its three reset devices in the control block, which switch only at reset (schematic, 75.7 uW
with gear), after the read replica was made to bound the swing (the note on the read bitline
swing in the design failure notes).

.. list-table:: Read bitline swing at tt, schematic
   :header-rows: 1
   :widths: 30 20 25 25

   * - Run
     - Lowest bitline (V)
     - Column VVDD charge a read (fC)
     - Energy a read (pJ)
   * - D, cells of 77d7e0b
     - 0.03 (func at tt, 70 C, signoff sim of a probing copy on c688ad3)
     - 493
     - 0.444
   * - E, cells of 7bc4638 less the reset devices
     - 0.585 (func at tt in the whole sign-off run of 4748f45)
     - 200.5
     - 0.180

The same run gives the control block 678 fC a read and 358 fC a write from VDDL, and the row
decoder, which now holds the replica row, 292 and 239 fC from VDDL and 400 and 260 fC from
VVDD. The write replica and its column are gone. ``signoff sim signoff/apurel.toml power
--corner tt -j 1`` on the same cells gives 77.14 uW with the trapezoidal rule, against 80 uW.

Next cuts
---------

The largest shares left are the sense amplifiers (696 fC a read from VVDD), the control block
at VDDL, the DL registers (about 480 fC in each write for 16 flops
whose data toggles) and the completion nodes.
