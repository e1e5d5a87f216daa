#!/usr/bin/env python3
"""Supply charge per block."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from make_benches import number  # noqa: E402

# Instances of the macro top by block, and the supply pins that each one draws from
BLOCKS = [
    ("logic", r"Xlogic", ["VDDL"]),
    ("pwr", r"Xpwr", ["VDDL"]),
    ("ctrl", r"Xctrl", ["VDDL", "VVDD"]),
    ("rowdec", r"Xrowdec", ["VDDL", "VVDD"]),
    ("array", r"Xarray", ["VVDD"]),
    ("col", r"Xcol\d+", ["VDDL", "VVDD"]),
    ("sa", r"Xsa\d+", ["VVDD"]),
    ("ls", r"Xls\d+", ["VDDL"]),
]

# Devices of apurel_pwr by part, and the supply nets that each part draws from
POWER_PARTS = [
    ("header", r"XHDR$", ["VDDA"]),
    ("decap", r"XDSW$", ["VVDD"]),
    ("clamp", r"XCLAMP$", ["VDDA", "VVDD"]),
    ("replica", r"XL[SDO]\d*$", ["VDDA", "VVDD"]),
    ("discharge", r"XDIS_D$", ["VVDD"]),
]

# Bench windows: (name, kind, start in ns, length in ns)
WINDOWS = {
    "power": [(f"w{k}", "write" if k % 2 == 0 else "read", 170 + 50 * k, 50) for k in range(8)],
    "retention": [("early", "first half", 16520, 2000), ("late", "second half", 18520, 2000)],
}

SUPPLY_OF = {"VDDL": "vddl", "VVDD": "vdd", "VDDA": "vdd"}

# Blocks that --devices can split one device at a time: subcircuit, instance in the macro top and
# the file that holds the subcircuit. A device split is passed around as (block, parts), with parts
# as in POWER_PARTS.
DEVICE_BLOCK = {"ctrl": ("apurel_ctrl", "Xctrl", "cells/apurel_ctrl.spice"),
                "logic": ("apurel_logic", "Xlogic", "build/logic/apurel_logic.spice"),
                "rowdec": ("apurel_rowdec", "Xrowdec", "cells/apurel_rowdec.spice")}


def source_name(block, supply):
    return f"vsplit_{block}_{supply.lower()}"


def split_nets(line, supplies, suffix):
    """Rename the supply nets of one instance line to its own branch."""
    tokens = line.split()
    head, nets, tail = tokens[0], tokens[1:-1], tokens[-1]
    nets = [f"{n}_{suffix}" if n in supplies else n for n in nets]
    return " ".join([head] + nets + [tail])


def subckt_lines(text, name):
    """The lines of one subcircuit, from .subckt to .ends."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*", text, re.S | re.M)
    if not match:
        raise SystemExit(f"supply_split: no subcircuit {name}")
    return match.group(0).splitlines()


def split_subckt(text, name, new_name, parts):
    """Copy one subcircuit with each part on its own supply branches, and a 0 V source a branch."""
    lines = subckt_lines(text, name)
    body, sources, found = [], [], set()
    for line in lines:
        if line.startswith(".subckt"):
            body.append(line.replace(f".subckt {name} ", f".subckt {new_name} ", 1))
            continue
        if line.startswith(".ends"):
            continue
        instance = line.split()[0] if line.strip() and not line.startswith("*") else ""
        for part, pattern, supplies in parts:
            if re.match(pattern, instance):
                body.append(split_nets(line, supplies, part))
                found.add(part)
                break
        else:
            body.append(line)
    missing = [p for p, _, _ in parts if p not in found]
    if missing:
        raise SystemExit(f"supply_split: no instance of {', '.join(missing)} in {name}")
    for part, _, supplies in parts:
        for supply in supplies:
            sources.append(f"{source_name(part, supply)} {supply} {supply}_{part} 0")
    return body + sources + [f".ends {new_name}"]


def device_parts(text, name):
    """One part a device of a subcircuit, for each device on a supply net."""
    parts = []
    for line in subckt_lines(text, name)[1:-1]:
        tokens = line.split()
        if not tokens or not tokens[0].startswith("X"):
            continue
        supplies = [s for s in ("VDDL", "VVDD") if s in tokens[1:-1]]
        if supplies:
            parts.append((tokens[0].lower(), rf"{re.escape(tokens[0])}$", supplies))
    return parts


