# Apurel

Apurel is a 16-word by 16-bit SRAM hard macro on SKY130 (sky130A) for the always-on register bank
of a low-power processor. The array and its periphery run from an array supply VDDA of 0.85 to
0.95 V through a PMOS power header, and the logic, the control and the output level shifters run
from the logic supply VDDL of 1.71 to 1.89 V. In retention the header is off and an NMOS
source-follower clamp holds the virtual array supply VVDD at 0.62 to 0.68 V from a reference
VREF, helped by a replica of the domain's pfet leakage. One row is one word, so there is no
column multiplexer.

The cell is the differential 8T cell with EN-gated stacked transistors of "A Novel Low Power
8T-cell Sub-threshold SRAM with Improved Read-SNM" (section III). A read pulls EN low before WL
rises, which cuts the latch feedback so that the bitlines disturb only the inner nodes. A write
keeps EN high, and the cell works as a 6T latch with stacked pull-downs.

```
 VDDL domain (1.8 V)                           |  VVDD domain (0.6 to 0.95 V, behind the header)
 CLK RST_N CS WE A[3:0] RET                    |
   |                                           |
 [apurel_logic: clock gates, registers,  ]--ACC, WEL, WCLK-->[apurel_ctrl: VDDL control, read replica, completion]
 [ predecode, power-mode sequencer (SV)  ]--PA PB---->[apurel_rowdec: VDDL select, VVDD WL and EN, replica row]
   |                                           |          ^ ACT RD WR STOP    |
   |  RDY ISO CLAMP_EN HDR_OFF                 |          |                  | WL[15:0] EN[15:0]
   |                                           |          v                  v
   |                     D[15:0] pins ---------+-->[apurel_col x16: data latch]---[apurel_array 16x16]
   |                                           |   [apurel_sa x16]<--BL/BLB[15:0], DONE[7:0] to ctrl
 Q[15:0] <--[apurel_ls x16: Wilson LS, ISO]<---+------- DO/DOB[15:0]
                                               |
 VDDA --[apurel_pwr: header, follower clamp, VREF switch, entry discharge, decap]-- VVDD
```

A pfet_01v8 at 0.85 V and 0 C gives only about 0.5 to 1.5 uA per um at the ss and sf corners, so
every timed edge is made with NMOS or at VDDL. ACT, RD, WR, WDE, SAE and PCH_B are 1.8 V signals.
Into the VVDD blocks they drive NMOS gates hard and cut PMOS off. WL is raised by an nfet whose
gate swings to 1.8 V, and that gate only opens in a read through a pfet that a low EN turns on,
so WL can never rise before EN has fallen.

A read is self-timed by `apurel_ctrl` and ends by itself, and a write ends when CLK falls:

| Step | Read | Write |
|---|---|---|
| start | a pulse at the rise of ACC clears the control's latches | the same |
| row opens | EN falls, then WL rises, with the replica row (a seventeenth row of the decoder) | WDE holds both bitlines (one at VSS, one at VVDD), then WL rises, because the row takes its write enable from the WDE wire itself |
| WL falls | when the replica bitline, discharged by four cell stacks, trips an nfet detector, whose STOP signal pulls every WL gate low at once | when ACC falls with CLK |
| access ends | once all 16 sense amplifiers have resolved and split DO and DOB (a completion stack on each pair of amplifiers, precharged at VDDL) | once the replica WL is low |
| afterwards | SAE falls and the bitlines are precharged to VVDD | WDE falls and the bitlines are precharged |

