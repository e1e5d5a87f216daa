#!/usr/bin/env python3
"""Nodes beyond the rails."""
import argparse
import csv
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

BENCH = "func"
SCAN = "rails"
RAW = "rail_scan.raw"
LISTING = "rail_scan_devices.txt"
BAND = 0.2
# Count a node as beyond only when it passes the band's edge by more than 1 uV, so that
# rounding in supply minus node cannot flag a node that sits exactly on the edge.
EDGE = 1e-6

# Supply nodes of the bench, by the name that the raw file gives them
SUPPLY_NODES = {"VDDL": "vddl", "VVDD": "xmacro.vvdd", "VDDA": "vdda"}

# Wells of the bench's pfets by supply. vbench is the bench's own copy of VDDL for its kit cells.
WELLS = {"vddl": "VDDL", "vddl_source": "VDDL", "vbench": "VDDL",
         "xmacro.vvdd": "VVDD", "vdda": "VDDA", "vdda_source": "VDDA"}

# Supplies by instance path, for nodes that no pfet's drain or source touches
BLOCKS = [
    (r"xmacro\.(xlogic|xls\d+)\.", "VDDL"),
    (r"xmacro\.(xarray|xwires|xcol\d+|xcol_replica|xsa\d+)\.", "VVDD"),
    (r"xmacro\.((bl|blb|wl|en)\d+|rwl)$", "VVDD"),
    (r"xmacro\.xctrl\.rbl(_s\d+)?$", "VVDD"),
]

# Lowest first: a node on pfets of two wells is judged against the lower one, whose junction opens first
ORDER = ["VVDD", "VDDA", "VDDL"]


class RawError(Exception):
    pass


def scan_deck(text):
    """The func deck with every node saved, and the raw file and the expanded netlist written after the run."""
    saves = re.findall(r"^\.save .*$", text, re.M)
    if len(saves) != 1:
        raise SystemExit(f"rail_scan: the deck has {len(saves)} .save lines, not one")
    text = text.replace(saves[0], ".save all", 1)
    text, count = re.subn(r"^run$", f"run\nset filetype=binary\nwrite {RAW}\nlisting e > {LISTING}",
                          text, count=1, flags=re.M)
    if count != 1:
        raise SystemExit("rail_scan: no run line in the deck's control block")
    return text


