Active energy
=============

The macro draws its active energy from two supplies. VDDL (1.8 V) feeds the logic, the access
control, the row select, the write enables, the write data latches and the output level
shifters, so a node swung to 1.8 V costs four times the energy of the same capacitance swung to
VVDD. VDDA (0.9 V at tt) feeds VVDD through the header, and carries the bitlines, the wordlines
and EN, the sense amplifiers and the VVDD-swing PCH_B and SAE wires. The specification holds the
macro to 80 uW at tt, 25 C, with reads and writes alternating at 20 MHz, which is 4.0 pJ a
cycle.

Measured energy at tt
---------------------

``benches/power.sp`` alternates writes and reads at 20 MHz and alternates the written word
between 0xAAAA and 0x5555. D returns to 0 in the read cycles, so every bit of D and DL toggles
in every cycle, and every bit of DO, DOB and Q in each read. Each Q and RDY drives the load that
the ports table names, a kit inv_2 input and 20 fF. The logic's kit cells are simulated from the
kit's layouts with their junctions and in-cell capacitance, and its nets carry a routed wire
estimate. The tables give the charge that each block draws from each supply in one read cycle
and in one write cycle, the mean of the bench's four reads and four writes (cycles starting at
170 to 520 ns), and the energy per cycle (charge times supply, averaged over a read and a
write). All figures are from the schematic with estimated wire loads.

You make the split with ``make supply-split`` (``SPLIT_BENCH=power SPLIT_CORNER=tt``, the
defaults). ``scripts/supply_split.py`` writes a copy of the macro top into ``build/split`` with a
0 V source in series with each block's VDDL and VVDD pins and with VDDA into the header, and a
copy of the power bench that integrates each source's current with gear over each cycle.
``SPLIT_DEVICES=ctrl``, ``logic`` or ``rowdec`` splits that block device by device as well. The
copy integrates with gear, because the trapezoidal rule rings through the supplies' 0.5 ohm.

.. list-table:: Runs behind the energy tables
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Command
     - Netlist
     - p_active_uw (gear)
   * - F
     - ``make supply-split SPLIT_DEVICES=ctrl``, tt, schematic
     - cells of 2dc7a82
     - 96.51
   * - H
     - ``make supply-split SPLIT_DEVICES=ctrl``, tt, schematic
     - cells of bb9b4f3
     - 75.62
   * - J
     - ``make supply-split SPLIT_DEVICES=logic``, tt, schematic
     - the write data latch change alone
     - 85.58

The locked row is judged on the bench itself, which integrates with the trapezoidal rule.
``signoff sim signoff/apurel.toml power --corner tt -j 1`` on the cells of bb9b4f3 gives
76.65 uW with no errors (schematic), against 80 uW.