The fall of ACC cannot start anything. It ends a write, while a read runs to its own completion
whatever CLK does, because the control block holds the access in a latch that only the
completion clears. Nor can the end of one access hold back the next: a write's completion acts
on that latch only while ACC is low, so the latch is free 0.13 ns or more before the start pulse
ends at every corner, and the access starts at the same time after ACC whatever came before it
(within 16 ps; `ctrl_start`, schematic). The access charge comes from about 85 pF of decap on VVDD itself, refilled between edges by
a 2000 um header. In retention the decap's channel side is switched off, so it floats off VVDD
and the entry discharge does not have to empty it.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 0.85 to 0.95 V | array supply, fed to VVDD through the header |
| VDDL | supply | 1.71 to 1.89 V | logic, control, level shifters and outputs |
| VSS | ground | | common ground |
| VREF | input | analog | clamp reference, 1.22 V; draws no DC current |
| CLK | input | VDDL | a rising edge starts an access and clocks the sequencer |
| RST_N | input | VDDL | asynchronous reset of the logic, active low |
| CS | input | VDDL | access request, sampled at the rising edge of CLK |
| WE | input | VDDL | 1 writes D, 0 reads |
| A[3:0] | input | VDDL | row address |
| D[15:0] | input | VDDL | write data, held in a latch in each column from the rising edge of a write until the write ends |
| Q[15:0] | output | VDDL | read data, held until the next read, 0 while ISO is high. The documented figures hold with each Q driving one sky130_fd_sc_hd__inv_2 input and 20 fF of wire |
| RET | input | VDDL | retention request, synchronous to CLK |
| RDY | output | VDDL | 1 while accesses are accepted. The documented figures hold with RDY driving one sky130_fd_sc_hd__inv_2 input and 20 fF of wire |

CS, WE, A, D and RET must be stable around the rising edge of CLK. D goes straight to a latch in
its column, which closes at the rising edge of a write, so D must be set up 0.3 ns before that
edge and held 0.3 ns after it (`make data-hold` sweeps both at ss, sf, fs and ff, schematic).
Between writes the latches follow D, and ISO keeps them closed in retention. A write holds its row open
while CLK is high, so CLK must stay high for at least 20 ns in a write, and then low for at
least 16.4 ns, so that the precharge is done and VVDD is back within 5 mV of VDDA before the next
edge. A read ends on its own completion and sets no limit on either phase beyond the access
time. The low phase comes from `write_recovery_ns` in func, the longest time from the fall of CLK
after a write until VVDD is within 5 mV of VDDA and every bitline within 10 mV of VVDD: 15.4 ns
at sf and 13.4 ns at ss, 0 C (the whole sign-off run of a86e07e, schematic), rounded up to
16 ns, plus the clock's two 0.2 ns edges. `make crossings` runs func with these
shortest phases at the two slow-PMOS crossings at 0 C. RST_N asserted during an access ends it
without opening any other row: the predecoded lines stay low from reset until the next access
edge. The word that a write was writing when RST_N fell is undefined. The clock may be stopped
low in retention. After reset the
header is on and RDY rises two cycles later. Retention entry takes four edges after RET is
sampled high, and the wake takes four edges after RET is sampled low before the first read.

## Results