def scan_config(config_text, deck):
    """A configuration that adds the copied deck, with func's own keys, to the project's."""
    benches = [b for b in tomllib.loads(config_text).get("bench", []) if b.get("name") == BENCH]
    if len(benches) != 1:
        raise SystemExit(f"rail_scan: no single bench {BENCH} in signoff/apurel.toml")
    lines = ['include = "signoff/apurel.toml"', "", "[[bench]]", f'name = "{SCAN}"', f'deck = "{deck}"']
    for key, value in benches[0].items():
        if key not in ("name", "deck"):
            lines.append(f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def read_raw(path):
    """(names, kinds, time, values) of an ngspice binary raw file, values mapped read-only as points by variables."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    header = []
    with open(path, "rb") as handle:
        while True:
            line = handle.readline(1 << 16)
            if not line:
                raise RawError(f"{path.name}: the header ends without a Binary: line")
            try:
                text = line.decode("ascii").rstrip("\r\n")
            except UnicodeDecodeError:
                raise RawError(f"{path.name}: the header is not text")
            if text == "Binary:":
                break
            header.append(text)
            if len(header) > 10_000_000:
                raise RawError(f"{path.name}: no Binary: line in the header")
        offset = handle.tell()

    fields = {}
    variables = []
    for number, text in enumerate(header):
        if text == "Variables:":
            variables = header[number + 1:]
            break
        if ":" in text:
            key, value = text.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path.name}: no variable or point count in the header")
    if "complex" in fields.get("Flags", "real"):
        raise RawError(f"{path.name}: complex data, not a transient")
    if len(variables) != count:
        raise RawError(f"{path.name}: {len(variables)} variables listed against {count} declared")

    names, kinds = [], []
    for index, text in enumerate(variables):
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path.name}: unreadable variable line {text!r}")
        names.append(words[1].lower())
        kinds.append(words[2])
    if names[0] != "time":
        raise RawError(f"{path.name}: the first variable is {names[0]}, not time")

    expected = offset + 8 * points * count
    if path.stat().st_size != expected:
        raise RawError(f"{path.name}: {path.stat().st_size} bytes against {expected} for {points} points "
                       f"of {count} variables")
    if points < 2:
        raise RawError(f"{path.name}: {points} points")
    values = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    times = np.array(values[:, 0])
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise RawError(f"{path.name}: the time vector is not finite and rising")
    return names, kinds, times, values


def node_name(name):
    """The node of a raw file's voltage, v(xmacro.rdn) or xmacro.rdn."""
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_wells(text):
    """The wells of the pfets whose drain or source is on each node, from ngspice's expanded listing."""
    # Drop the bin number from each model card, since the devices name the model without it.
    cards = re.findall(r"^\s*(?:\d+\s*:\s*)?\.model\s+(\S+)\s+pmos\b", text, re.M | re.I)
    pmos = {re.sub(r"\.\d+$", "", card.lower()) for card in cards}
    wells = {}
    devices = 0
    for line in text.splitlines():
        words = re.sub(r"^\s*\d+\s*:\s*", "", line).lower().split()
        if len(words) < 6 or not words[0].startswith("m"):
            continue
        drain, _, source, bulk, model = words[1:6]
        if model in pmos or re.search(r"pfet|pmos", words[0] + " " + model):
            devices += 1
            for node in (drain, source):
                wells.setdefault(node, set()).add(bulk)
    return wells, devices


def supply_of(node, wells):
    """(supply, basis) of one node: its pfets' well, else its block, else VDDL."""
    found = wells.get(node, set())
    supplies = {WELLS.get(well) for well in found}
    if found and None not in supplies:
        supply = min(supplies, key=ORDER.index)
        return supply, "well" if len(supplies) == 1 else "wells " + " ".join(sorted(supplies, key=ORDER.index))
    for pattern, supply in BLOCKS:
        if re.match(pattern, node):
            return supply, "block"
    return "VDDL", "unknown"


class Excursions:
    """Worst excursion of each node beyond VSS and beyond its supply, fed in consecutive chunks of points."""

    SIDES = ("above", "below")

    def __init__(self, count, band=BAND):
        self.band = band
        self.worst = {side: np.full(count, -np.inf) for side in self.SIDES}
        self.level = {side: np.zeros(count) for side in self.SIDES}
        self.rail = {side: np.zeros(count) for side in self.SIDES}
        self.when = {side: np.zeros(count) for side in self.SIDES}
        self.beyond = {side: np.zeros(count) for side in self.SIDES}
        self.episodes = {side: np.zeros(count, dtype=int) for side in self.SIDES}
        self.last = None

    def add(self, times, volts, supplies):
        """times (n), node volts (n by k) and each node's supply (n by k), following the last chunk."""
        columns = np.arange(volts.shape[1])
        excess = {"above": volts - supplies - self.band, "below": -volts - self.band}
        rails = {"above": supplies, "below": np.zeros_like(volts)}
        previous = self.last
        for side in self.SIDES:
            margin = excess[side]

            # keep the worst point
            rows = np.argmax(margin, axis=0)
            peak = margin[rows, columns]
            better = peak > self.worst[side]
            self.worst[side][better] = peak[better]
            self.level[side][better] = volts[rows, columns][better]
            self.rail[side][better] = rails[side][rows, columns][better]
            self.when[side][better] = times[rows][better]

            # add the time past the edge, linear between points, with the segment that joins the last chunk
            if previous is None:
                t, past = times, margin - EDGE
                self.episodes[side] += past[0] > 0
            else:
                t = np.concatenate(([previous[0]], times))
                past = np.vstack((previous[1][side][None, :], margin)) - EDGE
            if len(t) < 2:
                continue
            step = np.diff(t)[:, None]
            start, end = past[:-1], past[1:]
            both = (start > 0) & (end > 0)
            enter = (start <= 0) & (end > 0)
            leave = (start > 0) & (end <= 0)
            with np.errstate(divide="ignore", invalid="ignore"):
                share = np.where(enter, end / (end - start), 0) + np.where(leave, start / (start - end), 0)
            self.beyond[side] += np.sum(step * (both + share), axis=0)
            self.episodes[side] += np.sum(enter, axis=0)
        self.last = (times[-1], {side: excess[side][-1].copy() for side in self.SIDES})

    def findings(self, names, supplies, bases):
        """Rows for every node that left the band, worst first."""
        rows = []
        for side in self.SIDES:
            for index in np.flatnonzero(self.worst[side] > EDGE):
                rows.append({"node": names[index], "side": side, "level": float(self.level[side][index]),
                             "supply": supplies[index] if side == "above" else "VSS",
                             "rail": float(self.rail[side][index]), "basis": bases[index],
                             "past": float(self.worst[side][index]), "when": float(self.when[side][index]),
                             "beyond": float(self.beyond[side][index]),
                             "episodes": int(self.episodes[side][index])})
        return sorted(rows, key=lambda row: -row["past"])

    def nearest(self, names, supplies, count):
        """The nodes that came closest to the band's edge without passing it."""
        rows = []
        for side in self.SIDES:
            for index in np.flatnonzero(np.isfinite(self.worst[side]) & (self.worst[side] <= EDGE)):
                rows.append((float(self.worst[side][index]), names[index], side,
                             supplies[index] if side == "above" else "VSS", float(self.level[side][index]),
                             float(self.when[side][index])))
        return sorted(rows, reverse=True)[:count]


def scan(names, kinds, times, values, wells, chunk=2000, report=print):
    """Judge every node voltage of a raw file. Returns (findings, nearest, node count, unknown count)."""
    index = {name: number for number, name in enumerate(names)}
    supply_columns = {}
    for supply, node in SUPPLY_NODES.items():
        column = index.get(f"v({node})", index.get(node))
        if column is None:
            raise RawError(f"no supply node {node} in the raw file")
        supply_columns[supply] = column

    columns, nodes, supplies, bases = [], [], [], []
    skipped = 0
    for number, (name, kind) in enumerate(zip(names, kinds)):
        node = node_name(name)
        # skip the body nodes that the models add inside each device
        if kind != "voltage" or re.match(r"m\..*#\w*body$", node):
            skipped += 1
            continue
        supply, basis = supply_of(node, wells)
        columns.append(number)
        nodes.append(node)
        supplies.append(supply)
        bases.append(basis)
    if not columns:
        raise RawError("no node voltage in the raw file")
    columns = np.array(columns)
    rail_columns = np.array([supply_columns[s] for s in supplies])

    excursions = Excursions(len(columns))
    points = len(times)
    shown = 0
    for start in range(0, points, chunk):
        block = np.asarray(values[start:start + chunk])
        if not np.all(np.isfinite(block[:, columns])):
            raise RawError(f"a node voltage is not finite between points {start} and {start + len(block)}")
        excursions.add(times[start:start + len(block)], block[:, columns], block[:, rail_columns])
        done = int(10 * (start + len(block)) / points)
        if done > shown:
            shown = done
            report(f"rail_scan: judged {start + len(block)} of {points} points")
    report(f"rail_scan: left out {skipped} currents and device body nodes")
    unknown = sum(basis == "unknown" for basis in bases)
    return excursions.findings(nodes, supplies, bases), excursions.nearest(nodes, supplies, 8), len(nodes), unknown


def print_findings(findings, nearest):
    header = ["node", "side", "worst (V)", "against", "rail (V)", "past band (mV)", "at (ns)", "beyond (ns)",
              "times", "supply from"]
    rows = []
    for row in findings:
        against = row["supply"] + (" (domain unknown)" if row["basis"] == "unknown" and row["side"] == "above" else "")
        rows.append([row["node"], row["side"], f"{row['level']:.3f}", against, f"{row['rail']:.3f}",
                     f"{row['past'] * 1e3:.0f}", f"{row['when'] * 1e9:.2f}", f"{row['beyond'] * 1e9:.2f}",
                     str(row["episodes"]), row["basis"] if row["side"] == "above" else "-"])
    if rows:
        widths = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(header)]
        print("  ".join(h.ljust(w) for h, w in zip(header, widths)))
        for row in rows:
            print("  ".join(cell.ljust(w) for cell, w in zip(row, widths)))
    if nearest:
        print("rail_scan: closest to the band without leaving it")
        for margin, node, side, supply, level, when in nearest:
            print(f"  {node} {side} {supply}: {level:.3f} V at {when * 1e9:.2f} ns, "
                  f"{-margin * 1e3:.0f} mV inside the band")


