Design review
=============

Reviewers who had no part in the plan read the specification and the plan and reported only
faults that they could show with a failing case. The plan was fixed before design work began.
The second table holds later cases found by reading the plan. Each case names the test or run
that covers it. Where that run has no figure yet, the table says so, and the row stands on
``signoff/pending``.

Severity is *blocks* (the macro fails a binding row), *margin* (a row passes with too little
margin or for the wrong reason) or *minor* (a documented behaviour was wrong).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and sf, 0 C, 0.85 V, pfet_01v8 rising edges are 5 to 25 times slower than falling
       ones, and the 18-stage VVDD path of the first plan exceeds 30 ns.
     - blocks
     - Predecode is in the VDDL logic. The row select, the WL gate, the access control and the
       sense enable also run at VDDL, so only WL, EN, the bitlines and the sense amplifiers
       switch at VVDD. WL is raised by an nfet with a 1.8 V gate. The row driver bench showed
       a 0.85 V pfet pair taking 6 to 9 ns for WL at ss, against 0.7 ns now.
     - edge: ``t_access_ns`` at every corner (``access_extracted``, met at every corner in
       the whole sign-off run, with its figures in the README); ``benches/blocks/rowdec.sp``
       stage delays
   * - R2
     - SAE from a gate chain at fs leaves about 40 mV of split, 2.3 offset sigmas.
     - margin
     - SAE comes from a replica bitline discharged by three cell-sized stacks, sensed at VVDD.
     - ``sa_offset_sigma`` (6.5 mV at fs over 30 seeds) against ``sense_split`` (413.9 mV at
       fs); func and march at fs (reads fail there)
   * - R3
     - The follower cannot sink current, so VVDD would take 1 to 20 ms to fall to the clamp
       level at 0 C.
     - blocks
     - A long diode-connected nfet, switched in by CLAMP_EN, discharges VVDD. Its current
       falls by decades near 0.6 V, and with the follower it sets VVDD near VREF/2.
     - clamp: ``v_ret_min_v`` (0.588 V at fs and 70 C, 0.614 V or more elsewhere) and
       ``t_settle_us`` (21.8 us worst) at 0 C and 70 C; wake at ss
   * - R4
     - Inputs clocked in retention toggle about 90 fF in the VVDD domain and pull VVDD below
       0.6 V.
     - blocks
     - A and WE are clocked by the access clock gate, D by a gate on CS, WE and RDY.
     - logic bench (no VVDD-side output changes while RDY is low, 0 failures); retention
       ``i_ret_clocked_ua`` 4.88 uA and ``v_ret_min_clocked_v`` 0.617 V at ff
   * - R5
     - One wake wait cycle is too short to refill VVDD at ss, 0 C.
     - margin
     - Two wait cycles, so the wake takes four periods plus the access time.
     - wake: ``t_wake_ns`` and ``errors`` at ss (no value yet: reads fail at ss)
   * - R6
     - A retention current read while VVDD still settles reads about 20% low.
     - margin
     - The figure is taken only once C dV/dt on VVDD is under 2% of it, and the ratio is
       printed beside it.
     - retention at ff (ratio 0.003%)
   * - R7
     - Q after reset and at the retention entry edge did not match the documented behaviour.
     - minor
     - Q is 0 while ISO is high and undefined from the fall of ISO until the first read. The
       read accepted at the entry edge drives Q until ISO rises.
     - logic bench reference model; wake reads all rows
   * - R8
     - Read SNM found with the noise removed at the end of the read reads high.
     - minor
     - The noise stays on for 50 ns after EN rises. The bisection is bounded to 0 to VVDD/2
       and fails at a bound.
     - snm bench; the extractor tests on synthetic butterfly curves
   * - R9
     - Registers on the free clock cost 1.26 pJ a cycle, above the budget line.
     - margin
     - D registers are clocked on writes only.
     - power: ``p_active_uw`` at tt (105.9 uW, open)
   * - R10
     - The march run and the whole sign-off exceed the CPU budget.
     - margin
     - Benches save only the nodes that they measure and set a maximum time step. Circuit
       faults aim at func. The CPU time per transistor and step is measured on the whole macro.
     - the sign-off log: func 555 s of ngspice at tt, march 34 to 45 minutes a corner, the
       whole run about 100 minutes with five runs at once
   * - R11
     - The kit's ngspice sections sf and fs are the reverse of its library comment.
     - blocks (coverage)
     - Corners are labelled by measurement. fs at 0 C with VDDL 1.89 V is the contention and
       weak-cell corner, sf at 0 C with VDDL 1.71 V the slow-PMOS corner.
     - the locked corners