The table gives every row of `signoff/apurel.toml` as the whole sign-off run printed it
(`bash .ci/run` on a clean clone of a86e07e, which runs `signoff run -j 5 signoff/apurel.toml`
after `make all`). Every
figure comes from the schematic netlist with estimated wire loads, with the logic's and the
benches' kit cells simulated from the kit's layouts, and with each Q and RDY driving one inv_2
input and 20 fF. The array is not drawn yet, so the rows named "extracted" are judged on the
schematic, and no figure comes from an extracted layout. Open rows stand on `signoff/pending`
with their figure.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| function_tt | 0 errors | 0 | tt | met |
| function | 0 errors | 0 at every corner | all | met |
| function_fs_hot | 0 errors | 0 | fs, 70 C | met |
| march_all_rows | 0 errors | 0 at every corner | all | met |
| march_inputs_after_edge | 0 errors | 0, CLK from a buf_4 and every other input 2 ns after the edge | ss | met |
| access_start_margin | at least 0.1 ns | 0.129 ns worst (fs), done_b up before the start pulse ends after a write, a read and a reset | all | met |
| march_rows_0_15_extracted | 0 errors | 0 at every corner (schematic, the array is not drawn) | all | met on the schematic |
| access_extracted | at most 20 ns | 10.85 ns worst (ss), 4.72 ns best (ff) (schematic, the array is not drawn) | all | met on the schematic |
| access_extracted_stretch | at most 12 ns | 10.85 ns worst (schematic) | all | stretch, met |
| read_snm | at least 100 mV, mean minus 3 sigma | 281.8 mV worst (fs), the transient margin of a whole read | all, 0.85 V | met |
| hold_snm_retention | at least 50 mV, mean minus 3 sigma | 100.5 mV worst (fs, 70 C) | all, 0.6 V, 0 and 70 C | met |
| write_margin_fs_hot | at least 50 mV, mean minus 3 sigma | 81.9 mV | fs, 70 C | met |
| retention_current | at most 1.5 uA | 0.523 uA | ff, 70 C | met |
| retention_current_stretch | at most 0.6 uA | 0.523 uA | ff, 70 C | stretch, met |
| wake_time | at most 300 ns | 210.8 ns | ss | met |
| wake_data_intact | 0 errors | 0 | ss | met |
| wake_from_settled_retention | at most 10 mV | 0.001 mV | ss | met |
| active_power | at most 80 uW | 75.99 uW, every bit of D, DL and Q toggling in each access | tt | met |
| clamp_startup_level | at least 0.6 V | 0.632 V worst (fs, 0 C) | all, 0 and 70 C | met |
| clamp_startup_settled | at most 1000 us | 15.2 us worst (fs, 0 C) | all, 0 and 70 C | met |
| clamp_level_max | at most 0.7 V | 0.676 V worst (sf, 70 C) | all, 0 and 70 C | met |
| sa_offset_sigma | at most 10 mV sigma | 6.6 mV at tt, 6.1 mV at fs, with floating bitlines | tt and fs | met |
| sense_split | at least 39 mV | 74.8 mV, the smallest over every bit of every read in func | fs | met |
| reset_opens_no_other_row | 0 WL pulses | 0 | tt and sf | met |
| vvdd_droop | at most 30 mV | 12.4 mV worst (ss), 5.1 mV best (fs) | all | met |
| vvdd_recovery | at most 5 mV | 1.24 mV worst (sf) | all | met |
| write_restore | at least 90 % | 99.72 % worst (sf) | all | met |
| read_split_fs_hot | at least 60 mV, mean minus 3 sigma | 87.6 mV | fs, 70 C, 30 seeds | met |
| read_split_ss_cold | at least 60 mV, mean minus 3 sigma | 97.0 mV | ss, 30 seeds | met |
| slice_writes_fs_hot | 0 errors in every sample | 0 | fs, 70 C, 30 seeds | met |
| slice_writes_ss_cold | 0 errors in every sample | 0 | ss, 30 seeds | met |
| slice_writes_sf_cold | 0 errors in every sample | 0 | sf, 30 seeds | met |
| write_slack_sf_cold | at least 5 ns, mean minus 3 sigma | 10.2 ns | sf, 30 seeds | met |
| write_restore_sf_cold | at least 90 % in every sample | 90.3 % lowest | sf, 30 seeds | met |
| read_swing_tt | lowest bitline at least 0.45 V | 0.549 V | tt | met |
| model_access_agreement | at most 15 % | no model bench in the configuration | all | open |
| logic_bench | 0 failures | 0 | RTL | met |
| logic_reset_unknowns | 0 | 0 unknown outputs | RTL | met |
| flow_route_violations | 0 | 0 | slow and fast Liberty | met |
| flow setup and hold slack | at least 0 ns | setup 14.28 ns slow, 14.77 ns fast; hold 0.326 ns slow, 0.291 ns fast (5% derate) | slow and fast Liberty | met |

The read SNM figure is the transient margin of the cell in its own read. Seevinck's series noise
acts at both cross-coupled gates through one whole read (EN falls, WL is high with both bitlines
at VVDD, WL falls, EN rises) and is held after EN rises, and the figure is the lesser of the two
stored states. The static butterfly taken in the read bias, with EN low, is degenerate by design,
because neither storage node then has a pull-down, so it has no second lobe at any corner.

Both planted faults were caught in the same run: the sense enable gated by WEL gives wrong bits in
func at tt, and the wake with one wait cycle fails the logic bench.

func prints the read figures of every corner. In the same run:

| Corner | Smallest split (mV) | Largest split (mV) | Lowest bitline (V) | Write recovery (ns) |
|---|---|---|---|---|
| tt | 246.4 | 344.3 | 0.549 | 5.5 |
| ss | 111.3 | 127.7 | 0.686 | 13.4 |
| sf | 367.3 | 387.8 | 0.446 | 15.4 |
| fs | 74.8 | 79.7 | 0.737 | 5.5 |
| fs, 70 C | 104.7 | 126.1 | 0.700 | 4.6 |
| ff | 456.6 | 564.6 | 0.397 | 3.8 |

