Design failures
===============

Each note gives what failed, in which run, the cause and the fix. Open failures stay on
``signoff/pending`` with their figure.

WL rise through VVDD pfets
--------------------------

The first row driver raised WL through two pfet_01v8 in series at VVDD, one opened by the row
select and one by a low EN. In ``benches/blocks/rowdec.sp`` at ss (0 C, 0.85 V) WL took 6 to 9 ns
to reach half of VVDD, and more than 10 ns with 8 um devices. A wide pfet_01v8 at 0.85 V and
0 C gives only about 0.5 uA per um at ss, against about 8 uA per um for an nfet. The row select
and the WL gate were moved to VDDL, and WL is now raised by an nfet whose gate swings to 1.8 V.
In a read that gate is lifted through a pfet whose gate is EN itself, so the order of EN and WL
still holds by construction. The same bench gives a WL rise of 0.70 ns at ss and 0.68 ns at sf.

EN restore after a read
-----------------------

With EN lifted by two 0.85 V pfets in series, EN took 19 ns at ss and 32 ns at sf to rise after
a read, so the row was still half open for the next access. An nfet pair with 1.8 V gates now
lifts EN once the row is deselected and a VDDL sense of WL reports WL low. The pfet pair stays to
finish the swing. EN rises in 0.23 ns at ss.

Replica bitline load
--------------------

The replica bitline was first loaded with cell junctions and the wire estimate only. The sense
amplifier's input pair (10/0.5 um) and the 16 um precharge devices add about as much again on a
real bitline, so the replica would have fired early and left less split than planned. The
replica now carries the same precharge, equaliser, write driver and sense amplifier gate loads.
The load stayed at the 10/0.5 um lvt gate after the pair was made 3.5/0.35 um nfet_01v8, which
slowed the replica and widened the read swing (the note on the read bitline swing), and it now
follows the pair.

Sense amplifier delay at ss and sf
----------------------------------

``benches/blocks/sa.sp`` gives 2.35 ns at ss and 2.69 ns at sf from SAE to both outputs within
10% of their rails, against a budget of 2.0 ns. The last tenth of the rise on DO and DOB is
carried by a pfet barely above threshold at 0 C, and a wider pfet made it slower. The sum of
the sense amplifier and the level shifter (3.04 ns at ss, 2.75 ns at sf) is inside their joint
budget of 3.5 ns. This stays open.

Write at fs with a stand-in cell
--------------------------------

A write in ``benches/blocks/col.sp`` at fs failed with a stand-in cell whose pull-up was
0.42/0.15 um: the write driver held BL at 3 mV, but Q stopped near 0.5 V. The cause is the cell
ratio at slow NMOS and fast PMOS. The cell's pull-up is 0.42/0.40 um, which gives a write
margin of 169 mV at fs and 0 C, and 101 mV mean minus 3 sigma at fs and 70 C over 30 seeds.

Active power
------------

``power`` at tt first gave 156.8 uW against 80 uW, 117 uW of it from VDDL. By count, PCH_B
(about 900 fF of precharge gates) and SAE (about 580 fF of sense amplifier tails and resets)
switched at 1.8 V cost about 58 uW and 19 uW. Both now swing to VVDD only, lifted by nfets
with 1.8 V gates, and the precharge devices went from 16 um to 8 um a side. ``signoff sim``
of ``power`` at tt then gave 105.9 uW on the schematic, and the whole sign-off run 106.5 uW.

A diagnostic copy of the power bench with a 0 V source in every block's supply (``signoff sim``,
tt, gear, schematic) then gave 107.8 uW and the charge of each block. The control block's VDDL
was the largest share at 2.15 pJ a cycle, four times the plan's line for rows, control and
replica, and the columns' VVDD came next at 0.84 pJ. The level shifters took only 0.05 pJ,
because the bench reads back the same word each time. The notes below give each cut. The same
copy now gives 74.0 uW, and ``signoff sim signoff/apurel.toml power --corner tt`` gives
76.0 uW with no errors, on the schematic. The plan's aim of 72 uW is not reached. The
user guide page "Active energy" holds the table per block and supply and the next cuts.

The power bench wrote the same word at every write, because its word was taken from the cycle
number, which is even for every write. It now alternates the word, so every bit of DL and Q
toggles, and ``signoff sim`` of ``power`` at tt gives 86.1 uW against 76.4 uW with the same
word (schematic, the netlists after the cuts). The row is open again. This is the second
recorded attempt.

``make supply-split SPLIT_DEVICES=ctrl`` (gear, tt, schematic) then split the toggling bench by
block, and the control block device by device: 84.3 uW on the cells of fe2f157. The level
shifters took 378 fC a read, half of it the fight between the input pair and the mirror and the
recharge of the diode's drain from about 0.8 V at every rise of Q. The sense amplifiers took
810 fC a read, much of it the lvt pair's channel and the latch refilled through the resets, and
SAE 305 fC. In the control block no device drew more than 53 fC from VDDL, and 1 to 1.5 um
pfets on nodes that drive a few minimum gates made up about a tenth of its 720 fC a read. The
level shifter was rebuilt so that DO pulls the output node directly, the amplifier's pair became
3.5/0.35 um nfet_01v8 with a smaller latch and resets, and those pfets became 0.42 um. The same
split gives 75.6 uW on the cells of 77d7e0b, and ``signoff sim signoff/apurel.toml power
--corner tt -j 1`` gives 76.06 uW with no errors (schematic). This is the third recorded attempt,
and the row is met. The user guide page "Active energy" holds the tables.

Active power with the kit cells' layouts
----------------------------------------

The logic's kit cells were simulated from the kit's SPICE netlist, which has no junction areas
and no capacitance of the wiring inside a cell, and no deck held the logic's routed wires. Each Q
and RDY drove one inv_1 input and no wire. Every configuration now lists the kit cells of the
logic and of the benches in ``signoff/kit_cells.toml``, so that signoff simulates them from the
kit's layouts, the logic's nets carry a routed wire estimate, and each output drives an inv_2
input and 20 fF. ``signoff sim signoff/apurel.toml power --corner tt`` on the cells of af8e0af
(schematic) then moved step by step:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Bench
     - p_active_uw
   * - kit netlists, inv_1 loads, no logic wires (the decks of af8e0af)
     - 75.70
   * - logic wire estimates added
     - 77.55
   * - inv_2 and 20 fF on every output added
     - 83.39
   * - kit cells from their layouts added
     - 96.79

``make supply-split SPLIT_DEVICES=logic`` (gear, tt, 96.60 uW) puts 1.475 pJ a cycle in the
logic, against 0.709 pJ on the kit netlists: 0.704 pJ in the 16 data registers, 0.385 pJ in the
six registers that ACC clocks and 0.315 pJ in the three clock gates. A dfrtp_1 from its layout
draws 22.7 fC from VDDL for a clock pulse with D steady and 49.7 fC a cycle when Q toggles with
5 fF on it (one cell, ngspice at tt), so these are the registers that the interface needs at
their cost. The plan's line for them, taken from the kit's Liberty energies, is 1.7 pJ. The
blocks of the plan's other lines are over theirs (``make supply-split`` with the control block
device by device, grouped as on the page "Active energy"): 0.85 pJ against 0.3 pJ for the
bitlines, 1.42 pJ against 0.5 pJ for the rows, control and replica, and 0.61 pJ against 0.2 pJ
for the sense amplifiers.

Three attempts were measured with ``signoff sim`` of power at tt on scratch copies of the cells,
none of them committed:

1. Sizes where the timing has slack. The sense amplifier's output pull-ups from 5 to 2 um and its
   inverter pfets from 4 to 2 um gave 96.15 uW. STOP's two pull-downs in each row from 1 to 0.5 um
   and the WL-low sense pfets from 0.25 to 0.5 um long gave 96.18 uW. The ACC delay chain's pfets
   and the two forced-set pfets of the control block's latches from 1 to 0.42 um read 0 on every
   bit (32 wrong bits), and that change was not taken further.
2. The replica row raised in reads only, and a write ended by a NAND4 and NOR4 tree over every
   row's WL-low sense. The gear split gave 94.88 uW against 96.51 uW for the committed cells.
   The tree drew 38 fC a read, and func at sf, 0 C gave a write recovery of 16.36 ns against
   15.42 ns, past the 16 ns low phase that the user rules give.
3. A latch register for the data. The 16 data flops became dlrtp_1 latches opened by a pulse from
   the write clock (a dlygate4sd3_1, a clkinv_1 and an and2_2), which gave 94.96 uW with no wrong
   bit. Such a register holds D for the width of the pulse after the edge, a hold time that the
   flops do not need.

