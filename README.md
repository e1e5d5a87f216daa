# Apurel

Apurel is a 16-word by 16-bit SRAM hard macro on SKY130 (sky130A) for the always-on register bank
of a low-power processor. The array and its periphery run from an array supply VDDA of 0.85 to
0.95 V through a PMOS power header, and the logic, the control and the output level shifters run
from the logic supply VDDL of 1.71 to 1.89 V. In retention the header is off and an NMOS
source-follower clamp holds the virtual array supply VVDD near 0.6 V from a reference VREF. One
row is one word, so there is no column multiplexer.

The cell is the differential 8T cell with EN-gated stacked transistors of "A Novel Low Power
8T-cell Sub-threshold SRAM with Improved Read-SNM" (section III). A read pulls EN low before WL
rises, which cuts the latch feedback so that the bitlines disturb only the inner nodes. A write
keeps EN high, and the cell works as a 6T latch with stacked pull-downs.

```
 VDDL domain (1.8 V)                           |  VVDD domain (0.6 to 0.95 V, behind the header)
 CLK RST_N CS WE A[3:0] D[15:0] RET            |
   |                                           |
 [apurel_logic: clock gates, registers,  ]--ACC, WEL-->[apurel_ctrl: VDDL control, replica bitline]
 [ predecode, power-mode sequencer (SV)  ]--PA PB---->[apurel_rowdec: VDDL select, VVDD WL and EN]
   |  RDY ISO CLAMP_EN HDR_OFF                 |          | ACT RD WR        | WL[15:0] EN[15:0]
   |                                           |          v                  v
   |                     DL[15:0] -------------+-->[apurel_col x16]---[apurel_array 16x16]
   |                                           |   [apurel_sa x16]<--BL/BLB[15:0]
 Q[15:0] <--[apurel_ls x16: Wilson LS, ISO]<---+------- DO/DOB[15:0]
                                               |
 VDDA --[apurel_pwr: header, follower clamp, VREF switch, entry discharge, decap]-- VVDD
```

A pfet_01v8 at 0.85 V and 0 C gives only about 0.5 to 1.5 uA per um at the ss and sf corners, so
every timed edge is made with NMOS or at VDDL. ACT, RD, WR, WDE, SAE and PCH_B are 1.8 V signals.
Into the VVDD blocks they drive NMOS gates hard and cut PMOS off. WL is raised by an nfet whose
gate swings to 1.8 V, and that gate only opens in a read through a pfet that a low EN turns on,
so WL can never rise before EN has fallen.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 0.85 to 0.95 V | array supply, fed to VVDD through the header |
| VDDL | supply | 1.71 to 1.89 V | logic, control, level shifters and outputs |
| VSS | ground | | common ground |
| VREF | input | analog | clamp reference, 1.2 V in the benches; draws no DC current |
| CLK | input | VDDL | a rising edge starts an access and clocks the sequencer |
| RST_N | input | VDDL | asynchronous reset of the logic, active low |
| CS | input | VDDL | access request, sampled at the rising edge of CLK |
| WE | input | VDDL | 1 writes D, 0 reads |
| A[3:0] | input | VDDL | row address |
| D[15:0] | input | VDDL | write data |
| Q[15:0] | output | VDDL | read data, held until the next read, 0 while ISO is high |
| RET | input | VDDL | retention request, synchronous to CLK |
| RDY | output | VDDL | 1 while accesses are accepted |

CS, WE, A, D and RET must be stable around the rising edge of CLK, and the access must find CLK
high for at least the access time. The clock may be stopped low in retention. After reset the
header is on and RDY rises two cycles later. Retention entry takes four edges after RET is
sampled high, and the wake takes four edges after RET is sampled low before the first read.

## Results

The results below are from `signoff run signoff/apurel.toml` and `signoff sim` on the
schematic netlist, with estimated wire loads in place of an extracted array. The array is not
drawn yet, so no figure comes from an extracted layout. `signoff/pending` lists every row that
is not met, with its figure.

RESULTS_TABLE

## Use

You need the tools of the `chip` machine on PATH: ngspice, Yosys, Icarus Verilog and `signoff`,
the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` means that
the macro is signed off. Until every row is met it ends SIGNOFF OPEN, with every open item on
`signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the logic netlist, writes and reads four words at the typical corner, and plots the run to `build/func_tt.png` |
| `make test` | installs the Python packages, builds everything, runs the unit tests and then `signoff run signoff/apurel.toml` |

A whole `signoff run` takes about an hour on 8 cores. While you work, run one bench at one corner,
for example `signoff sim signoff/apurel.toml func --corner ss`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `apurel.spice` is the macro top |
| `rtl/` | the logic and the power-mode sequencer in SystemVerilog |
| `benches/` | the whole-macro and single-cell ngspice decks; `benches/blocks/` holds block benches |
| `scripts/` | the netlist and deck writers, the logic netlist writer and the logic bench |
| `model/` | the Python SNM extractor |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |

`apurel_array`, `apurel_rowdec`, `apurel_wires`, the macro top and the whole-macro decks are
typed out by the scripts beside them, and `signoff run` checks that a fresh run of each script
gives the committed file. Every other cell and deck is hand-written.
