#!/usr/bin/env python3
"""Data latch timing deck."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_benches import number, pwl  # noqa: E402

PERIOD_NS = 30.0
FIRST_EDGE_NS = 20.0
COLUMNS = 16

# D changes this long after the edge of a write, once for each direction
HOLD_STEPS_NS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0]

# D settles this long before the edge of a write, once for each direction
SETUP_STEPS_NS = [0.3, 0.2, 0.1, 0.0]

# The figures count wrong words only at steps at or beyond these
HOLD_NS = 0.3
SETUP_NS = 0.3


def edge(k):
    return FIRST_EDGE_NS + k * PERIOD_NS


def build(hold_steps, setup_steps):
    """Write cycles from cycle 3 on, each with one D edge near its CLK edge."""
    high = PERIOD_NS / 2
    checks = []
    waves = {name: [] for name in ["CLK", "RST_N", "CS", "WE", "RET", "A0", "A1", "A2", "A3"]}
    waves["RST_N"].append((edge(1) - PERIOD_NS / 4, 1))
    data = []

    # Sweep the hold, then the setup, each in both directions
    k = 3
    for step in hold_steps:
        for value in (0, 1):
            waves["CS"].append((edge(k) - PERIOD_NS / 4, 1))
            waves["WE"].append((edge(k) - PERIOD_NS / 4, 1))
            data += [(edge(k) - PERIOD_NS / 4, value), (edge(k) + step, 1 - value)]
            checks.append(("hold", k, value, step, step >= HOLD_NS))
            k += 1
    for step in setup_steps:
        for value in (0, 1):
            data += [(edge(k) - PERIOD_NS / 4, 1 - value), (edge(k) - step, value)]
            checks.append(("setup", k, value, step, step >= SETUP_NS))
            k += 1
    for c in range(k):
        waves["CLK"] += [(edge(c), 1), (edge(c) + high, 0)]
    waves["D0"] = data
    stop = edge(k) + 5

    lines = ["Apurel data latch hold and setup",
             "* Typed out by scripts/data_timing.py; edit the script, not this file.",
             ".include $ROOT/build/logic/apurel_logic.spice",
             ".include $ROOT/build/logic/bench_cells.spice",
             "",
             "* supplies",
             "Vvddl VDDL 0 {vddl}",
             "Vvvdd VVDD 0 {vdd}",
             "Vbench bench 0 {vddl}",
             "",
             "* inputs through kit buffers"]
    for name, steps in waves.items():
        lines.append(f"V{name.lower()} {name.lower()}_source 0 pwl({pwl(steps)})")
        lines.append(f"Xbuffer_{name.lower()} {name.lower()}_source 0 0 bench bench {name} "
                     "sky130_fd_sc_hd__buf_2")
    for c in range(1, COLUMNS):
        lines.append(f"Vd{c} D{c} 0 0")

    # Place the logic, control, rows and columns with lumped array loads
    rows = " ".join(f"WL{r}" for r in range(16)) + " " + " ".join(f"EN{r}" for r in range(16))
    done = " ".join(f"DONE{i}" for i in range(8))
    lines += ["",
              "* logic, control, rows and columns",
              "Xlogic CLK RST_N CS WE A0 A1 A2 A3 RET ACC WCLK WEL PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 "
              "RDY ISO CLAMP_EN HDR_OFF VDDL 0 apurel_logic",
              f"Xctrl ACC WEL RST_N {done} ACT RD WR WDE SAE PCH_B STOP RWL REN RWLL RWLG_B "
              "WCLK ISO DHOLD DHOLD_B VVDD VDDL 0 apurel_ctrl",
              f"Xrow PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR STOP {rows} RWL REN RWLL RWLG_B "
              "VVDD VDDL 0 apurel_rowdec"]
    for r in range(16):
        lines += [f"Cwl{r} WL{r} 0 45f", f"Cen{r} EN{r} 0 60f"]
    for i in range(8):
        lines.append(f"Cdone{i} DONE{i} 0 5f")
    for c in range(COLUMNS):
        lines += [f"Xcol{c} BL{c} BLB{c} PCH_B WDE D{c} DHOLD DHOLD_B VVDD VDDL 0 apurel_col",
                  f"Cbl{c} BL{c} 0 40f", f"Cblb{c} BLB{c} 0 40f"]

    # Check DL 3 ns before CLK falls, while the write drivers are on
    lines += ["",
              f".tran 10p {number(stop)}n 0 0.2n",
              ".save v(CLK) v(WCLK) v(DHOLD) v(DHOLD_B) v(WDE) v(D0) v(xcol0.DL) v(VDDL)",
              ".control",
              "set num_threads=1",
              "run",
              "let halfl = v(VDDL)[0]/2",
              "let hold_errors = 0",
              "let setup_errors = 0",
              f"meas tran t_clk when v(CLK)=halfl rise=1 from={number(edge(3) - 1)}n",
              f"meas tran t_hold_b when v(DHOLD_B)=halfl fall=1 from={number(edge(3) - 1)}n",
              f"meas tran t_hold when v(DHOLD)=halfl rise=1 from={number(edge(3) - 1)}n",
              "let hold_b_ns = (t_hold_b - t_clk)*1e9",
              "let hold_ns = (t_hold - t_clk)*1e9",
              'echo "hold_b_ns = $&hold_b_ns"',
              'echo "hold_ns = $&hold_ns"']
    for index, (kind, k, value, step, counted) in enumerate(checks):
        name = f"{kind}{index}"
        lines += [f"meas tran dl_{name} find v(xcol0.DL) at={number(edge(k) + high - 3)}n",
                  f"let wrong_{name} = (dl_{name} gt halfl) ne {value}",
                  f'echo "{kind} step {step} ns data {value}: DL $&dl_{name} V"']
        if counted:
            lines.append(f"let {kind}_errors = {kind}_errors + wrong_{name}")
    lines += ['echo "hold_errors = $&hold_errors"',
              'echo "setup_errors = $&setup_errors"',
              ".endc",
              ".end",
              ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    lines = build(HOLD_STEPS_NS, SETUP_STEPS_NS)
    args.output.write_text("\n".join(lines))
    print(f"data_timing: wrote {args.output} ({len(lines)} lines)")


if __name__ == "__main__":
    main()