The first attempt's two working sizes and the replica row held low in writes, without the tree,
gave 90.80 uW together (gear split); such a write ends without waiting for its WL to fall.

What no change within the plan removes is about 2.4 pJ a cycle of the 4.0 pJ that 80 uW allows:
about 0.35 pJ into the Q loads (16 outputs of about 27 fF, half of them rising in each read),
about 1.4 pJ in the logic even with a latch register, 0.53 pJ in the bitline swings and the
flipped cells, and about 0.1 pJ in the addressed row's WL and EN. The rest of the control block,
row decoder, replica, sense amplifiers and level shifters takes about 2.4 pJ and would have to
fit in about 1.6 pJ, after the cuts above had taken the macro from 107.8 to 75.6 uW on the kit
netlists. No single change that was measured moved the figure by more than 1.9 uW. The row stays
on ``signoff/pending`` with 96.79 uW. Meeting it needs a control block and row decoder with far
fewer 1.8 V nodes, which is a change to the plan.

That change was made next, with two more cuts, on copies of the cells of e6c645d. Each was
measured alone with ``signoff sim`` of power at tt (schematic):

1. The write data left the logic. Each column holds its bit in a static latch at VDDL of
   near-minimum devices, whose storage node is the complement that the write driver needs. The
   latches close at the rising edge of a write and reopen once WDE has fallen, through a NOR of
   the logic's write clock (WCLK), WDE and ISO in the control block. The 16 dfrtp_1 flops and
   the and2_2 of the write clock gate are gone. 85.79 uW, and a gear split of the change put
   the logic at 0.694 pJ a cycle (1.475 before) and the columns' VDDL at 0.170 pJ (0.039).
2. The replica row became a quarter of a row, with a quarter of a row's RWL and REN loads in
   the control block, and STOP's pull-downs in each row became 0.5 and 0.42 um. 91.26 uW.
3. The sense amplifier's tail went from 8 to 2 um, its output resets from 2 to 1 um, its
   equalisers to 0.42 um and its inverter pfets from 4 to 2 um, with the SAE driver halved. The
   completion entries are minimum lvt devices above a foot on SAE, because without the foot
   each DONE precharge fought its entries from the fall of SAE until the resets had lifted the
   latch (15.7 fC a read on each node at tt). 92.98 uW.

Together they give 76.65 uW (``signoff sim signoff/apurel.toml power --corner tt`` on the
merged cells, schematic), and the row is met. The latch moves a timing of the interface: D must
now be set up 0.3 ns before the rising edge of CLK and held 0.3 ns after it, which
``benches/blocks/data_hold.sp`` sweeps at ss, sf, fs and ff.

Noise sources in the SNM bench
------------------------------

Ramping the series noise sources in at the start of the SNM run coupled charge that lifted Q
above VVDD, and the cell then never flipped. The sources are now on from the start, and the
stored state is set by driving the cut inputs for the first nanosecond.

Sign-off run out of memory
--------------------------

The first whole ``signoff run`` on 8 cores lost runs to the kernel's out-of-memory killer. A
whole-macro ngspice run holds about 3.7 GB, because the kit's continuous models give every
transistor its own copy of the model cards, and eight such runs do not fit in 24 GB.
``make test`` now passes ``-j`` from ``scripts/jobs.py``, which allows one run for every
4.6 GB of free memory, and never more runs than cores.

Maximum time step of the access decks
-------------------------------------

To shorten the sign-off run, the maximum time step of the whole-macro access decks was raised
from 0.5 ns to 2 ns. func then read 0 on every bit of every read at tt, ss, sf and fs (32 wrong
bits each), and read correctly at ff. At 0.5 ns the same circuit reads back all four words at
tt and at tt, 70 C. The cause was not found, so it is not known whether the coarse step hides
a real race in the self-timed control or only breaks the integration. The access decks are
back at 0.5 ns. The retention, clamp and wake decks keep 20 to 50 ns for their long quiet
phases, so their active cycles may be affected in the same way.

Header too small for the access current
---------------------------------------

In ``func`` of the sign-off run, every read returned 0 at ss, sf and fs (32 wrong bits each),
and all four words read back at tt and ff. The func waveforms show VVDD dipping at every
access, from 0.90 V to 0.71 V at tt and from 0.85 V to 0.61 V at sf, and taking 10 to 20 ns to
recover, which is the header's on-resistance against the decap.
A one-column slice (``benches/blocks/slice.sp``, ideal VVDD) writes and reads correctly
at ss and draws about 50 nA outside accesses, so no static path is to blame. The 40 um header
is. A wide pfet_01v8 at 0.85 V and 0 C gives only about 0.6 uA/um, so the header has a few
kilohms of on-resistance against the 50 to 100 uA that an access cycle draws on average. The
droop grew when SAE and PCH_B moved from VDDL to VVDD.

The header is not the only cause. A scratch copy with a 400 um header (``signoff sim`` of func,
not committed) kept VVDD above 0.75 V at ss. It read every word at ss and 70 C, but still gave
24 wrong bits at ss and 0 C. There, the first two reads left Q at 0, and later reads set some
bits while they kept stale ones. That points to an SAE pulse shorter than the 2.35 ns that the
sense amplifier needs to resolve at 0 C. The access ends four 0.5 um inverters after the
replica fires. With eight more 0.5 um stages before the end-of-access latch added to the same
copy, func read every word at tt, ss and fs, and at tt, ss and fs at 70 C. At sf and 0 C it
still gave 32 wrong bits (and none at sf and 70 C), so the slowest-PMOS corner has a further
cause. These scratch changes are not in the committed netlists, and the header, the end of the
access and the sf failure all stay open.

Second ACT pulse at the end of an access
----------------------------------------

In the first control block the done latch was cleared while ACC was low, and ACT was built from
the delayed copy of ACC. When ACC fell, done cleared about 1 ns before the delayed copy did, so
ACT rose again for about 0.5 ns (1.68 V at sf, 1.77 V at tt). In a write this re-opened WL to
0.77 V at sf with WDE on, and in a read EN fell and PCH_B rose. Both latches of the control
block (done and fired) are now cleared only by a start pulse, ACC and not its delayed copy, so
the fall of ACC cannot start anything. ``func`` counts the WL pulses of every access.

Fixed end of access
-------------------

The first read ended four 0.5 um inverters after the replica fired, which is shorter than the
2.35 ns that the sense amplifier needs at ss, and the read WL stayed high until then, so at tt
the split at SAE was already 0.53 V. WL now falls as soon as the replica fires, and the access
ends once every sense amplifier pair has split its outputs. A one-column slice at sf
(``signoff sim`` of a scratch copy of ``benches/blocks/slice.sp``) then read both words with
the read ending 9.4 ns after ACC.

Replica detector at VVDD
------------------------

The replica bitline was sensed by a VVDD inverter, whose rising output at sf took until 6.8 ns
after the clock edge for a bitline that had fallen at 3.9 ns. The detector is now an nfet on
the replica bitline against a weak VDDL pfet that conducts only while the access runs. Its
first sizing (1 um nfet, 0.42/1 pfet) fired at fs and 0 C before the replica bitline had moved,
because the VDDL pfet at 1.89 V outran an nfet with an 0.85 V gate. With a 4 um nfet the slice
read correctly at tt, ss, sf and fs, and the replica bitline stood at 0.66 V when it fired at
fs.

False completion from the latch's common mode
---------------------------------------------

The first completion wire was pulled low while both latch nodes of an amplifier were high.
Both nodes fall together before the latch splits, so at fs the wire was released 0.25 ns after
SAE rose, before the amplifier had decided, and the read ended with the old data on DO. The
completion now uses the amplifier's inverted outputs, which are both low until the latch has
decided, in series with the output that must rise: each pair of amplifiers discharges a node
that was precharged to VDDL, once both have split their outputs.

Start pulse too short for a NOR latch
-------------------------------------

The first access after power-up in the slice at tt found done and fired both set. The start
pulse, four short stages wide, pulled done low, but done_b had not risen through its three
series pfets before the pulse ended, and done came back. The start pulse now also pulls done_b
and fired_b high directly.

Write completion held into the next access
------------------------------------------

A write ends when wset (fired, WEL and the replica WL low) sets the done latch, and wset stays
high until the start pulse of the next access has cleared fired. In a write after a write WEL
stays high, so wset fell only near the end of the start pulse, and done_b then had to rise
through its three series pfets. Where the pulse ended first, done came back, busy never rose,
and neither WDE nor WL followed. One whole-macro run at ss, 0 C, with CLK from a buf_4 and every
other input changing 2 ns after the edge, lost every second write of a run of writes in this
way and read 224 of the 512 bits of the checkerboard wrong; the same run here did not (below).
``benches/blocks/ctrl_start.sp`` (five accesses after a reset: write, write, read, read, write)
shows the race at every corner: done_b reached 90 % of VDDL 0.2 to 58 ps after the start pulse
had ended, and busy rose up to 84 ps later in a write after a write than in a read after a read.

