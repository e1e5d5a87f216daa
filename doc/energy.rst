Active energy
=============

The macro draws its active energy from two supplies. VDDL (1.8 V) feeds the logic, the access
control, the row select, the write enables and the output level shifters, so a node swung to
1.8 V costs four times the energy of the same capacitance swung to VVDD. VDDA (0.9 V at tt) feeds VVDD through
the header, and carries the bitlines, the wordlines and EN, the sense amplifiers and the
VVDD-swing PCH_B and SAE wires. The specification holds the macro to 80 uW at tt, 25 C, with
reads and writes alternating at 20 MHz, which is 4.0 pJ a cycle.

Measured energy at tt
---------------------

The table gives the charge that each block draws from each supply in one read cycle and in one
write cycle, and the energy per cycle (charge times supply, averaged over a read and a write).
Each figure is the mean of the four reads and four writes of ``benches/power.sp`` (cycles
starting at 270 to 620 ns), from the schematic with estimated wire loads.

The figures come from two runs of a diagnostic copy of the power bench and of the macro top,
which puts a 0 V source in series with every block's VDDL and VVDD pins, with VDDA into the
header and with every input pin, and splits the control block and the logic into groups the same
way. The copy integrates with gear, because the trapezoidal rule rings through the supplies'
0.5 ohm. It is a scratch copy and is not committed.

.. list-table:: Runs behind the energy table
   :header-rows: 1
   :widths: 10 50 20 20

   * - Run
     - Command
     - Netlist
     - p_active_uw
   * - B
     - ``signoff sim build/scratch/energy/d1/diag.toml power --corner tt -j 1`` (diagnostic copy,
       gear), tt, schematic
     - cells of d24e4c9
     - 107.8
   * - A
     - ``signoff sim build/scratch/energy/final_gear/diag.toml power --corner tt -j 1``
       (diagnostic copy, gear), tt, schematic
     - cells of this page's commit
     - 74.0

.. list-table:: Charge per cycle (fC) and energy per cycle (pJ) at tt, runs B and A, schematic
   :header-rows: 1
   :widths: 16 8 28 8 8 8 8 8 8

   * - Block
     - Supply
     - Budget line
     - Read, B
     - Write, B
     - Read, A
     - Write, A
     - pJ, B
     - pJ, A
   * - logic (registers, clock gates, sequencer, predecode)
     - VDDL
     - registers, clock gates, clock input, sequencer
     - 250
     - 675
     - 155
     - 498
     - 0.832
     - 0.588
   * - pwr (header gate driver)
     - VDDL
     - none
     - 0
     - 0
     - 0
     - 0
     - 0.000
     - 0.000
   * - ctrl
     - VDDL
     - WL, EN, row gates, ctrl and replica bitline (see below)
     - 1072
     - 1311
     - 721
     - 519
     - 2.145
     - 1.116
   * - ctrl
     - VVDD
     - WL, EN, row gates, ctrl and replica bitline (see below)
     - 854
     - 453
     - 695
     - 305
     - 0.588
     - 0.450
   * - write_replica
     - VDDL
     - WL, EN, row gates, ctrl and replica bitline
     - 0
     - 18
     - 0
     - 18
     - 0.016
     - 0.016
   * - write_replica
     - VVDD
     - WL, EN, row gates, ctrl and replica bitline
     - 3
     - 50
     - 3
     - 51
     - 0.024
     - 0.024
   * - col of the write replica
     - VVDD
     - bitlines
     - 70
     - 120
     - 62
     - 85
     - 0.086
     - 0.066
   * - rowdec
     - VDDL
     - WL, EN, row gates, ctrl and replica bitline
     - 85
     - 112
     - 146
     - 121
     - 0.177
     - 0.240
   * - rowdec
     - VVDD
     - WL, EN, row gates, ctrl and replica bitline
     - 158
     - 162
     - 180
     - 144
     - 0.144
     - 0.146
   * - array
     - VVDD
     - bitlines
     - 90
     - 200
     - 94
     - 200
     - 0.130
     - 0.132
   * - col x16
     - VDDL
     - bitlines
     - 0
     - -2
     - 0
     - -2
     - -0.002
     - -0.002
   * - col x16
     - VVDD
     - bitlines
     - 520
     - 1341
     - 528
     - 665
     - 0.837
     - 0.537
   * - sa x16
     - VVDD
     - sense amplifiers and SR latches
     - 791
     - 13
     - 704
     - 11
     - 0.362
     - 0.321
   * - ls x16
     - VDDL
     - level shifters and Q loads
     - 54
     - 1
     - 55
     - 1
     - 0.050
     - 0.050
   * - macro, all blocks
     - VDDA
     -
     - 2498
     - 2329
     - 2287
     - 1477
     - 2.172
     - 1.694
   * - macro, all blocks
     - VDDL
     -
     - 1461
     - 2115
     - 1076
     - 1155
     - 3.218
     - 2.008