.. list-table:: Charge per cycle (fC) and energy per cycle (pJ) at tt, run H, schematic
   :header-rows: 1
   :widths: 16 8 40 12 12 12

   * - Block
     - Supply
     - Budget line
     - Read
     - Write
     - pJ
   * - logic
     - VDDL
     - registers, clock gates, clock input, sequencer
     - 306
     - 465
     - 0.694
   * - ctrl
     - VDDL
     - four lines, see the control block table
     - 552
     - 461
     - 0.912
   * - ctrl
     - VVDD
     - three lines, see the control block table
     - 269
     - 169
     - 0.197
   * - rowdec
     - VDDL
     - WL, EN, row gates, ctrl and replica bitline
     - 231
     - 189
     - 0.378
   * - rowdec
     - VVDD
     - WL, EN, row gates, ctrl and replica bitline
     - 232
     - 172
     - 0.181
   * - array
     - VVDD
     - bitlines
     - 68
     - 212
     - 0.126
   * - col x16
     - VDDL
     - registers (the write data latches and DL)
     - 66
     - 124
     - 0.170
   * - col x16
     - VVDD
     - bitlines
     - 198
     - 688
     - 0.399
   * - sa x16
     - VVDD
     - sense amplifiers and SR latches
     - 559
     - 9
     - 0.255
   * - ls x16
     - VDDL
     - level shifters and Q loads
     - 513
     - 1
     - 0.462
   * - pwr, decap switch
     - VVDD
     - none (the VVDD decap switch)
     - 8
     - 3
     - 0.005
   * - pwr, header
     - VDDA
     - none (VVDD's whole charge, drawn through the header)
     - 1333
     - 1254
     - 1.164

The header's VDDA charge is the whole VVDD charge of the blocks above it, so it is left out of
the sums.

The logic's cells are grouped by what they do. The CLK pin loads three latches and three AND
gates, and that charge comes from the driver outside the macro, so the clock input draws nothing
from VDDL. Each group's latch clock buffers are counted with its gate. Run J splits the logic of
the write data latch change alone, and its logic draws the same charge as in run H to 0.1 fC,
because the sense amplifier and replica changes do not reach the logic.

.. list-table:: Logic by group (fC, read and write; pJ a cycle), run J, schematic
   :header-rows: 1
   :widths: 52 16 16 16

   * - Group
     - Read
     - Write
     - pJ
   * - address, WE and row-enable registers, 6 dfrtp_1 on ACC
     - 178
     - 252
     - 0.387
   * - access clock gate (latch and and2_1)
     - 75
     - 75
     - 0.134
   * - write clock gate (latch and and2_1), driving WCLK
     - 29
     - 55
     - 0.076
   * - predecode
     - 7
     - 68
     - 0.068
   * - sequencer clock gate
     - 16
     - 16
     - 0.029
   * - gate enables, sequencer logic and registers
     - 1
     - -1
     - 0.000

The control block holds parts of four budget lines, so its devices are grouped below. Each
group is the sum of the 0 V sources of its devices.

.. list-table:: Control block groups (fC, read and write), run H, schematic
   :header-rows: 1
   :widths: 40 30 15 15

   * - Group
     - Budget line
     - Read
     - Write
   * - ACC delay chain and start pulse
     - rows, ctrl, replica
     - 73
     - 74
   * - busy, ACT and the done and fired latches
     - rows, ctrl, replica
     - 136
     - 110
   * - RD and WEL drivers
     - rows, ctrl, replica
     - 52
     - -3
   * - replica row loads and replica bitline
     - rows, ctrl, replica
     - 33 (VVDD)
     - 47 (VVDD)
   * - replica detector and STOP driver
     - rows, ctrl, replica
     - 146
     - -3
   * - write completion
     - rows, ctrl, replica
     - 7
     - 17
   * - WDE and WR
     - bitlines
     - 3
     - 130
   * - PCH_B logic and driver
     - bitlines
     - 28 and 121 (VVDD)
     - 28 and 123 (VVDD)
   * - SAE logic and driver
     - sense amplifiers and SR latches
     - 35 and 114 (VVDD)
     - 5
   * - read completion (DONE nodes)
     - sense amplifiers and SR latches
     - 68
     - 0
   * - write data latch enable (the NOR of WCLK, WDE and ISO, and its two wires)
     - registers
     - 4
     - 102

Per budget line, with the control block's groups placed as above, the energy per cycle is:

.. list-table:: Energy per cycle against the plan's budget (pJ), run H, schematic
   :header-rows: 1
   :widths: 60 20 20

   * - Budget line
     - Budget
     - H
   * - bitlines (precharge, write drivers and WDE, PCH_B, the array's own supply)
     - 0.3
     - 0.805
   * - WL, EN, row gates, ctrl and replica bitline
     - 0.5
     - 1.143
   * - sense amplifiers and SR latches (with SAE and read completion)
     - 0.2
     - 0.404
   * - level shifters and Q loads
     - 0.6
     - 0.462
   * - registers (the logic, the write data latches and their enable), clock gates, clock
       input, sequencer
     - 1.7
     - 0.959
   * - input pins toggling (drawn from the bench's own supply)
     - 0.3
     - not counted
   * - margin
     - 0.4
     - 
   * - total (the sum of the block shares)
     - 4.0
     - 3.779

The write data latches took the registers' line to about half of the plan's. The bitlines, the
rows and the sense amplifiers are still over theirs, by two to three times, and the total is
0.22 pJ under the plan's 4.0 pJ.

How the energy was cut
----------------------

Each cut removed a measured charge at its cause. Up to the control block's pfets, the cuts were
measured on the kit netlists of the logic cells and with one inv_1 input on each output, the
first rows in two earlier runs of a scratch copy of the split and the next three in split runs on
the cells of fe2f157 and 77d7e0b (the design failure notes give each run). The last three were
measured with the kit cells from their layouts and inv_2 loads, between run F on the cells of
2dc7a82 and run H.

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
     - 378 to 189 fC a read (16 shifters)
   * - sense amplifier pair and latch: the lvt 5/0.5 um pair's channel and the 3 um latch were
       refilled through the resets at every read
     - nfet_01v8 pair of 3.5/0.35 um, latch 2/0.2 um and 1 um, resets on xp and xn and the
       equalisers 1 um and one finger
     - amplifiers 810 to 637 fC a read, SAE driver 305 to 252 fC a read
   * - control block pfets of 1 to 1.5 um on nodes that drive a few minimum gates
     - 0.42 um pfets there and in the latches' NOR stacks
     - control block VDDL 720 to 633 fC a read and 517 to 460 fC a write
   * - 16 dfrtp_1 data registers and their and2_2 clock gate at 1.8 V, from the kit's layouts
     - a VDDL latch of near-minimum devices in each column, closed by WCLK, WDE and ISO
     - logic 1.475 to 0.694 pJ a cycle, for 0.170 pJ in the columns and 0.095 pJ in the enable
   * - a full-size replica row with a whole row's RWL and REN loads, in every access
     - a quarter of a row with a quarter of its loads, and STOP pull-downs of 0.5 and 0.42 um
     - row decoder 0.779 to 0.559 pJ a cycle, STOP's group 204 to 146 fC a read
   * - an 8 um lvt tail and 2 um resets on SAE, and DONE precharges that fought each completion
       entry after SAE fell
     - a 2 um tail, 1 um resets, 0.42 um equalisers, and minimum lvt entries above a foot on SAE
     - amplifiers 702 to 559 fC a read, SAE driver 251 to 114 fC, DONE nodes 140 to 68 fC

Read bitline swing
------------------

A read discharges one bitline of each column by the swing, and the precharge refills it from
VVDD, with the fall that the amplifier's kickback leaves on the other bitline. The column's VVDD
charge in a read carries it: 198 fC (0.18 pJ) in run H. The replica bounds the swing, and
``read_swing_tt`` holds the lowest bitline at tt to 0.45 V.