Second review
-------------

These cases were found by reading the plan and the specification. Each was run as the shortest
bench that shows it, or built into the bench that it concerns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Writing is never held to a limit at its worst point, fs at 70 C, nor with mismatch. A
       cell that only just writes at fs and 0 C meets every row.
     - blocks
     - The cell's pull-up is 0.42/0.40 um. The snm bench prints the write margin in every run,
       and a project row holds it at fs, 70 C and 0.85 V over 30 seeds. A func run at fs and
       70 C is a row too.
     - ``write_margin_fs_hot`` (at least 50 mV, mean minus 3 sigma); ``function_fs_hot``
   * - S2
     - The wake rows can pass without VVDD ever having fallen to 0.6 V, because a short stay in
       retention leaves VVDD near its active level.
     - margin
     - The wake bench stays 100 us in retention and prints how far VVDD still was above its
       settled level when RET fell. The settled level is extrapolated from three equally spaced
       samples of the settle.
     - ``wake_from_settled_retention`` (at most 10 mV) at ss
   * - S3
     - The clamp rows can pass while VVDD still drifts towards a level below 0.6 V, and a
       clamp that leaves VVDD at 0.8 V passes too.
     - margin
     - The clamp bench extrapolates the final level and reports the lower of it and the
       transient minimum. Settling is measured to 10 mV above the final level, and a project
       row caps the final level.
     - ``clamp_startup_level``, ``clamp_startup_settled``, ``clamp_level_max`` (at most 0.7 V)
   * - S4
     - No bench checks the bitline split against the sense amplifier's offset, so an early
       strobe passes every row.
     - margin
     - ``sa_offset`` finds the offset of one amplifier by bisection, over 30 seeds (sigma
       6.5 mV at fs, 7.3 mV at tt). func measures the smallest split over every bit of every
       read at the rise of SAE, in a bench of its own, and holds it to six sigmas.
     - ``sa_offset_sigma``; ``sense_split`` (at least 39 mV) at fs
   * - S5
     - A row decoder that opens two rows at once passes every memory bench, because the rows
       that alias hold the same word.
     - blocks
     - The wake bench writes 16 different words, one a row, and reads all of them after the
       wake. func uses rows 3, 6, 9 and 12, which differ in both predecode groups.
     - ``wake_data_intact`` at ss

Third review, the first whole macro
-----------------------------------