The columns' VDDL share (the DL inverter, which does not switch in this bench) integrates to
-2 fC in a write. It is coupling through the write driver gates and lies inside the noise of
the integral.

The control block holds parts of three budget lines, so its groups are split out below (run A,
fC, read and write). The rows give the line that each group is counted in.

.. list-table:: Control block groups, run A, schematic
   :header-rows: 1
   :widths: 40 10 25 12 12

   * - Group
     - Supply
     - Budget line
     - Read
     - Write
   * - ACC delay chain and start pulse
     - VDDL
     - rows, ctrl, replica
     - 114
     - 111
   * - busy and ACT
     - VDDL
     - rows, ctrl, replica
     - 76
     - 71
   * - done and fired latches
     - VDDL
     - rows, ctrl, replica
     - 50
     - 41
   * - RD and WEL inverters
     - VDDL
     - rows, ctrl, replica
     - 61
     - -3
   * - replica row select and RWL gate
     - VDDL
     - rows, ctrl, replica
     - 101
     - 79
   * - replica detector
     - VDDL
     - rows, ctrl, replica
     - 47
     - -2
   * - write completion
     - VDDL
     - rows, ctrl, replica
     - 6
     - 25
   * - replica EN, RWL and replica bitline
     - VVDD
     - rows, ctrl, replica
     - 248
     - 170
   * - WDE and WR
     - VDDL
     - bitlines
     - 4
     - 152
   * - PCH_B logic and driver
     - VDDL and VVDD
     - bitlines
     - 37 and 137
     - 37 and 136
   * - SAE logic and driver
     - VDDL and VVDD
     - sense amplifiers and SR latches
     - 54 and 310
     - 7 and 0
   * - read completion (DONE nodes)
     - VDDL
     - sense amplifiers and SR latches
     - 171
     - 1

Per budget line, with the control block's groups placed as above, the energy per cycle is:

.. list-table:: Energy per cycle against the plan's budget (pJ), runs B and A, schematic
   :header-rows: 1
   :widths: 50 12 12 12

   * - Budget line
     - Budget
     - B
     - A
   * - bitlines (precharge, write drivers and WDE, PCH_B, the array's own supply)
     - 0.3
     - 2.098
     - 1.064
   * - WL, EN, row gates, ctrl and replica bitline
     - 0.5
     - 1.550
     - 1.313
   * - sense amplifiers and SR latches (with SAE and read completion)
     - 0.2
     - 0.860
     - 0.670
   * - level shifters and Q loads
     - 0.6
     - 0.050
     - 0.050
   * - registers, clock gates, clock input, sequencer
     - 1.7
     - 0.832
     - 0.588
   * - margin
     - 0.4
     -
     -
   * - total (the sum of the block shares)
     - 4.0
     - 5.390
     - 3.686

The input pins are charged from the bench's own supply, which ``p_active_uw`` leaves out. They
took 43.7 fC a cycle in run B and 22.9 fC in run A (0.079 and 0.041 pJ at 1.8 V), most of it
CLK, against a budget line of 0.3 pJ. CLK lost the sequencer's nine flop clocks with its clock
gate.

The locked row is judged on the bench itself, which integrates with the trapezoidal rule.
``signoff sim signoff/apurel.toml power --corner tt -j 1`` gives 76.0 uW with no errors for the
cells of this page's commit (schematic), against 80 uW. The trapezoidal rule reads 0.6 uW above
gear on the first cells (108.4 against 107.8 uW in the diagnostic copy) and 2.0 uW above it on
the present ones.

Data that toggles
-----------------

The table above was measured with the power bench as it then stood, which wrote 0xAAAA at every
write and read it back, so DL, DO, DOB and Q did not change after the first access of the
window. The bench now alternates 0xAAAA and 0x5555 between writes, so every bit of DL toggles in
each write and every bit of Q in each read. ``signoff sim signoff/apurel.toml power --corner tt``
on the netlists of this page gives 86.1 uW with the toggling data, against 76.4 uW with the same
word in every access (both schematic, trapezoidal rule as the locked bench). The 9.7 uW, about
0.49 pJ a cycle, are the level shifters' contention, the Q loads, the sense amplifier outputs and
the DL and DL-complement gates of the write drivers (3.9 and 2.5 um of gate in each column). It
is not yet split by block, and ``active_power`` stands open at 86.1 uW.

How the energy was cut
----------------------

Each cut removed a measured charge at its cause. The design failure notes give the run behind
each one.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Cause
     - Change
     - Charge in run B, then run A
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

Next cuts
---------

The largest share left is the read bitline swing. At tt a read takes about 33 fC from each
column, because WL stays high for about a dozen stages after the replica bitline trips. An earlier
trip does little against that latency. A shorter path from the detector to the row, or a
wordline that the replica itself turns off, is the next cut. After it come the DL registers
(231 fC in each write for 16 flop clocks) and the control block's 1.8 V logic (the ACC delay
chain, the replica row and the latches, about 0.45 pJ a cycle together).