def split_netlist(top_text, power_text, device_text=None, devices=None):
    lines = ["* Apurel macro top with a 0 V source in each block's supply",
             "* Written by scripts/supply_split.py into build/; never committed."]
    lines += split_subckt(power_text, "apurel_pwr", "apurel_pwr_split", POWER_PARTS)
    renames = {"Xpwr": (" apurel_pwr", " apurel_pwr_split")}
    if devices:
        block, parts = devices
        name, instance, _ = DEVICE_BLOCK[block]
        lines += split_subckt(device_text, name, f"{name}_split", parts)
        renames[instance] = (f" {name}", f" {name}_split")
    top = split_subckt(top_text, "apurel", "apurel_split", BLOCKS)
    for line in top:
        head = line.split()[0] if line.strip() else ""
        if head in renames and line.endswith(renames[head][0]):
            line = line[: -len(renames[head][0])] + renames[head][1]
        lines.append(line)
    return "\n".join(lines) + "\n"


def measured_sources(devices=None):
    names = [(b, s, f"v.xmacro.{source_name(b, s)}") for b, _, ss in BLOCKS for s in ss]
    names += [(f"pwr.{p}", s, f"v.xmacro.xpwr.{source_name(p, s)}") for p, _, ss in POWER_PARTS for s in ss]
    if devices:
        block, parts = devices
        instance = DEVICE_BLOCK[block][1].lower()
        names += [(f"{block}.{p}", s, f"v.xmacro.{instance}.{source_name(p, s)}") for p, _, ss in parts for s in ss]
    return names


def split_deck(deck_text, bench, build, devices=None):
    """The bench with the split top, gear integration and one charge integral a source and window."""
    if ".include $ROOT/cells/apurel.spice" not in deck_text:
        raise SystemExit("supply_split: the deck does not include the macro top")
    text = deck_text.replace(".include $ROOT/cells/apurel.spice", f".include {build / 'apurel_split.spice'}")
    text, count = re.subn(r"^(Xmacro .*) apurel$", r"\1 apurel_split", text, flags=re.M)
    if count != 1:
        raise SystemExit("supply_split: no single macro instance in the deck")
    sources = measured_sources(devices)
    saves = " ".join(f"i({path})" for _, _, path in sources)
    measures = ["* charge of each branch in each window"]
    for block, supply, path in sources:
        for window, _, start, length in WINDOWS[bench]:
            tag = f"q_{block.replace('.', '_')}_{supply.lower()}_{window}"
            measures.append(f"meas tran {tag} integ i({path}) from={number(start * 1e-9)} "
                            f"to={number((start + length) * 1e-9)}")
            measures.append(f'echo "split {block} {supply} {window} = $&{tag}"')
    text = text.replace("\n.control\n", f"\n.save {saves}\n.option method=gear\n.control\n", 1)
    text = text.replace("\nrusage", "\n" + "\n".join(measures) + "\nrusage", 1)
    return text


def split_config(config_text, bench, deck):
    """The sign-off configuration with the bench's deck replaced by its split copy."""
    pattern = rf'(name = "{bench}"\ndeck = )"[^"]*"'
    text, count = re.subn(pattern, rf'\1"{deck}"', config_text)
    if count != 1:
        raise SystemExit(f"supply_split: no bench {bench} in the configuration")
    return text


def parse_charges(log_text, bench, devices=None):
    """Charges (C) by (block, supply, window) from the echo lines of a run."""
    charges = {}
    for block, supply, window, value in re.findall(r"^split (\S+) (\S+) (\S+) = (\S+)$", log_text, re.M):
        try:
            charges[(block, supply, window)] = float(value)
        except ValueError:
            raise SystemExit(f"supply_split: unreadable charge {value} for {block} {supply} {window}")
    expected = {(b, s, w) for b, s, _ in measured_sources(devices) for w, *_ in WINDOWS[bench]}
    missing = sorted(expected - set(charges))
    if missing:
        raise SystemExit(f"supply_split: the run printed no charge for {len(missing)} branches, first {missing[0]}")
    return charges