A write's completion now reaches done_b only while ACC is low: an nfet on accb in series with
the wset nfet, and a pfet on accb beside the wset pfet. accb falls one gate after ACC rises,
before the start pulse rises, so nothing left from the access before acts on the done latch.
With the series pair at 0.42 um, busy fell 48 ps (sf) and 112 ps (ss) later after ACC at the
end of a write than with the single nfet. At 0.84 um it falls 22 ps and 13 ps later, and done_b
carries 0.42 um more drain, which cut the start margin at fs from 0.144 to 0.129 ns.

.. list-table:: ``signoff sim signoff/apurel.toml ctrl_start`` (schematic)
   :header-rows: 1

   * - Corner
     - done_b up before the pulse ends, before (ns)
     - after (ns)
     - spread of busy after ACC, before (ps)
     - after (ps)
   * - tt
     - -0.009
     - 0.149
     - 18
     - 7
   * - ss
     - -0.056
     - 0.162
     - 84
     - 7
   * - ff
     - -0.0002
     - 0.173
     - 20
     - 16
   * - sf
     - -0.058
     - 0.154
     - 54
     - 14
   * - fs
     - -0.025
     - 0.129
     - 21
     - 12

The whole-macro row ``march_inputs_after_edge`` runs the checkerboard of the march at ss with
CLK from a buf_4 and every other input changing 2 ns after the edge (``benches/march_late.sp``).
On the cells before this change it read every bit correctly (``signoff sim``, schematic), so
the loss above was not reproduced and the row does not show the race by itself. Scratch copies
of its first 16 accesses on those cells, with a 1 ns maximum step or the step guard and with
the buf_4 on the bench supply or on VDDL, read correctly as well, with busy 1.81 ns after the
CLK source edge in the first write and 1.84 to 1.87 ns in each write after a write.
``access_start_margin`` is the row that fails on the earlier cells, at every corner. With the
change, ``march_late`` reads every bit correctly at tt, ss, ff, sf and fs.

The row holds the margin without mismatch. ``ctrl_start`` was also run with ``signoff sim`` in a
scratch configuration that adds the eight corners of ``benches/crossings.toml`` (schematic).
Without mismatch the margin at the crossings is 0.111 to 0.188 ns, least at
``sf_cold_vddl_high``. With 30 mismatch samples at each of four corners every access started
in every sample, and the least sample was 0.068 ns:

.. list-table:: ``ctrl_start`` start margin with 30 mismatch samples (schematic)
   :header-rows: 1

   * - Corner
     - Mean (ns)
     - Sigma (ns)
     - Mean minus 3 sigma (ns)
   * - fs
     - 0.123
     - 0.016
     - 0.074
   * - sf
     - 0.151
     - 0.017
     - 0.100
   * - ss_cold_vddl_high
     - 0.121
     - 0.020
     - 0.060
   * - sf_cold_vddl_high
     - 0.109
     - 0.013
     - 0.071

The one-column slice runs the control block through a write after a write with 30 mismatch
samples at fs, ss and sf, and its rows hold every sample to zero errors.

The two added devices give every seeded mismatch run of a bench that holds the control block a
new set of samples. At sf, the slice's ``write_high_pct`` without mismatch is 99.723 % on both
netlists, while its 30 samples before and after the change correlate at -0.18, and the least
moved from 91.6 % (sample 23) to 90.3 % (sample 11), against the 90 % of
``write_restore_sf_cold`` (``signoff sim signoff/apurel.toml slice --corner sf``, schematic).