The first whole macro read correctly only at tt and ff. These cases were found by simulation of
the landed netlists (a one-column slice at sf, the whole macro at sf and tt with inner nodes
saved, a reduced retention deck with trap and gear). The plan was revised for each of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At sf, 0 C WL rose before WDE, the high bitline floated and was drained through the cell,
       and the written node sat at 0.19 to 0.29 V behind a 10 nA pull-up. The next read found
       a 12 to 19 mV split and read every 1 as 0.
     - blocks
     - The column holds both bitlines for the whole write, a write row opens only once the WDE
       wire is up, and the write ends on a write replica. The pull-up is 0.42/0.15 um and the
       write at fs, 70 C is won by a 2 um access device and a 1.68 um EN switch.
     - ``write_restore`` at every corner; ``slice_writes_fs_hot`` and ``slice_writes_ss_cold``
       (30 seeds); ``write_margin_fs_hot``; func at every corner
   * - T2
     - ACT pulsed a second time for about 0.5 ns when ACC fell, because the done latch was
       cleared by ACC. In a write this re-opened WL to 0.77 V at sf with WDE on.
     - blocks
     - Both latches of the control block clear only from a start pulse at the rise of ACC.
     - func counts the WL pulses of every access into ``errors`` (``wl_pulse_errors``)
   * - T3
     - VVDD fell 190 mV in a read at tt and to 0.61 to 0.70 V at the 0 C corners, recovering in
       10 to 20 ns, because the 40 um header refilled a 4 pF decap.
     - blocks
     - The wasted charge was cut first (sense amplifier input pair, resets, outputs, kickback,
       and the bitline swing by ending WL on the replica). About 85 pF of decap on VVDD carries
       the access, and a 2000 um header refills it. The decap is switched off VVDD in
       retention.
     - ``vvdd_droop`` (at most 30 mV) and ``vvdd_recovery`` (at most 5 mV) at every corner
   * - T4
     - The end of access followed the PMOS. At sf the replica fired 3.9 ns after the edge, but
       the VVDD inverter that sensed it took until 6.8 ns, and the access ended four short
       inverters later, shorter than the 2.35 ns that the sense amplifier needs at ss.
     - blocks
     - The replica detector is an nfet against a VDDL pfet. WL falls when the replica fires,
       and the read ends once all 16 amplifiers have split their outputs.
     - func, march and edge at every corner; ``sense_split``; ``benches/blocks/ctrl.sp``
   * - T5
     - The retention figure of 0.091 uA was a trapezoidal artefact. Gear gives a VDDL share of
       +6.9 nA where trap gave -454 nA.
     - margin
     - The retention deck integrates with gear, prints each supply's share and gives no figure
       when a share is negative.
     - ``retention_current``
   * - T6
     - The wake and retention decks stepped at 20 ns through their accesses, where a 2 ns step
       already broke func.
     - margin
     - Both decks step at 0.5 ns inside each access by the breakpoints of a PWL source. The wake
       bench names its failing bits.
     - ``wake_time``, ``wake_data_intact``, ``retention_current``
   * - T7
     - The clamp level spread by 72 mV over corners and temperatures with a fixed VREF of 1.2 V
       (0.588 V at fs, 70 C).
     - blocks
     - A leakage replica mirrored into VVDD and VREF at 1.22 V (case C4). The level is
       0.627 to 0.675 V at every corner, 0 and 70 C.
     - ``clamp_startup_level`` and ``clamp_level_max``, met in the whole sign-off run
   * - T8
     - The replica row had no wire load on its WL and EN.
     - margin
     - The replica WL and EN carry a real row's 11 fF of wire and the gates of the wider cell.
     - ``benches/blocks/ctrl.sp``; func at every corner
   * - T9
     - ngspice used Sparse 1.3. KLU gave the same waveforms at 0.47 times the analysis time,
       and ``bypass=1`` read wrong bits.
     - minor
     - ``[spice] options = "klu"`` in the configuration, and no bypass.
     - the sign-off run's wall time

Fourth review, the revised plan
-------------------------------

These cases were found by reading the revised plan. Each names the run that covers it, or says
where the plan was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An 85 pF decap for a 30 mV droop must be emptied by the entry discharge within 1 ms at
       0 C, and a sink strong enough for that carries 0.3 to 0.8 uA at ff, 70 C.
     - blocks
     - The decap's channel side is switched to VSS only while the header is on, so in
       retention it floats off VVDD. ``benches/blocks/pwr_entry.sp`` settles a 20 pF stand-in
       domain within 20 mV in 83.6 us at ss and 102 us at fs, against 190 and 230 us with the
       decap left on.
     - ``clamp_startup_settled`` at 0 C; ``retention_current`` at ff, 70 C
   * - P2
     - A longer pull-up for the write at fs, 70 C weakens the hold at 0.6 V and slows the read
       SNM bench's fixed 50 ns settle.
     - margin
     - The plan's direction was wrong for this kit: the restore at sf, 0 C needed a shorter
       pull-up (0.42/0.15 um), and the write at fs, 70 C is won by the wider access device and
       EN switch. The read SNM settle ends on the cell's state.
     - ``hold_snm_retention``, ``write_margin_fs_hot``, ``write_restore``, ``read_snm``
   * - P3
     - A read ended on one replica amplifier misses a real amplifier whose offset ate its
       split, and a write ended on a nominal replica cell misses the slowest of 256 cells.
     - blocks
     - The read ends on a completion of all 16 amplifiers. The write ends on a replica of four
       cells. Over 30 seeds it is later than the real cells' mean plus 5 sigma at fs, 70 C, but
       not at ss and sf, 0 C, where its own spread is as large as the margin.
     - ``slice_writes_fs_hot``, ``slice_writes_ss_cold``, ``read_split_fs_hot``,
       ``read_split_ss_cold``; the replica margin on ``signoff/pending``
   * - P4
     - WL held high until the end of a read lets every bitline swing almost fully (0.53 V at
       SAE at tt), about 0.25 pJ a read.
     - margin
     - WL falls when the replica fires.
     - ``read_split_fs_hot`` (the split at SAE); ``active_power``
   * - P5
     - Six 3.7 GB runs do not fit in 23 GB, and a 0.5 ns breakpoint train costs about ten
       points a nanosecond.
     - margin
     - ``scripts/jobs.py`` allows at most five runs. The trains run only from 1 ns before to
       20 ns after each access edge.
     - the sign-off run's wall time
   * - P6
     - Bulk decap on VDDA ahead of the header leaves VVDD to the header's drop, about 0.07 uA
       per um at 30 mV at sf, 0 C.
     - blocks
     - The decap sits on VVDD itself.
     - ``vvdd_droop`` at ss and sf