def run_signoff(config, corner, out, log):
    """Run the copied bench through signoff sim, with a line every half minute while it runs."""
    command = ["signoff", "sim", str(config), SCAN, "--corner", corner, "-j", "1", "--out", str(out)]
    print(f"rail_scan: {' '.join(command)}", flush=True)
    began = time.monotonic()
    shown = 0
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            while process.poll() is None:
                time.sleep(1)
                elapsed = time.monotonic() - began
                if elapsed >= shown + 30:
                    shown += 30
                    print(f"rail_scan: ngspice running for {elapsed:.0f} s", flush=True)
        except KeyboardInterrupt:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise
    print(f"rail_scan: signoff sim exited with {process.returncode} after {time.monotonic() - began:.0f} s")
    return process.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build/rail_scan")
    parser.add_argument("--scan-only", action="store_true", help="judge the last run's raw file instead of running")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    build = ROOT / args.build
    build.mkdir(parents=True, exist_ok=True)
    out = Path("build/signoff") / f"rail_scan.{args.corner}"

    # copy the deck and the configuration
    deck = build / f"{BENCH}.sp"
    deck.write_text(scan_deck((ROOT / f"benches/{BENCH}.sp").read_text()))
    config = build / "rails.toml"
    config.write_text(scan_config((ROOT / "signoff/apurel.toml").read_text(), deck.relative_to(ROOT)))
    print(f"rail_scan: wrote {deck.relative_to(ROOT)} and {config.relative_to(ROOT)}")

    # run at the corner
    if not args.scan_only:
        shutil.rmtree(ROOT / out, ignore_errors=True)
        log = build / f"signoff.{args.corner}.log"
        code = run_signoff(config.relative_to(ROOT), args.corner, out, log)
        output = log.read_text(errors="replace")
        # signoff sim exits 1 when the bench misses a row, and the waveforms still hold
        if code not in (0, 1) or "ngspice failed" in output:
            print(output[-3000:])
            raise SystemExit(f"rail_scan: the simulation failed at {args.corner}, see {log.relative_to(ROOT)}")

    runs = sorted((ROOT / out / "spec" / SCAN).glob(f"{args.corner}*/{RAW}"))
    if not runs:
        raise SystemExit(f"rail_scan: no {RAW} under {out}/spec/{SCAN}")
    raw = runs[0]
    listing = raw.parent / LISTING
    if not listing.is_file():
        raise SystemExit(f"rail_scan: no expanded netlist at {listing.relative_to(ROOT)}")

    # read the wells and the raw file
    wells, devices = read_wells(listing.read_text(errors="replace"))
    if not devices:
        raise SystemExit(f"rail_scan: no pfet in {listing.relative_to(ROOT)}")
    print(f"rail_scan: {devices} pfets on {len(wells)} nodes in the expanded netlist")
    print(f"rail_scan: reading {raw.relative_to(ROOT)} ({raw.stat().st_size / 1e6:.0f} MB)")
    try:
        names, kinds, times, values = read_raw(raw)
        print(f"rail_scan: {len(names)} vectors, {len(times)} points to {times[-1] * 1e9:.1f} ns")
        findings, nearest, count, unknown = scan(names, kinds, times, values, wells)
    except RawError as error:
        raise SystemExit(f"rail_scan: {error}")

    # report
    print(f"rail_scan: {count} nodes at {args.corner}, band {BAND * 1e3:.0f} mV, "
          f"{unknown} judged against VDDL because neither a pfet well nor the instance path names their supply")
    print_findings(findings, nearest)
    table = build / f"rails_{args.corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(findings[0]) if findings else ["node"])
        writer.writeheader()
        writer.writerows(findings)
    print(f"rail_scan: wrote {table.relative_to(ROOT)}")
    print(f"nodes beyond the rails: {len({row['node'] for row in findings})}")


if __name__ == "__main__":
    main()