The split figures of func moved as well (least at tt 246.4 mV, against 273.2 mV), but with
func's own step and not through the change: busy rose within 2 ps of its old time in every
read, while WL and SAE moved by up to 0.1 ns. Scratch copies of func at tt run to 430 ns with a
0.05 ns maximum step give WL, RWL and SAE of reads 7 and 8 within 5 ps of each other on the two
netlists, and the bit 0 split within 1 mV (320.3 and 326.0 mV, against 246.6 and 280.3 mV with
func's step). The whole deck with that step, on these cells, gives a least split of 320.1 mV
and a lowest bitline of 0.561 V at tt, and a least split of 80.8 mV at fs, where func's step
gives 74.8 mV (schematic). ``signoff/pending`` holds this as ``func_split_step``.

Write at sf with a floating high bitline
----------------------------------------

In a one-column slice at sf, 0 C, a write of 1 to row 3 left the storage node at 0.19 to
0.29 V when WL fell. WL had risen while WDE was still low, and the bitline that should have
stayed high floated, so the side of the cell that stored 0 drained it through its access, EN
switch and pull-down. The 0.42/0.40 pull-up then carried about 10 nA and needed over 100 ns to
restore the node, and the next read of the row found a split of 12 to 19 mV. The column now
holds the high bitline at VVDD through nfets with 1.8 V gates for the whole write, and a write
row opens only once the WDE wire itself is up.

Pull-up too long for the restore
--------------------------------

With both bitlines driven, the 0.42/0.40 pull-up still took 31 ns to flip the cell at sf and
left the high node at 59 % of VVDD at the next edge (``benches/blocks/write.sp``), because it
carries 9.8 nA at sf, 0 C. At 0.42/0.15 it carries 114 nA, and the node is at 99.9 %. The
shorter pull-up cut the write margin at fs, 70 C to 34.7 mV, so the access devices went from 1
to 2 um and the EN switches from 0.84 to 1.68 um. That gives 113.5 mV nominal and 88.2 mV mean
minus 3 sigma over 30 seeds. EN keeps both devices off Q in a read, so the read SNM rose (278.9
mV mean minus 3 sigma at sf). The hold SNM at 0.6 V fell to 69.9 mV at fs, 70 C, its new worst
point.

Write replica
-------------

The first replica had a single 0.42 um reset nfet, which lost to the pull-up at fs, 70 C, so
WDONE fired at the start of the next write and gave a 0.54 ns WL pulse. It is now reset from
both sides. A keeper on the VDDL detector node held WDONE low for good, because an 0.85 V gate
cannot beat a 1.8 V keeper. An nfet_01v8 sense tripped only at 60 to 75 % of VVDD and gave WDONE
at 15.6 ns at sf, so the sense device is lvt and sits below the WDE device, where it couples no
charge into Q. One replica cell spread WDONE by 2.7 ns (sigma) at ss, 0 C, and four in
parallel by 1.96 ns.

Kit buffers at VVDD
-------------------

A write bench first drove PCH_B from a kit buffer powered from VVDD. The buffer's hvt pfets did
not switch at 0.85 V and 0 C, and PCH_B stayed at 0. Every VVDD-swing control in the benches is
now lifted by an nfet with a 1.8 V gate, as the control block does it.

Read SNM settle
---------------

The read SNM bench held its noise for a fixed 50 ns. Near the margin at sf a cell creeps for
hundreds of nanoseconds, so a first criterion that waited for the nodes to stop moving failed
16 of 60 runs, and one that judged the direction of the first move gave a false 39 mV, because
a held cell first creeps inward from its rails. A read now counts as flipped once the nodes
have crossed or are within 3 % of the flipped rails, and as held once their difference has not
moved towards a flip by more than 0.2 mV in 20 ns. The windows grow from 58 ns to 3.72 us, and
a read still undecided then fails the run.

Sense amplifier charge
----------------------

Each read drew about 108 fC from VVDD in every amplifier, most of it the channel charge of the
10/0.5 um input pair refilled through the resets. The pair is now 5/0.5 um, the resets 2 um,
and the outputs are pulled down by lvt nfets driven from the inverted latch nodes, which gives
76 fC at tt and a kickback onto the bitlines of 15.6 fC instead of 32.3 fC
(``benches/blocks/sa.sp``). A first output stage, a NAND latch on the latch nodes, made the
falling output wait for the losing latch node, which dips to about 0.65 V at ss and recovers
through a pfet barely above threshold. With 1 um resets, op sat at 0.75 V 29 ns after SAE fell
at sf, and the next read resolved the wrong way. Without equalisers the offset sigma rose to
9.4 to 9.6 mV at tt, against 7.9 mV with them.

VVDD supply
-----------

A 40 um header could not refill VVDD at 0 C, and a 400 um header with about 36 pF of decap
still left a 44 mV droop and 11 mV at the next edge at sf (``signoff sim`` of func, scratch
copy). The decap now carries each access. It is about 85 pF of nfet gate on VVDD whose channel
side is switched to VSS while the header is on, so that in retention it floats and the entry
discharge does not have to empty it. The header is 2000 um wide. func gives a droop of 11 to
19 mV and VVDD within 0.9 mV of VDDA before the next edge at every corner. In retention the
header leaks 6.7 pA from VDDA and 10.6 pA from VDDL at ff, 70 C with its gate at 1.89 V
(``benches/blocks/pwr_ret.sp``).

Write replica margin
--------------------

The write replica must be at least five sigmas slower than any real cell. Over 30 seeds in
``benches/blocks/write.sp`` (schematic), with the 1.26 um pull-downs, the real cells flip in
0.91 ns mean, 0.086 ns sigma at fs, 70 C, 3.98 and 0.75 ns at ss, 0 C, and 6.99 and 1.48 ns at
sf, 0 C. The replica of four cells gives WDONE no earlier than 1.35 ns at fs, 70 C, just later
than the cells' mean plus 5 sigma (1.34 ns), but as early as 5.95 ns at ss and 8.63 ns at sf,
against 7.75 and 14.40 ns. With the earlier 0.84 um pull-downs the figures were 5.58 against
6.83 ns at ss and 8.04 against 12.41 ns at sf. Its own mismatch spread is as large as the
margin. Three attempts, in scratch copies:

- Twelve cell copies in parallel, a 3.36/0.3 um lvt sense and a stronger reset cut the WDONE
  sigma to 0.84 ns at ss and 0.72 ns at sf, but the earliest sample stayed at 5.30 and 8.23 ns.
- Twenty-four latches with twelve access pairs gave a spread of about 3 % at sf (7 seeds), but
  at ss one seed's replica flipped 17.7 ns after RWL, after RWL had fallen, because two pull-ups
  fought each access stack.
- A 4/1 um pfet gate as a load on the replica's Q moved WDONE at sf by 0.9 ns instead of the
  third that it was sized for, because the gate leaves inversion as Q nears VVDD.

The attempts above were made with the 0.84 um pull-downs. The four-cell replica stays in the
macro. In every mismatched run of the one-column slice each write flipped its cell and read
back. In the write bench every written high node reached 99.8 % of VVDD or more at the next
edge at ss and fs, but at sf one seed of 30 reached only 88.7 % (94.4 % with the 0.84 um
pull-downs). Its cell flipped at 11.67 ns, and WL fell 0.74 ns later.

Write ended by the clock
------------------------

The write replica is gone, with its column and its block bench. A one-column slice at sf, 0 C
over 30 seeds (``signoff sim`` of ``slice`` on e52d18a, schematic) left two written nodes at
92.7 and 95.0 % of VVDD at the next edge, because on a die whose replica came early the
slowest cells were still flipping when WL fell. A write now holds WL until ACC falls with CLK,
so the clock's high phase of at least 20 ns times it, and the cells' spread no longer has to be
matched by a replica's. The control block sets its fired latch from the fall of ACC in a write,
and ends the write once the replica WL is low, as before. The slice prints the write slack (the
fall of WL less the time at which the written cell's rising node crosses half of VVDD), and the
rows ``slice_writes_sf_cold`` and ``write_slack_sf_cold`` hold it at sf, 0 C over 30 seeds.
The replica row still rises in a write, because its WL-low sense times the precharge and the
end of the write drivers.

The whole sign-off run of 4748f45 gives a write slack of 11.0 ns at sf, 0 C (mean minus
3 sigma, 15.4 ns mean), every write flipped and read back, and the lowest written node at
93.7 % of VVDD at the next edge (row ``write_restore_sf_cold``). The restore after the flip is the
pull-up's, not the write's: the access and EN devices pass the high bitline only up to about
0.4 V, and the 0.42/0.15 um pull-up lifts the node the rest of the way at some tens of nA. A
``signoff sim`` of the slice on 407ff07, three control block devices earlier and so with other
mismatch draws, left one die of 30 at 89.9 %, so the margin of that row is thin.

A read must not depend on the clock either. The control block's busy signal was ACC's delayed
copy gated with the completion, so a high phase shorter than the read cut the read short.
busy is now a latch that the delayed ACC sets and only the completion clears.

Read bitline swing
------------------

In func at tt, 70 C on the cells of c688ad3 (a copy of the deck that saves the control block's
nodes, ``signoff sim``, schematic), the low bitline of a read fell to 0.03 V. The replica WL rose
0.56 ns before the addressed WL, because the replica row had a light mode gate of its own and a
0.15 um WL gate pfet where the rows have 0.25 um. The replica bitline fell only 1.5 times as fast
as a real bitline instead of three times, because its load still held the gate of a 10/0.5 um
lvt amplifier pair. After the replica fired, WL took 1.1 ns more to fall through ACT and the row
select, while the bitline slewed at about 0.5 V/ns. The attempts, each with func at tt, 25 C and
at fs, 0 C in ``signoff sim`` of a scratch copy (schematic):

1. The replica row became a seventeenth row of the row decoder, selected by the mode alone, so
   RWL rises within 0.02 ns of the addressed WL. The replica bitline carries one input gate of
   the present 3.5/0.35 um pair. A new signal, STOP, pulls the WL gate of every row low once the
   detector trips, and the rdn node is held low outside a read. The lowest bitline at tt rose to
   0.148 V. The detector's 0.42/1 um pfet took 0.8 ns to lift rdn.
2. Four replica stacks, the detector's pfet at 0.84/0.5 um opened only while RWL is up, a 1 um
   detector nfet and a 4 um STOP driver: 0.282 V at tt, and a split of 194 mV at fs.
3. The pfet at 1.68/0.5 um, a pfet that latches rdn once tripped, and a 1 um WL pull-down on
   STOP in every row: 0.381 V at tt, 178 mV at fs. The control block bench (which now holds the
   row decoder for its replica row) showed that RWLL, the ratioed sense of RWL at 0.9 V, fell
   0.5 ns after RWL, and held the detector's pfet off until then.
4. The detector's pfet takes the replica row driver's own input as its gate, and the nfet is
   back at 4 um: 0.531 V at tt. func gives a smallest split of 282 mV at tt, 68 mV at fs and
   126 mV at ss (nominal), and the slice over 30 seeds 76.0 mV at fs, 70 C and 85.1 mV at ss,
   0 C (mean minus 3 sigma).

The detector still follows the PMOS against the NMOS. In the control block bench it trips at
0.54 V of the replica bitline at tt, 0.78 V at fs, 0.68 V at ss and 0.37 V at sf, so the fs
split comes mostly from the latency after the trip, and a read at sf swings further than at tt.
The row ``read_swing_tt`` holds the lowest bitline at tt to 0.45 V. ``make crossings`` applies
every row at every crossing as a first sign, and at ff, 70 C with VDDA at 0.95 V and the passives
high the low bitline falls to 0.390 V, a swing of 0.56 V, because the detector trips later
against the faster cell. The row bounds energy at the typical corner only, so this is not a
miss of the specification.

Reset in the middle of an access
--------------------------------

RST_N cleared the address register at once, so the predecoded lines PA and PB jumped to row 0
while the control block could still hold ACT high, and row 0 opened during a reset in a write
or a read. The logic now holds every predecoded line low from reset until the next access edge
(one flop that RST_N clears and ACC sets), so the open row closes and none opens. The address,
WE and data registers keep their reset, so the Icarus reset test sees no unknown output. The
reset deck (``benches/reset.sp``) pulls RST_N low 3.0 ns into a write of row 9 and 3.5 ns into a
read of row 6, and counts WL rises outside each row's own accesses. With the old logic in a copy
of the deck at tt, WL0 rose once outside its accesses. The row ``reset_opens_no_other_row``
holds the count to 0 at tt and sf. A write or read cut by a reset leaves that word undefined.

Nodes beyond the rails
----------------------

``make rail-scan`` saves every node of func at one corner and lists those more than 0.2 V below
VSS or above their supply (the well of the pfets on the node, else their block's supply). Before
the detector's keepers, rdn of the replica detector floated after each read with RBL still low,
and the rising gate of its pfet lifted it to 2.18 V at tt (VDDL 1.8 V) for 6 ns a read and to
2.03 V at sf (VDDL 1.71 V). It is now held low outside a read and latched high once tripped,
and it no longer appears. The node inside the new busy latch's NMOS stack rose to 3.1 V at sf
after each read, until the stack was reordered with its set pair next to VSS.

On the cells of this revision the scan lists 137 nodes at tt and 171 at sf (``make rail-scan``,
schematic). None is a bitline, WL, EN, cell node, sense amplifier node or level shifter node.
The table groups them by name (N stands for a row, column or index), with the count, the worst
level and the longest time beyond the band.

.. list-table:: Nodes more than 0.2 V beyond their rails in func, schematic
   :header-rows: 1
   :widths: 34 33 33

   * - Nodes
     - tt, 25 C
     - sf, 0 C
   * - inner nodes of the kit's logic cells
     - 80, 3.21 V, 49.4 ns
     - 111, 4.41 V, 75.5 ns
   * - ``xrowdec.swrN_xN``
     - 12, -0.57 V, 349.0 ns
     - 12, -0.53 V, 220.0 ns
   * - ``xrowdec.srdN_xN``
     - 12, -0.57 V, 337.7 ns
     - 12, -0.53 V, 227.9 ns
   * - ``xctrl.rdb_x``
     - 1, -0.53 V, 141.7 ns
     - 1, -0.48 V, 48.1 ns
   * - ``xctrl.dnorN_kN``
     - 6, 2.25 V, 235.1 ns
     - 6, 2.10 V, 229.5 ns
   * - ``xcolN.wnl``
     - 16, -0.41 V, 1.3 ns
     - 16, -0.39 V, 0.6 ns
   * - ``xrowdec.mode_rd_xN``
     - 1, -0.34 V, 0.3 ns
     - none
   * - ``xctrl.rdn_k``
     - 1, 2.13 V, 1.6 ns
     - 1, 1.97 V, 1.7 ns
   * - ``xctrl.pch_y``
     - 1, -0.31 V, 77.1 ns
     - 1, -0.30 V, 0.4 ns
   * - ``xctrl.clr_b``
     - 1, -0.30 V, 0.2 ns
     - 1, -0.37 V, 0.5 ns
   * - ``xctrl.dqb_kN``
     - 2, 2.07 V, 2.5 ns
     - 2, 1.92 V, 0.4 ns
   * - ``xctrl.bsb_x``
     - 1, -0.27 V, 92.5 ns
     - none
   * - ``xctrl.saeb_y``
     - 1, -0.24 V, 24.7 ns
     - none
   * - ``xctrl.wset_kN``
     - 1, 2.04 V, 0.1 ns
     - none
   * - ``xctrl.fqb_kN``
     - 1, 2.03 V, 13.7 ns
     - none
   * - ``xctrl.accN``
     - 1, 2.00 V, 0.0 ns
     - none
   * - ``xrowdec.mode_wr_xN``
     - none
     - 1, -0.41 V, 1.3 ns
   * - ``xctrl.fqb_w``
     - none
     - 1, -0.34 V, 75.3 ns
   * - ``xctrl.done``
     - none
     - 1, -0.28 V, 0.3 ns
   * - ``xrowdec.en_u_replica``
     - none
     - 1, -0.27 V, 1.7 ns
   * - ``xrowdec.en_uN``
     - none
     - 3, -0.25 V, 0.6 ns
   * - ``xctrl.wdeb_x``
     - none
     - 1, -0.23 V, 0.0 ns
   * - ``xctrl.clr_k``
     - none
     - 1, 1.92 V, 1.6 ns
   * - ``xrowdec.en_m_replica``
     - none
     - 1, -0.21 V, 25.8 ns

- The kit's logic cells carry no diffusion areas in their netlists, so their inner nodes have no
  junction to clamp or load them. These levels are an artefact of the cell netlists.
- The other nodes are inner nodes of NMOS and PMOS stacks in the row decoder, the control block
  and the write drivers, which float while the stack is off and follow their gates' edges, and
  a few driven nodes that overshoot for a fraction of a nanosecond. NMOS stack nodes stop near
  -0.55 V, where their junctions conduct.

They are left as they are: a floating stack node is charge-shared on the next transition and
carries no DC current.

Header gate driven by the sequencer's flop
------------------------------------------

With the 2000 um header, the clamp bench at sf, 0 C never entered retention: the flop that drives
HDR_OFF (a kit dfrtp_1) had to lift about 6 pF of header gate, its output had not risen by the
next clock edge, and the sequencer, which reads HDR_OFF back, kept it low. VVDD stayed at
0.85 V. The header gate is now driven by two VDDL inverters inside ``apurel_pwr``, and the clamp
bench at sf, 0 C settles to 0.629 V in 16.8 us (``signoff sim`` of clamp, schematic). func at sf
still reads every word with the same droop.

Sequencer outputs falling in retention at ss
--------------------------------------------

In the clamp bench at ss, 0 C, about 10.6 us after the clock stopped, HDR_OFF, CLAMP_EN and ISO
of the sequencer all fell within a nanosecond, with RST_N high and CLK low, while VVDD passed
0.72 V. The header turned on again and VVDD returned to 0.85 V. The same happened with Sparse
1.3 and with gear. The cause was the bench, not the macro. The clamp bench wrote no row, so the
operating point left all 256 cells with Q and QB at 0.44 V. Between 9.6 and 10.8 us, as VVDD
fell, the cells resolved in a burst, and the 50 ns steps failed to converge from 9.7 us on.
In one 0.78 ns step after such a cut, the flops' inner nodes were driven outside the rails, and
the state register and the three outputs flipped with no input moving. The step_1 flop's slave
node had already reached 1.07 V at 9.75 us. With a 5 ns step nothing flipped, and with the
checkerboard written to every row the 50 ns step never failed and VVDD settled at 0.6245 V
(``signoff sim`` of scratch copies of the clamp bench, ss, 0 C, schematic). The clamp and
retention benches now start every cell of the array in a defined state (``.ic`` lines typed
out by ``scripts/make_benches.py``). The retention bench had written only rows 0 and 15, so
its other 14 rows had started metastable too.

Split at SAE under mismatch
---------------------------

The one-column slice with 30 seeds gave a split at SAE of 125.2 mV mean and 29.1 mV sigma at
fs, 70 C, and 138.1 and 32.6 mV at ss, 0 C, so mean minus 3 sigma was 38.0 and 40.2 mV against
six offset sigmas (60 mV at the amplifier's 10 mV bound). A copy of the slice that also printed
the WL pulse and the bitline's discharge rate (``signoff sim``, schematic, ss, 0 C, 30 seeds)
showed that the WL pulse spread by only 6 % while the read cell's discharge rate spread by
25 %, so the replica was not the cause. Two faults made the split:

- The cell's 0.84/0.15 pull-down set the read current, and in a cell-alone bench with the
  bitline held at VVDD (300 seeds, ss, 0 C) its current spread by 29.5 % (4.42 uA mean). At
  1.26 um the spread was 18.1 % (6.95 uA) and at 1.68 um 12.6 % (9.63 uA).
- The column's write driver had one enable device under both data devices. The bitline whose
  data device was on carried that shared node's 28 um of junction, and reads on that side split
  about 20 % less (147 against 188 mV mean at ss, 0 C). Each bitline now has its own enable
  device next to it, and both sides split alike (265 and 267 mV mean at ss, 0 C).

With 1.68 um pull-downs the copy of the slice gave 202.3 mV mean minus 3 sigma at ss, 0 C and
197.5 mV at fs, 70 C, but the write bench at sf, 0 C (schematic, 30 seeds) flipped the cells
in 7.87 ns mean instead of 6.11 ns, and one seed's written node reached only 83.7 % of VVDD at the next
edge, because the wider pull-down holds the rising node low until the falling one has crossed.
The pull-downs of the cell and of both replicas are therefore 1.26 um. That gives 244.8 mV mean
and 32.5 mV sigma at ss, 0 C (147.2 mV mean minus 3 sigma) and 225.3 and 26.3 mV at fs, 70 C
(146.5 mV), with every write and read correct in every sample, and a write at sf, 0 C in
6.99 ns mean with 88.7 % as the lowest written node. The WL pulse at ss, 0 C is 3.05 ns, most
of it the detector and the row driver after the replica trips, so the split is larger than the
rows need and costs bitline charge.

Column bench write at fs
------------------------

In the ``make crossings`` run on 69cd1ee (schematic), the column bench
(``benches/blocks/col.sp``) counted one write error at fs, 0 C with VDDL at 1.71 V, where the
write of 1 left Q at 27 uV. ``signoff sim`` of the same bench at the locked fs corner (VDDL
1.89 V) gives the same error, so the crossing only shows an older fault. The bench is the likely
cause, not the column. Its stand-in cell keeps a 0.42/0.15 um pull-up against 1 um access
devices and EN switches, the ratio that failed at fs before the cell was resized, and its WDE
swings to VDDA, whereas ``apurel_ctrl`` drives WDE to VDDL. With a 0.85 V gate the enable nfets
of the write driver pass little, and the high-side nfets cannot hold the high bitline near VVDD.
In scratch copies of the bench (``signoff sim``, schematic) the write succeeded at fs with
either supply once WDE swung to VDDL (``t_write_ns`` 0.12 ns instead of 0.45 ns), and also once
``apurel_bit`` replaced the stand-in with WDE left at VDDA. The column writes at the same
crossing in ``benches/blocks/write.sp`` and in ``func``. The bench now loads the column with
``apurel_bit`` and swings WDE to VDDL as ``apurel_ctrl`` does. ``signoff sim`` of ``col`` at fs
(``benches/blocks/datapath.toml``, schematic) then gives no write error and a write time of
0.117 ns.

Bench times past 100 us
-----------------------

The bench writer printed every time with six significant digits, so past 100 us an input edge
of 0.2 ns collapsed to a step, a setup time moved by up to 0.5 ns, and the 0.5 ns step train
of the wake deck became pairs of equal times. With the wake deck 900 ns shorter, ``signoff sim``
of ``wake`` at ss (schematic) read 0 on every bit of the first read after the wake (8 wrong
bits, no ``t_wake_ns``), and the same deck with a 5 us hold read correctly in 209.3 ns. Times
are now printed with ten significant digits. The 100 us wake then gives 209.3 ns, 0 errors and
2.56 mV over the settled level at ss, the figures of the longer deck.

Operating point with the array state
------------------------------------

The clamp, retention and wake decks start every cell in a defined state with ``.ic``. In
``signoff sim`` of a 2 ns cut of ``clamp`` at ff, 0 C (schematic), the operating point took
340 s of matrix loads for 226 iterations, against 7 s without ``.ic`` in ``func``, because
ngspice clears the whole matrix row of every ``.ic`` node in every iteration. The state is now
set on Q alone (256 nodes instead of 512), QB settles to its complement in the same cell, and
the operating point takes 140 s with the same cell voltages. ``.nodeset`` in place of ``.ic``
took 174 s and left every cell at its metastable point (0.47 V), so it is not used.
The ``.ic`` lines have since given way to a 1 uA pull on each cell's low node for the first
nanosecond (the section "Operating point of the retention decks").

Write enable load
-----------------

In the diagnostic power run at tt (schematic), WDE and WR drew 783 fC in each write from VDDL,
0.71 pJ a cycle, because WDE drove 20 um of nfet gate in each of 17 columns at 1.8 V. The write
enables went from 8 to 1 um and the high-side devices from 2 to 0.5 um, with the data devices
at twice the enable (12 to 2 um, high side 2 to 0.5 um). At fs, 0 C (``signoff sim`` of a func
copy that probes the bitlines, schematic) the low bitline is below 10 % of VVDD 0.34 ns after
WDE crosses half of VDDL, and WL crosses half 0.51 ns later. WDE and WR now draw 152 fC a write.
The column's own VVDD share in a write fell from 1341 to 665 fC while its read share stayed
near 525 fC. The run did not separate the junction charge of the old devices from current
through them.

Precharge against the write drivers
-----------------------------------

The same probe at fs, 0 C showed PCH_B falling 0.21 to 0.27 ns before WDE crossed half of VDDL
at the end of every write, so the precharge was on while the write drivers still held a bitline
at VSS. PCH_B now also waits for the complement of WDE, and falls 0.37 to 0.41 ns after it. The
charge that this saves is below what the integral resolves at tt.

Precharge width
---------------

PCH_B drew 286 fC a cycle from VVDD at tt with 8 um precharge devices a side. At 4 um a side
(equaliser 1 um, PCH_B driver halved) it draws 137 fC, and a written bitline is back at 99.9 %
of VVDD before the next edge at sf, 0 C. The replica bitline carries the same precharge and
write driver loads.

ACT in every row select
-----------------------

ACT entered both select gates of all 16 rows and RD and WR one gate each, so ACT and RD drew
324 fC in each read. The row decoder now gates ACT once with RD and once with WR, each row's
selects are NAND3 gates with 0.5 um nfets, and the EN hold devices on RD are 0.5 um. ACT and RD
draw 137 fC a read, and the row decoder's VDDL share rose from 85 to 146 fC a read. The replica
row in the control block has the same two gates, so the read replica still follows a real row.

Completion nodes
----------------

The eight DONE nodes are precharged to VDDL at every read and drew 337 fC a read, most of it
the junctions of the 2 um completion entries in the sense amplifiers and the 2 um pfets of the
NOR gates. Both are 1 um now, which halves the node and its drive together, and the nodes draw
171 fC.

Sequencer on the free clock
---------------------------

The sequencer's nine flops drew 91 fC a cycle on the free clock while nothing could move them.
A clock gate now passes an edge only outside the active and retention states, or when RET asks
for a change. The flops and the gate draw 8 fC a cycle. The logic bench (RTL and gates) passes,
and the flow routes with no violation and no negative slack. The clock gates' ANDs are 1x for
ACC and the sequencer and 2x for the write data clock, because the 4x cells' own charge was
most of the access gate's 54 fC a cycle (38 fC now).

Replica detector in writes
--------------------------

The replica row rises in every write, so the replica bitline fell and the detector fought it
and toggled the fired path, 52 fC a write from VDDL. The detector's pfet is now opened only
while WEL is low, and rdn is held low through a write.

Sense amplifier output pull-ups
-------------------------------

Each read swings one latch node of every amplifier, and the 8 um DO and DOB pull-ups were the
largest gate on it. At 4 um the amplifiers draw 38 fC less a read at tt. With these and the two
gates that the row decoder adds, the access time at ss (``signoff sim`` of edge, schematic)
went from 9.50 to 10.07 ns, against 20 ns and the 12 ns stretch row.


Clamp level at fs, 70 C
-----------------------

With VREF at 1.2 V, ``signoff sim`` of clamp at every corner (schematic) settled VVDD at
0.576 V at fs, 70 C against the 0.6 V of ``clamp_startup_level``, and at up to 0.661 V at
sf, 70 C. The ten levels spread over 85 mV of the 100 mV window. The follower sets VVDD at
VREF minus its VGS at the load current, and at 70 C that load is mostly off pfet leakage: taken
from the follower's curve at each settled level, the domain leaked 514 nA at fs and 502 nA at
ff, but only 32 nA at sf and 18 nA at ss. The follower's VGS tracks the nfet corner, not the
pfet one, so fast pfets against a slow follower gave the lowest level and the reverse the
highest. At 0 C the entry discharge carries most of the follower's current, and both are
nfets, so the levels there stayed within 0.613 to 0.630 V.

Sizes alone do not close this. With the follower's and the discharge's DC curves at each corner
and temperature (a scratch block testbench, schematic) and the domain's leakage at each level,
the best VREF and follower width left about 10 mV at each end of the window, and a wider follower only moves
every level by the same amount. A larger entry discharge compresses the spread at 70 C, but
twice the present one adds about 90 nA at ff, 70 C.

The fix is a leakage replica in ``apurel_pwr``. Twenty off pfets drawn like the cell's pull-up
feed a 4 to 150 um pfet mirror, which sources their current, about 23 times over, into VVDD.
At 0.62 V it gives 412 nA at fs, 70 C, 161 nA at ff, 70 C and 1.1 nA at sf, 70 C, and draws 18,
7 and 0.06 nA for itself. The sensors keep the pull-up's 0.42 um and nf=1, because the kit
shifts a narrow pfet further over the corners than a wide one. A single 500 um device with
10 um fingers gave 0.16 nA/um at fs, 70 C and 0.35 nA/um at ff, 70 C, the wrong way round, and
would have raised ff more than fs. VREF went from 1.2 V to 1.22 V.

With the replica and VREF at 1.22 V, ``signoff sim signoff/apurel.toml clamp`` (schematic)
settled VVDD at 0.6242 V at fs, 70 C, 0.6300 V at fs, 0 C, 0.6366 and 0.6376 V at ff, 70 and
0 C, and 0.6739 and 0.6418 V at sf, 70 and 0 C, with the longest settling 71.6 us at fs, 0 C.
tt and ss have not been run with it.

Retention current per block
---------------------------

A diagnostic copy of ``benches/retention.sp`` with a zero-volt source in series with each
block's supply pins, integrated with gear, was stopped at ff, 70 C after 32 minutes of run time
without a result, and its memory no longer grew, so it was taking very few time points. A copy
of the clamp testbench with the same sources and gear, stopped at 24 us, was stopped
after 21 minutes without a result either. That copy was not kept, so the cause of the stall is
not known. ``scripts/supply_split.py`` (``make supply-split SPLIT_BENCH=retention
SPLIT_CORNER=ff``) writes such a copy afresh, with one source for each kind of block and one for
each part of ``apurel_pwr``. On the netlists of dbd7522 it finished in 7 minutes and gave
0.553 uA, the figure of the plain testbench, so the split changes nothing that the row reads.

Decap relaxing into VVDD in retention
-------------------------------------

That first split showed the VVDD decap sourcing 60.2 nA into VVDD while the retention current
was integrated (16.5 to 20.5 us at ff, 70 C, schematic). The decap's channel side was switched
to VSS while the header was on and floated in retention. When VVDD fell to the clamp level, the
85 pF gate pushed the floating channel below VSS, and the channel then crept back through its
junctions for milliseconds. A block testbench of ``apurel_pwr`` alone at ff, 70 C (a scratch
copy of ``benches/blocks/pwr_entry.sp`` held for 3 ms, schematic) gave 67 nA from the decap at
20 us, 13 nA at 100 us and 2.5 nA at 1 ms. VVDD itself had settled (the retention testbench
printed a ratio of C_VVDD dV/dt to the current of 0.32 %), so its settling check could not see
the decap, and the row read the retention current about 9 % low.

The switch now sits on the decap's gate side, between VVDD and the gate, and the channel side
is tied to VSS. In retention the decap keeps its charge and is cut off VVDD, so nothing in the
domain relaxes slowly, the entry discharge no longer sees the decap's junctions, and at the wake
the charged decap lifts VVDD at once. With its source on VVDD the switch has about half the
gate drive of the grounded one. In ``benches/blocks/pwr_access.sp`` (2.5 pC an access,
schematic) 300 um adds 2.2 mV at ss and 0.4 mV at sf to the droop (18.8 and 20.3 mV), where
100 um added 7.0 and 5.3 mV. The settling of ``benches/blocks/pwr_entry.sp`` fell from 29.7 to
15.3 us at ff and from 71.6 to 37.6 us at ss. The supply split of the retention testbench at
ff, 70 C then gives no current from the decap and the same figure in both halves of the window,
and the retention current reads 0.603 uA, against 0.553 uA before. The 0.6 uA stretch row is
no longer met.

Sign-off run time
-----------------

The whole ``signoff run`` must end within 45 minutes on 8 cores and 23 GB. The run of 9800fdd
took 88 minutes of spec checks, and the run of 6f9f0ef took 69 minutes (``bash .ci/run``
on a clean clone, five runs at once). The attempts so far:

1. The KLU solver, which gives the same waveforms at 0.47 times the analysis time, and at most
   five whole-macro runs at once, the most that fits in memory (earlier runs).
2. A maximum time step of 2 ns in the access decks, which read wrong bits and was dropped (the
   note above).
3. A start-up of three cycles instead of five, the wake deck started with its words in the
   array instead of sixteen writes, and the array state set on Q alone, which cut the operating
   point of the clamp deck from 340 s to 140 s (the notes above). ``.nodeset`` was tried in
   place of ``.ic`` and left every cell metastable.

The floor is set by memory and by the march. A whole-macro run holds about 3.9 GB, so only five
run at once and three cores stand idle while they do. The march needs 64 accesses at every
corner, about 1400 s of one core each, and the whole-macro benches together need about
249 minutes of one core, so the run cannot end much before 50 minutes without a cut in the work
of each access. The run time stays on ``signoff/pending``, and the user guide page "Sign-off run
time" gives the time of every bench.

A machine of the project may have two cores, and there the whole ``.ci/run`` must end within
100 minutes. The attempts at that figure:

1. A step guard in every access in place of the 0.5 ns cap, the array set by a pull in place
   of ``.ic``, a 200 ns cap through the retention holds, and the snm and slice cuts (the
   sections on the time step between accesses, the sampled benches, the operating point of the
   retention decks and the step through the retention hold). Every row kept its verdict, and
   ``bash .ci/run`` on a clean clone of 1e78aeb under ``taskset -c 0,1`` took 121.4 minutes,
   with about 14300 s of one core. The march kept 98 % of its iterations.
2. Coarser steps where the access decks and the slice move: the 2 ns cap in the access decks
   read wrong bits, gear moved the split of func at tt by 20 mV, the guard in the slice moved
   single splits by up to 13 mV, and a 0.2 ns cap there by 22 mV. All were dropped.
3. A start with no operating point (uic with ``.ic`` on the cells and supplies), shorter write
   windows for the guard, and a higher iteration limit (``itl4=30``). The first moved the clamp
   settling by 49 %, the second cost more iterations than it saved, and the third changed no
   point of func. All were dropped.

The best figure is the 121.4 minutes of the first. The whole-macro decks need about 9600 s of
one core at 19 ms an iteration, the march 5229 s of it, so 100 minutes needs fewer device
evaluations in each access. The page "Sign-off run time" gives the budget of every deck.

Time step between accesses
--------------------------

The access decks (func, march, edge, reset and power) held a 0.5 ns maximum step through the
whole run, so about 2.6 points a nanosecond fell between the accesses, where little moves. The
2 ns step that was tried earlier read wrong bits, because a self-timed stage of a read fired
inside a long step. ngspice has no maximum step that varies over time, so each deck now drives
three 270 MHz sources, 120 degrees apart, onto 1 pF while an access runs. Their truncation
error holds the step at 0.45 to 0.50 ns inside the access, and outside it the maximum step is
5 ns. A read is covered from 1 ns before its edge to 20 ns after it, a write from 1 ns before
its edge to the next edge, so the precharge after a write runs at the fine step. With a single
sine the step limit swung with its phase and the run rejected a time point in every nanosecond;
three phases keep it within 5 %. The retention deck integrates with gear, which needs 170 MHz
for the same step, and the wake and retention decks now use the guard in place of their
breakpoint trains, which had given about ten points a nanosecond inside each access.

The bursts at the clock and input edges stay, because each edge restarts the step, so the gain
is largest in idle cycles and smallest in writes. ``signoff sim`` of each deck (schematic), old
deck against new:

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Run
     - 0.5 ns step
     - Guard
   * - func at ss, 0 C
     - 0 errors, 0 WL pulse errors, split 123.77 mV, droop 18.51 mV, recovery 0.551 mV,
       write recovery 13.18 ns, 8712 iterations
     - 0 errors, 0 WL pulse errors, split 123.71 mV, droop 18.47 mV, recovery 0.551 mV,
       write recovery 13.18 ns, 7717 iterations
   * - func at sf, 0 C
     - 0, 0, 329.60 mV, 14.89 mV, 1.203 mV, 15.42 ns, 9126 iterations
     - 0, 0, 333.03 mV, 14.99 mV, 1.201 mV, 15.29 ns, 8045 iterations
   * - edge at ss, 0 C
     - 0 errors, access 9.360 ns, 12204 iterations
     - 0 errors, access 9.426 ns, 11136 iterations
   * - march at ss, 0 C
     - 0 errors, 55832 iterations
     - 0 errors, every Q strobe within 3 uV, 54689 iterations
   * - reset at tt and at sf, 0 C
     - 0 errors, 0 unaddressed WL pulses, 8154 and 8939 iterations
     - the same, every WL close time within 0.1 ps, 6311 and 7163 iterations
   * - wake at ss, 0 C
     - 0 errors, 209.4 ns, 0.0018 mV over the settled level
     - 0 errors, 209.3 ns, 0.0016 mV, 33302 iterations

The reset and wake runs of the new decks also start with the pull of the section on the
retention decks below, in place of ``.ic``. The march keeps 98 % of its iterations, because 32
of its 64 accesses are writes. A third run of the old func deck at ss with a 0.1 ns maximum
step gave a split of 144.9 mV, a droop of 24.7 mV and SAE edges 0.13 to 0.29 ns earlier than
the 0.5 ns deck, so the 0.5 ns step itself reads the split about 21 mV low and the droop about
6 mV low at ss. The guard deck stands as close to that reference as the old one (its SAE edges
0.13 to 0.14 ns late), and the droop at the fine step is still within its 30 mV row. Shorter
write windows (to 20 ns after the edge, and from 1 ns before the fall to 17 ns after it) took
more iterations than whole-cycle windows at ss and sf, because every window edge restarts the
step, so they were dropped.

Work in the sampled benches
---------------------------

The snm and slice benches run 30 mismatch samples for each of their rows, so they took about
3000 s and 2500 s of the whole sign-off run. Two cuts were made in ``benches/snm.sp`` and one in
``benches/slice.sp``, and each gives the figures of the old deck on the same seeds.

In the read SNM bisection, a step now ends at the first state that flips, because the step is
already decided, and the state that flipped last is read first. The write sweep now stops at
0 V and is run again to -VVDD/2 only when Q has not fallen through VVDD/2, because the points
down to 0 V are the first points of the longer sweep. The slice ends at 215.2 ns, just after Q
of the last read is sampled, instead of 220 ns.

Every figure that the benches print (``read_snm_mv``, ``hold_snm_mv``, ``read_snm_6t_mv``,
``write_margin_mv``, ``i_read_ua``, ``errors``, ``write_high_pct``, ``split_mv``,
``write_slack_ns``) was equal in every run, old deck against new. The ``qpast`` and ``qbpast``
lines of the read measures are printed fewer times and are read by no row. The CPU times are
the sums over each set of runs, on a machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Runs (schematic)
     - Runs
     - Old CPU (s)
     - New CPU (s)
     - Ratio
   * - ``signoff sim`` of snm at tt, 0.85 V, 5 samples
     - 15
     - 129.9
     - 106.7
     - 0.82
   * - ``signoff sim`` of snm at sf, 0.85 V, 5 samples
     - 15
     - 308.7
     - 245.7
     - 0.80
   * - ``signoff sim`` of snm at fs, 0.85 V, 5 samples
     - 15
     - 99.9
     - 87.3
     - 0.87
   * - ``signoff sim`` of snm at tt, 0.6 V, 5 samples
     - 15
     - 30.1
     - 25.9
     - 0.86
   * - ``signoff sim`` of snm at fs, 0.6 V, 5 samples
     - 15
     - 30.6
     - 30.7
     - 1.00
   * - ``signoff sim`` of slice at sf, 5 samples
     - 11
     - 237.5
     - 254.8
     - 1.07
   * - ``signoff sim`` of slice at fs, 5 samples
     - 11
     - 226.4
     - 248.0
     - 1.10

The snm runs at 0.85 V cover 25, 0 and 70 C, and those at 0.6 V the same temperatures. At fs,
0.6 V six of the ten distinct cells did not write by 0 V, so their second sweep took back what
the shorter one saved. The slice keeps 2.1 % fewer time points (24830 against 25358 over the 11
runs at sf), which the load on the machine hid. Its step is held at 0.1 ns by the maximum step
everywhere, and the truncation error never asks for less except at input edges. With a 0.2 ns
step, the split of sample 1 at sf moved from 379.6 to 357.5 mV and the write slack from 13.76
to 14.10 ns. The step guard of the access decks (above) was tried on the slice as well, at
1.4 GHz for a step of 0.09 to 0.10 ns inside the accesses and 5 ns between them. It took 17 %
fewer iterations over the 11 runs of ``signoff sim`` of slice at sf, 5 samples (schematic), and
the nominal split stayed within 0.05 mV, but the split of single samples moved by up to 13 mV
while SAE moved by less than 50 ps, because the bitlines fall fast at SAE. The slice keeps its
0.1 ns step.

The rows judge the hold SNM at 0.6 V and the read SNM and the write margin at 0.85 V, and no
row reads the butterfly with WL and EN high (``read_snm_6t_mv``). The deck now runs the hold
butterfly only below 0.7 V and the write sweep and the read SNM only above it, and
``read_snm_6t_mv`` is gone. In ``signoff sim`` of snm at fs, 3 samples, at 0.85 V and at 0.6 V
(schematic, 0 and 70 C), every figure that a row reads was equal in all 18 runs, old deck
against new, and a run at 0.6 V took 0.9 s instead of about 4 s.

The read SNM bounds were left at 0 and VVDD/2. The transient read SNM lay 0 to 18 mV below
the hold SNM at tt and sf and up to 8 mV above it at fs, so narrower bounds would need a
prediction computed inside the deck and would save about three of the cheaper steps. The DC
sweeps are now the larger share of the snm run. Each of their points takes about 30 Newton
iterations whatever the step or the tolerances, and the two butterflies and the write sweep
take about 2.7 s of a 10 s run at tt, 0.85 V and nearly all of a run at 0.6 V.

Operating point of the retention decks
--------------------------------------

The clamp, retention, wake and reset decks no longer set the array with ``.ic``. ngspice walks every node of
the matrix for each ``.ic`` node in every iteration of the operating point, so the 256 ``.ic``
lines on Q cost 82 to 103 s of operating point in each run. Each cell now gets a current source
that pulls 1 uA from its low node to VSS at the start and falls to zero at 1 ns. The pull
selects the state, the operating point needs no ``.ic`` and takes about 5 s, and after 1 ns
the circuit is the one of the old decks. The pull is on the low node because a push on the high
node flows on into VVDD: a 20 uA push on Q lifted VVDD at the operating point, and VVDD and
every stack node on it were still 1.4 to 14 mV off at the first clock edge.

uic with ``.ic`` on Q, QB, the supplies, VREF and the decap gate was tried first, and dropped.
Every other node starts at 0 V, and the gate of the leakage replica's mirror stays far below its
operating point, because only its diode's subthreshold current lifts it: at ss, 0 C it stood at
20 mV after 200 ns against 0.322 V at the operating point, with the 150 um mirror open onto
VVDD. ``signoff sim`` of clamp at ss, 0 C (schematic) then gave 0.63679 V and 18.17 us against
0.63636 V and 12.22 us. The same start state at 19 ns also left the sense amplifier outputs
resolved, where the operating point holds them at 0.49 V.

With the pull, the cells, VVDD and the replica gate at 19 ns are within 5 uV of the old
operating point at ss, 0 C, and the inner nodes of the cells within 0.8 mV. The sense
amplifier outputs come out resolved (DO at 0 V, DOB at VVDD) instead of both at 0.49 V, which
the figures below do not see. Every run is ``signoff sim`` on the schematic.

.. list-table:: Retention decks with ``.ic`` and with the pull
   :header-rows: 1
   :widths: 28 24 24 12 12

   * - Run
     - With ``.ic``
     - With the pull
     - Analysis (s)
     - Operating point (s)
   * - clamp at ss, 0 C
     - 0.636363 V, 0.636363 V, 12.222 us
     - 0.636363 V, 0.636363 V, 12.411 us
     - 258.5, 156.6
     - not split, 6.9
   * - clamp at ff, 70 C
     - 0.641776 V, 0.641991 V, 2.547 us
     - 0.641775 V, 0.642018 V, 2.542 us
     - 238.5, 160.1
     - 82.3, 4.8
   * - retention at ff, 70 C
     - 0.607697 uA, 2.8307 uA, 0.641861 V, 9.873e-05 %
     - 0.607705 uA, 2.8307 uA, 0.64186 V, 9.873e-05 %
     - 402.1, 304.5
     - 102.8, 5.2

The clamp figures are v_ret_min_v, v_ret_final_v and t_settle_us, and the retention figures
i_ret_ua, i_ret_clocked_ua, v_ret_min_clocked_v and settling_pct. The settling time at ss moved
by 1.5 %, the largest change. The wake and reset decks now start with the same pull. Their
figures are in the section on the time step between accesses above, and their operating point
fell from 172 s (wake at tt) and 92 s (reset at tt) to a few seconds. The pull reaches the cells by their schematic names, so an extracted array will
need the names of its own cell nodes, as ``.ic`` does.

Step through the retention hold
-------------------------------

The clamp, retention and wake decks held 50, 20 and 20 ns as their maximum step through the
long retention hold, where VVDD only decays. With the array started in a defined state (the
section above) nothing resolves in the hold, so the step is now 200 ns there, while the guard
still holds the accesses at the fine step. Every run below is ``signoff sim`` (schematic), with
the start-up pull in both decks.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Run
     - 20 or 50 ns
     - 200 ns
   * - clamp at ss, 0 C
     - 0.636363 V, 0.636363 V, 12.411 us
     - 0.636363 V, 0.636363 V, 12.408 us, 4046 iterations
   * - clamp at ff, 70 C
     - 0.641775 V, 0.642018 V, 2.542 us
     - 0.641775 V, 0.642008 V, 2.544 us, 3734 iterations
   * - retention at ff, 70 C
     - 0.607705 uA, 2.8307 uA, 0.64186 V, 16062 iterations
     - 0.607709 uA, 2.8307 uA, 0.64186 V, 14204 iterations
   * - wake at ss, 0 C
     - 0 errors, 209.3 ns, 0.0016 mV, 33302 iterations
     - 0 errors, 209.3 ns, 0.0012 mV, 19827 iterations

The clamp figures are v_ret_min_v, v_ret_final_v and t_settle_us. The clamp runs with the
50 ns step had taken about 8300 iterations.