Fifth review, closing the corners
---------------------------------

These cases were found by the runs that brought active power and the clamp level to their rows,
by the crossings, and by the work on the sign-off run's time. Each names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - WDE drove 20 um of gate in each of 17 columns at 1.8 V, 783 fC a write (0.71 pJ a
       cycle), and PCH_B drew 286 fC a cycle (``signoff sim`` of a diagnostic copy of
       ``power`` at tt, schematic).
     - blocks
     - 1 um write enables with a 0.5 um high side and 2 um data devices, 4 um precharge. PCH_B
       now waits for WDE to fall, because it fell 0.21 to 0.27 ns before WDE at fs, 0 C.
     - ``active_power``; ``function`` at every corner; ``write_restore``; the slice rows
   * - C2
     - ACT and RD reached every row select, 324 fC a read, and the completion nodes drew
       337 fC a read (same run).
     - blocks
     - ACT is combined with RD and with WR once in the row decoder, and the completion devices
       are 1 um.
     - ``active_power``; ``access_extracted`` (10.07 ns at ss with the change)
   * - C3
     - The power bench wrote and read the same word in every access, so DL, DO and Q never
       toggled and the level shifters' contention and the Q loads were never counted.
     - margin
     - The written word now alternates. ``signoff sim`` of ``power`` at tt gives 86.1 uW against
       76.4 uW with the same word, so the row is open again.
     - ``active_power``
   * - C4
     - The clamp level spread over 85 mV of the 100 mV window, 0.576 V at fs, 70 C and
       0.661 V at sf, 70 C, because the domain's load at 70 C is pfet leakage (514 nA at fs,
       32 nA at sf) that the nfet follower's VGS does not track.
     - blocks
     - A leakage replica of twenty narrow off pfets, mirrored 4 to 150 um into VVDD, and VREF at
       1.22 V. The whole sign-off run of 6f9f0ef gives 0.629 to 0.675 V at every corner, 0 and
       70 C.
     - ``clamp_startup_level``, ``clamp_level_max``; ``make clamp-vref``
   * - C5
     - The bench writer printed times with six significant digits, so past 100 us input edges
       collapsed, setup times moved by up to 0.5 ns and the wake deck's step train became
       pairs of equal times. With a shorter deck the first read after the wake read 0 on every
       bit at ss.
     - blocks
     - Times are printed with ten significant digits.
     - ``wake_time``, ``wake_data_intact`` at ss
   * - C6
     - The operating point of the clamp deck took 340 s of one core, ten times over in each
       sign-off run, because ngspice clears the matrix row of every ``.ic`` node in every
       iteration.
     - margin
     - The array state is set on Q alone (140 s). ``.nodeset`` left every cell metastable.
     - the sign-off run's time
   * - C7
     - The column block bench wrote with a stand-in cell of the old sizing and swung WDE to VDDA,
       and failed a write at fs at the crossing fs, 0 C, VDDL 1.71 V.
     - minor
     - The bench uses ``apurel_bit`` and swings WDE to VDDL. It writes at fs in 0.117 ns.
     - ``make crossings``
   * - C8
     - The res and cap settings of the crossings move only the kit's resistors and capacitors,
       which the macro does not use, so the passive crossings repeat the device corners. The
       wire loads are fixed estimates.
     - minor
     - None yet. The extracted array will replace the estimate of the array's wires.
     - ``make crossings``
   * - C9
     - The VVDD decap's switch sat on its channel side, so in retention the floating channel
       relaxed for milliseconds and sourced 60 nA into VVDD while the retention current was
       measured: the whole-macro figure read about 9 % low (the block supply bench, 67 nA at
       20 us and 2.5 nA at 1 ms, schematic).
     - margin
     - The switch moved to the gate side, so the decap keeps its charge in retention.
       ``make supply-split SPLIT_BENCH=retention SPLIT_CORNER=ff`` now gives 0.0 nA for the
       decap and 0.609 uA in all.
     - ``retention_current``; ``vvdd_droop`` and ``vvdd_recovery`` at every corner
   * - C10
     - With toggling data the level shifters took 378 fC a read, the sense amplifiers 810 fC and
       SAE 305 fC, and the control block 720 fC from VDDL, spread over many 1 to 1.5 um pfets
       (``make supply-split SPLIT_DEVICES=ctrl``, tt, cells of fe2f157, schematic: 84.3 uW).
     - blocks
     - DO pulls the level shifter's output node directly, the amplifier's pair is 3.5/0.35 um
       nfet_01v8 with a smaller latch and resets, and the control block's lightly loaded pfets
       are 0.42 um. The same split gives 75.6 uW on 77d7e0b, and ``signoff sim`` of ``power``
       at tt 76.06 uW.
     - ``active_power``; ``sa_offset_sigma`` (6.73 mV at tt, 6.02 mV at fs); ``sense_split``
       (149.8 mV at fs); ``function`` at ss, sf, fs and ff; ``access_extracted`` (9.82 ns at ss)
   * - C11
     - The replica bitline's load still holds the sense amplifier gate of an earlier 10/0.5 um
       lvt pair, about four times the gate area of the present 3.5/0.35 um pair, so the replica
       fires later than the real bitlines need and the read split at fs is 150 mV against the
       39 mV row.
     - margin
     - None yet. The read replica's swing is the next change to the read path, and the load
       will follow the pair there.
     - ``sense_split``; ``active_power``
   * - C12
     - In retention each sense amplifier leaves 13.4 um of 0.15 um pfet off with 0.6 V across it,
       18.5 nA an amplifier at ff, 70 C and 329 nA in all, over the periphery's budget line of
       250 nA. At 0.18 um the leak falls to 2.0 nA, but the resolve at sf slows from 2.80 to
       7.27 ns (amplifier benches on a scratch copy, schematic).
     - minor
     - None. ``retention_current`` is met at 0.609 uA, and the 0.6 uA stretch row is missed.
     - ``retention_current``; ``signoff/pending``