def table(charges, bench, supplies, devices=None):
    """Rows of mean charge by window kind (fC), or mean current (nA) for a retention window."""
    kinds = sorted({kind for _, kind, *_ in WINDOWS[bench]})
    rows = []
    for block, supply, _ in measured_sources(devices):
        row = {"block": block, "supply": supply}
        for kind in kinds:
            windows = [(w, length) for w, k, _, length in WINDOWS[bench] if k == kind]
            try:
                values = [charges[(block, supply, w)] for w, _ in windows]
            except KeyError as missing:
                raise SystemExit(f"supply_split: no charge for {missing}")
            if kind not in ("read", "write"):
                row[kind] = float(np.mean([q / (length * 1e-9) for q, (_, length) in zip(values, windows)])) * 1e9
            else:
                row[kind] = float(np.mean(values)) * 1e15
        if "read" in kinds and "write" in kinds:
            volts = supplies[SUPPLY_OF[supply]]
            row["pj"] = (row["read"] + row["write"]) / 2 * 1e-15 * volts * 1e12
        rows.append(row)
    return kinds, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(WINDOWS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build/split")
    parser.add_argument("--table-only", action="store_true", help="read the last run instead of running")
    parser.add_argument("--devices", choices=sorted(DEVICE_BLOCK), help="split this block device by device")
    args = parser.parse_args()

    build = (ROOT / args.build / args.bench).resolve()
    build.mkdir(parents=True, exist_ok=True)

    print(f"supply_split: writing the split macro top and the {args.bench} deck into {build}")
    device_text, devices = None, None
    if args.devices:
        # Split the block's devices too, which adds one source a device
        name, _, source = DEVICE_BLOCK[args.devices]
        device_text = (ROOT / source).read_text()
        devices = (args.devices, device_parts(device_text, name))
        print(f"supply_split: splitting {len(devices[1])} devices of {args.devices}")
    (build / "apurel_split.spice").write_text(
        split_netlist((ROOT / "cells/apurel.spice").read_text(), (ROOT / "cells/apurel_pwr.spice").read_text(),
                      device_text, devices))
    deck = build / f"{args.bench}.sp"
    deck.write_text(split_deck((ROOT / f"benches/{args.bench}.sp").read_text(), args.bench, build, devices))
    config = build / "split.toml"
    config.write_text(split_config((ROOT / "signoff/apurel.toml").read_text(), args.bench,
                                   deck.relative_to(ROOT)))

    # Give each build folder its own run folder, so that two splits can run at once
    out = Path("build/signoff") / f"{Path(args.build).name}.sim.{args.bench}"
    logs_glob = f"{out.name}/spec/{args.bench}/{args.corner}*/run.log"
    if args.table_only:
        print(f"supply_split: reading the last {args.bench} run at {args.corner}")
    else:
        print(f"supply_split: running {args.bench} at {args.corner}")
        run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), args.bench, "--corner",
                              args.corner, "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        (build / "signoff.log").write_text(run.stdout + run.stderr)
        # signoff sim exits 1 when a row of the bench is missed, which still leaves a whole log
        if run.returncode not in (0, 1):
            print(run.stdout + run.stderr)
            raise SystemExit(f"supply_split: the run failed (exit {run.returncode})")
    logs = sorted((ROOT / "build/signoff").glob(logs_glob))
    if not logs:
        raise SystemExit(f"supply_split: no run log at build/signoff/{logs_glob}")
    log_text = logs[0].read_text()
    charges = parse_charges(log_text, args.bench, devices)
    supplies = {}
    for key in ("vdd", "vddl"):
        found = re.search(rf"^\.param {key}=(\S+)$", (logs[0].parent / "run.sp").read_text(), re.M)
        if not found:
            raise SystemExit(f"supply_split: no {key} in the run's deck")
        supplies[key] = float(found.group(1))

    kinds, rows = table(charges, args.bench, supplies, devices)
    unit = "fC" if "read" in kinds else "nA"
    header = ["block", "supply"] + [f"{k} ({unit})" for k in kinds] + (["pJ a cycle"] if "read" in kinds else [])
    print("  ".join(f"{h:>16}" for h in header))
    for row in rows:
        cells = [row["block"], row["supply"]] + [f"{row[k]:.1f}" for k in kinds]
        if "pj" in row:
            cells.append(f"{row['pj']:.3f}")
        print("  ".join(f"{c:>16}" for c in cells))
    for line in log_text.splitlines():
        if re.match(r"^(p_active_uw|errors|i_ret\w*|settling_pct) = ", line):
            print(f"supply_split: bench figure {line}")


if __name__ == "__main__":
    main()