The energy per block and supply at tt is on the user guide page "Active energy" (`doc/energy.rst`),
the retention level, the VREF range and the retention budget on "Retention" (`doc/retention.rst`),
the crossings on "Crossings" (`doc/crossings.rst`) and the time of every bench on "Sign-off run
time" (`doc/run_time.rst`). The retention page also holds the retention current per block at
ff, 70 C, measured against its budget with `make supply-split SPLIT_BENCH=retention
SPLIT_CORNER=ff`.

func at tt with gear integration, against the default trapezoidal rule, was run once with
`signoff sim` on the netlists of a6e1483, before the control rework (schematic): every Q strobe agreed within
11 uV, the errors were the same, the largest VVDD drop in an access moved by 3.4 mV and VVDD
before each edge by 0.8 mV. A self-timed edge at the end of a write moved by up to 0.73 ns.

## Use

You need the tools of the `chip` machine on PATH: ngspice, Yosys, Icarus Verilog and `signoff`,
the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` means that
the macro is signed off. Until every row is met it ends SIGNOFF OPEN, with every open item on
`signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the logic netlist, writes and reads four words at the typical corner, and plots the run to `build/func_tt.png` |
| `make test` | installs the Python packages, builds everything, runs the unit tests and then `signoff run signoff/apurel.toml` |
| `make crossings` | runs each block's shortest bench and func at the crossings of the ranges, and func with the shortest clock phases at the two slow-PMOS crossings at 0 C, and writes `doc/crossings.rst` (`JOBS`, and `MACRO_JOBS` whole-macro runs at once) |
| `make rail-scan` | saves every node of func at `RAIL_CORNER` and lists those more than 0.2 V beyond VSS or their supply |
| `make clamp-vref` | finds the VREF range that keeps the retention level within 0.6 to 0.7 V at the corners that set each end |
| `make data-hold` | types out `benches/blocks/data_hold.sp` and sweeps the setup and hold of D against the column latches at ss, sf, fs and ff |
| `make supply-split` | splits the charge of the power bench (`SPLIT_BENCH=power`) or the current of the retention bench (`SPLIT_BENCH=retention`) by block and supply at `SPLIT_CORNER`; `SPLIT_DEVICES=ctrl`, `logic` or `rowdec` splits that block device by device |

The whole `bash .ci/run` of 1e78aeb on two cores (`taskset -c 0,1`, two jobs) took 121.4
minutes, 7106 s of them spec checks, against the 100 minutes that a two-core machine allows.
On 8 cores with five jobs the run of 112f79d, which has the same decks, took 49.8
minutes against the 45 minute limit, and five whole-macro runs are the most that fit in 23 GB. Both figures stand on
`signoff/pending`, and the page "Sign-off run time" in `doc/` gives the time of every bench.
The kit cells simulated from their layouts cost more: power at tt took 237.7 s of ngspice
analysis on 2dc7a82 against 206.8 s on af8e0af, both run at once on one machine, and the whole
`signoff run -j 5` of 2dc7a82 took 71.5 minutes on an 8-core machine here. The whole
`bash .ci/run` of 871d600, with five jobs on the same machine, took 67 minutes, and that of
a86e07e, which adds march_late and ctrl_start, 84.3 minutes: march_late at ss started 56
minutes in and took 1426 s of ngspice analysis, and the run's decks took 21942 s of one core
in all (`scripts/run_times.py`).
While you work, run one bench at one corner, for example
`signoff sim signoff/apurel.toml func --corner ss`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `apurel.spice` is the macro top |
| `rtl/` | the logic and the power-mode sequencer in SystemVerilog |
| `benches/` | the whole-macro and single-cell ngspice decks; `benches/blocks/` holds block benches |
| `scripts/` | the netlist and deck writers, the logic netlist writer and the logic bench |
| `model/` | the Python SNM extractor |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits, the list of kit cells simulated from their layouts and the pending list |
| `doc/` | the design review, the notes on design failures, and the pages on active energy, retention, the crossings and the sign-off run's time |

`apurel_array`, `apurel_rowdec`, `apurel_wires`, the macro top and the whole-macro decks are
typed out by the scripts beside them, and `signoff run` checks that a fresh run of each script
gives the committed file. `benches/blocks/data_hold.sp` is typed out by `scripts/data_timing.py`
(`make data-hold`). Every other cell and deck is hand-written.