Sixth review, the write's end and the read replica
--------------------------------------------------

These cases were found in a review of e52d18a (runs on the landed netlists, waveforms read at tt
and sf) and in the plan's third review (V1 to V5). Each names the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In the one-column slice at sf, 0 C over 30 seeds, two written nodes reached only 92.7 and
       95.0 % of VVDD at the next edge, because the four-cell write replica's WDONE came as
       early as 8.63 ns against a cell flip of 6.99 ns mean and 1.48 ns sigma.
     - margin
     - The write ends when ACC falls with CLK, and the write replica and its column are gone.
     - ``slice_writes_sf_cold`` and ``write_slack_sf_cold`` (30 seeds at sf, 0 C)
   * - W2
     - The split at SAE was 614 mV at tt and 655 mV at sf, and the low bitline fell to 0.08 V at
       tt. The replica WL rose 1.0 to 1.3 ns before the addressed WL, its bitline still carried
       a 10/0.5 um lvt amplifier gate, and WL fell about 1.2 ns after the replica fired.
     - margin
     - The replica row is a row of the row decoder, its bitline carries the present pair's
       gate, and STOP pulls every WL gate low once the replica trips. Four attempts are in the
       note on the read bitline swing.
     - ``read_swing_tt``; ``sense_split``, ``read_split_fs_hot``, ``read_split_ss_cold``;
       func prints the smallest and largest split and the lowest bitline at every corner
   * - W3
     - After every read, rdn in the replica detector floated and was pushed to 2.2 V at tt and
       2.05 V at sf for 3 to 8 ns.
     - minor
     - rdn is held low outside a read and latched high once tripped.
     - ``make rail-scan`` at tt and sf (the note on nodes beyond the rails)
   * - W4
     - The offset bench held the bitlines through 1 kohm, so the kickback of the input pair was
       absorbed.
     - margin
     - The bench precharges, splits and releases the bitlines before SAE, each with the
       column's measured 34.4 fF (``benches/blocks/bl_cap.sp``). The high bitline then falls
       83 to 86 mV at tt and 67 to 70 mV at fs after SAE.
     - ``sa_offset_sigma``
   * - W5
     - RST_N cleared the address at once, so row 0 could open while ACT was high.
     - margin
     - The predecoded lines are held low from reset to the next access edge.
     - ``reset_opens_no_other_row`` at tt and sf; the logic bench and reset test
   * - W6
     - With the write ended by the clock, a read cut short by a short high phase would return
       wrong data, and a short low phase after a write would leave the precharge unfinished.
     - margin
     - busy is a latch that only the completion clears. func prints ``write_recovery_ns``, and
       the README gives the minimum phases.
     - func at every corner; ``func_phases`` at the two slow-PMOS crossings of
       ``make crossings``
   * - W7
     - The review table still said in R1 that reads fail at ss, sf and fs, and in T7 that the
       clamp level was not fixed.
     - minor
     - R1 and T7 are brought up to date.
     - this page
   * - W8
     - A write's completion still held the done latch when the next start pulse ended, at
       every corner, so the next write could fail to start.
     - function
     - A write's completion acts only while ACC is low.
     - ``access_start_margin``; ``march_inputs_after_edge``
   * - V1
     - The first CI budget of 10,000 CPU-seconds could not be reached by the levers then known.
     - blocks (CI on two cores)
     - The run time is built deck by deck from measured CPU-seconds, and stays open until then.
     - ``run_time`` on ``signoff/pending``; the page "Sign-off run time"
   * - V2
     - Event-driven logic in the edge bench would turn the logic stage of the access into a
       typed delay, while the access row starts at the CLK pin.
     - margin
     - The edge, power, retention and wake decks keep the kit-cell logic. No deck uses
       event-driven logic.
     - ``access_extracted`` on the kit-cell logic
   * - V3
     - A 10 ns high phase at ss ended a read before its amplifiers resolved, and a 40/10 ns duty
       left 8.5 ns for the post-write precharge and VVDD's return.
     - margin
     - A read ends on its own completion. The minimum low phase after a write is measured at ss
       and sf, 0 C.
     - ``vvdd_recovery`` at every corner; ``func_phases`` in ``make crossings``
   * - V4
     - RST_N falling in a write cleared the address and data registers, so row 0 could open
       while ACT was high and WDE on.
     - margin
     - As W5.
     - ``reset_opens_no_other_row``
   * - V5
     - Adding a column's loads to a replica that already carried an old amplifier gate would
       slow it and raise the split at every corner.
     - margin
     - The replica's loads equal a real column's and no more. The split floor is held at fs and
       ss with mismatch and the swing at tt.
     - ``sense_split``, ``read_split_fs_hot``, ``read_split_ss_cold``, ``read_swing_tt``


Seventh review, power on the kit cells' layouts
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Kit cells from their layouts, logic wires and inv_2 with 20 fF on each output take tt
       power to 96.8 uW.
     - blocks
     - The benches include all three. Write data is held in latches in the columns, the
       replica row is a quarter of a row, and the sense amplifiers are smaller.
     - ``active_power``


Eighth review, write data in the columns
----------------------------------------

The plan was changed so that each column holds its bit of write data in a VDDL latch, which the
logic's write clock, WDE and ISO keep closed, in place of 16 flops in the logic. The change was
reviewed on paper against the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - D changing 0.3 ns after the edge at ss, while HOLD_B has fallen and HOLD has not risen,
       could pass the new value through the input pfets.
     - interface
     - The hold time is measured from the CLK pin in both directions at ss, sf, fs and ff. A
       rising D 0.2 ns after the edge is latched at ss and sf, and every step from 0.3 ns holds,
       so D has a hold time of 0.3 ns. The same sweep gives a setup time of 0.3 ns (sf).
     - ``data_hold`` in ``benches/blocks/periphery.toml``
   * - L2
     - WDE was read as a VVDD signal driving a VDDL NOR, whose pfet would stay on and reopen the
       latches while WL is still high.
     - none
     - None needed. WDE swings to VDDL, as ACT, RD and WR do, so the NOR's pfet is off while
       WDE is high.
     - ``func`` at every corner

