#!/usr/bin/env python3
"""Apurel crossings run"""
import argparse
import csv
import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = [
    ("Cell", "apurel_bit", ["snm"]),
    ("Row decoder", "apurel_rowdec", ["rowdec"]),
    ("Control", "apurel_ctrl", ["ctrl"]),
    ("Column", "apurel_col", ["col"]),
    ("Sense amplifier", "apurel_sa", ["sa"]),
    ("Level shifter", "apurel_ls", ["ls"]),
    ("Supply", "apurel_pwr", ["pwr_access", "pwr_entry"]),
    ("Whole macro", "apurel", ["func", "func_phases"]),
]

CHOICES = {
    "snm": "the only bench of the cell alone",
    "rowdec": "the only bench of the decoder",
    "ctrl": "one read through the control",
    "col": "three writes, each followed by a precharge",
    "sa": "reads into a level shifter; sa_ret measures only leakage and sa_offset needs samples",
    "ls": "one rise, one fall and ISO; ls_static takes 1 us for leakage",
    "pwr_access": "the header through three accesses; pwr_dc prints no figure",
    "pwr_entry": "the clamp and the entry discharge through retention entry",
    "func": "four words written and read back, the shortest whole-macro bench",
    "func_phases": "func with CLK high for the shortest write and low for the shortest recovery",
}

# A whole-macro run holds about 3.8 GB, so their count is capped apart from the jobs.
WHOLE_MACRO = {"func", "func_phases"}

# Run func_phases only where PMOS is slow and cold, because the header and the precharge set
# its low phase there. The rows of func hold its figures.
ONLY_AT = {"func_phases": ["ss_cold_vddl_low", "sf_cold_vddl_high"]}
ROWS_OF = {"func_phases": "func"}
NOT_RUN = "not run here"


def runs_at(bench, corner):
    return corner["name"] in ONLY_AT.get(bench, [corner["name"]])

LIMIT_FILES = ["signoff/apurel.limits.toml", "signoff/apurel.toml", "benches/blocks/*.toml"]

# A nominal run says nothing about a spread, so rows judged on one are not applied.
SPREAD_STATISTICS = {"sigma", "sigma/mean"}

STATISTIC_WORDS = {"3sigma": "mean minus 3 sigma", "mean": "mean"}


class Run:
    def __init__(self, bench, corner, minutes):
        self.bench = bench
        self.corner = corner
        self.minutes = minutes
        self.process = None
        self.handle = None
        self.log = None
        self.out = None
        self.started = None
        self.seconds = None
        self.figures = {}
        self.problem = None

    @property
    def name(self):
        return f"{self.bench} at {self.corner}"


def read_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = config["corner"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    figures = {}
    for row in config["spec"]:
        bench, figure = row["figure"].split(".", 1)
        figures.setdefault(bench, []).append((figure, row["name"], row.get("unit", "")))
    return corners, benches, figures


def read_limits():
    rows = []
    for pattern in LIMIT_FILES:
        for path in sorted(ROOT.glob(pattern)):
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
            for row in config.get("spec", []):
                if ("min" in row or "max" in row) and row.get("statistic") not in SPREAD_STATISTICS:
                    rows.append(row)
    return rows


def applies(row, corner):
    where = row.get("at", {})
    if "vdd" in where:
        allowed = where["vdd"] if isinstance(where["vdd"], list) else [where["vdd"]]
        if not any(math.isclose(corner["vdd"], float(value)) for value in allowed):
            return False
    if "temp" in where:
        allowed = where["temp"] if isinstance(where["temp"], list) else [where["temp"]]
        if not any(math.isclose(corner["temp"], float(value)) for value in allowed):
            return False
    return True


def covers(kept, other, corners):
    """True where kept applies wherever other does and is at least as tight."""
    if any(applies(other, corner) and not applies(kept, corner) for corner in corners):
        return False
    if kept.get("stretch") and not other.get("stretch"):
        return False
    if "min" in other and not ("min" in kept and kept["min"] >= other["min"]):
        return False
    if "max" in other and not ("max" in kept and kept["max"] <= other["max"]):
        return False
    return True


def rows_for(limits, figure, corners):
    relevant = [row for row in limits if row["figure"] == figure and any(applies(row, c) for c in corners)]
    relevant.sort(key=lambda row: (bool(row.get("stretch")), len(row.get("at", {})), "corners" in row))
    kept = []
    for row in relevant:
        if not any(covers(other, row, corners) for other in kept):
            kept.append(row)
    return kept


def is_error_count(figure):
    return figure == "errors" or figure.endswith("_errors")


def judge(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def describe(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    text = f"{row['name']}: {' and '.join(parts)}"
    if row.get("statistic") in STATISTIC_WORDS:
        text += f" ({STATISTIC_WORDS[row['statistic']]})"
    where = row.get("at", {})
    if "vdd" in where:
        text += f", at VDDA {where['vdd']} V"
    if "temp" in where:
        temps = where["temp"] if isinstance(where["temp"], list) else [where["temp"]]
        text += f", at {' and '.join(str(t) for t in temps)} C"
    if row.get("stretch"):
        text += ", stretch"
    return text


def command(config, run, out):
    return ["signoff", "sim", "-j", "1", "--samples", "0", str(config), run.bench,
            "--corner", run.corner, "--out", str(out)]


def start(run, config, out_root):
    out = out_root / run.bench / run.corner
    log = out_root / run.bench / f"{run.corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(out, ignore_errors=True)
    run.log = log
    run.out = out
    run.handle = open(log, "w")
    run.started = time.monotonic()
    run.process = subprocess.Popen(command(config, run, out.relative_to(ROOT)), cwd=ROOT, stdout=run.handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)


def stop(run):
    for sig in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(run.process.pid, sig)
        except ProcessLookupError:
            return
        try:
            run.process.wait(timeout=10)
            return
        except subprocess.TimeoutExpired:
            continue


def collect(run, expected):
    values = run.out / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as handle:
            for line in csv.DictReader(handle):
                if line["where"] == run.corner:
                    try:
                        run.figures[line["row"]] = float(line["value"])
                    except ValueError:
                        pass
    missing = [figure for figure, row, _ in expected if row not in run.figures]
    if run.problem is None and run.process.returncode != 0:
        run.problem = f"signoff sim exited with {run.process.returncode}"
    if missing and run.problem is None:
        run.problem = "no figure for " + ", ".join(missing)
    elif missing:
        run.problem += "; no figure for " + ", ".join(missing)
    if run.problem:
        tail = [line.strip() for line in run.log.read_text(errors="replace").splitlines()
                if "error" in line.lower() or "fail" in line.lower()]
        if tail:
            run.problem += f" ({tail[-1][:160]})"


def run_all(runs, jobs, macro_jobs, config, out_root, figures):
    pending = list(runs)
    running = []
    done = 0
    began = time.monotonic()
    try:
        while pending or running:
            # start what fits
            macros = sum(run.bench in WHOLE_MACRO for run in running)
            for run in list(pending):
                if len(running) >= jobs:
                    break
                if run.bench in WHOLE_MACRO and macros >= macro_jobs:
                    continue
                pending.remove(run)
                start(run, config, out_root)
                running.append(run)
                macros += run.bench in WHOLE_MACRO
                print(f"crossings: started {run.name}", flush=True)

            # reap finished and timed-out runs
            time.sleep(1)
            for run in list(running):
                elapsed = time.monotonic() - run.started
                if run.process.poll() is None:
                    if elapsed < 60 * (run.minutes + 5):
                        continue
                    stop(run)
                    run.problem = f"timed out after {elapsed / 60:.0f} minutes"
                run.seconds = time.monotonic() - run.started
                run.handle.close()
                running.remove(run)
                collect(run, figures[run.bench])
                done += 1
                state = f"FAILED: {run.problem}" if run.problem else f"{len(run.figures)} figures"
                print(f"crossings: [{done}/{len(runs)}] {run.name} in {run.seconds:.0f} s, {state}",
                      flush=True)
    except KeyboardInterrupt:
        for run in running:
            stop(run)
        raise
    return time.monotonic() - began


def save(path, runs, wall, jobs, commit):
    record = {"wall": wall, "jobs": jobs, "commit": commit,
              "runs": [{"bench": run.bench, "corner": run.corner, "seconds": run.seconds,
                        "problem": run.problem, "figures": run.figures} for run in runs]}
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(path, minutes):
    record = json.loads(path.read_text())
    runs = []
    for item in record["runs"]:
        run = Run(item["bench"], item["corner"], minutes.get(item["bench"], 30))
        run.seconds, run.problem, run.figures = item["seconds"], item["problem"], item["figures"]
        runs.append(run)
    return runs, record["wall"], record["jobs"], record["commit"]


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True).stdout.splitlines()
    changed = [line for line in status if not line.endswith("doc/crossings.rst")]
    return head + (" with uncommitted changes" if changed else "")


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000 or abs(value) < 0.01:
        return f"{value:.3g}"
    return f"{value:.4g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        for k, cell in enumerate(row):
            lines.append(f"   {'*' if k == 0 else ' '} - {cell}")
    lines.append("")
    return lines


def corner_words(corner):
    passives = f"{corner['res']}" if "res" in corner else "typical"
    return [corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vddl']:g}", f"{corner['temp']:g}",
            passives]


def twins(corners, by_key, label):
    lines = []
    for k, first in enumerate(corners):
        for second in corners[k + 1:]:
            same = all(first.get(key) == second.get(key) for key in ("process", "vdd", "temp", "params"))
            if not same:
                continue
            pairs = [(by_key[key], by_key[(key[0], second["name"])]) for key in by_key
                     if key[1] == first["name"] and (key[0], second["name"]) in by_key]
            complete = all(not a.problem and not b.problem for a, b in pairs)
            equal = complete and all(a.figures == b.figures for a, b in pairs)
            verdict = "repeats every figure of" if equal else "does not repeat every figure of"
            lines += [f"In this run {label[second['name']]} {verdict} {label[first['name']]}.", ""]
    return lines


def write_doc(path, corners, benches, figures, runs, limits, wall, jobs, commit):
    label = {corner["name"]: f"C{k + 1}" for k, corner in enumerate(corners)}
    by_key = {(run.bench, run.corner): run for run in runs}
    failures = [run for run in runs if run.problem]
    misses = []
    errors = []

    lines = [
        ".. Generated by scripts/crossings.py (make crossings) from benches/crossings.toml.",
        ".. Edit those and run the target again, never this page.",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners move process, supply and temperature together, each to the end that",
        "suits it. The crossings are the combinations in between that the ranges of the",
        "specification also allow: slow and cold with VDDL at either end, fast and hot with VDDA at",
        "its lowest, and the kit's resistors and capacitors set against the devices. Each block's",
        "shortest bench and the shortest whole-macro bench (func) are run once at every crossing.",
        "The same accesses with CLK high for the shortest write and low for the shortest recovery",
        f"(func_phases) are run only at {' and '.join(f'``{name}``' for name in ONLY_AT['func_phases'])},",
        "where PMOS is slow at 0 C with VDDL at either end.",
        "",
        "You run them with ``make crossings JOBS=3``. The whole-macro runs take most of the",
        "time, so the target is kept out of CI. ``MACRO_JOBS`` (one unless you set it) caps the",
        "whole-macro runs at once, because each holds about 3.8 GB. The runs are left in",
        "``build/crossings``, and",
        "``python3 scripts/crossings.py --page-only`` writes this page again from their record.",
        "The figures below come from one run of that target on commit",
        f"{commit}, on the schematic netlists with the estimated wire loads, since the array is",
        "not drawn yet. No figure comes from the model or from an extracted layout.",
        "",
        "Crossing corners",
        "----------------",
        "",
    ]
    reasons = {
        "ss_cold_vddl_low": "the locked ss corner, the reference for the crossings beside it",
        "ss_cold_vddl_high": "slow and cold with VDDL high, the widest gap between the VDDL drive and the VVDD side",
        "sf_cold_vddl_high": "slowest PMOS edges with VDDL high (the locked sf holds 1.71 V)",
        "fs_cold_vddl_low": "weakest cell current with VDDL low (the locked fs holds 1.89 V)",
        "ff_hot_vdda_low_vddl_low": "fastest devices and most leakage at the lowest supplies",
        "ff_hot_vdda_low_vddl_high": "fastest devices and most leakage at the lowest VDDA, VDDL high",
        "ff_hot_passives_high": "slow passives against the fastest devices (the locked ff with res and cap high)",
        "ss_cold_passives_low": "fast passives against the slowest devices (the locked ss with res and cap low)",
    }
    table = []
    for corner in corners:
        table.append([label[corner["name"]], f"``{corner['name']}``", *corner_words(corner),
                      reasons.get(corner["name"], "")])
    lines += list_table(["No.", "Name", "Process", "VDDA (V)", "VDDL (V)", "Temp (C)", "Res and cap", "Why"],
                        table, [4, 22, 7, 7, 7, 7, 8, 38])
    lines += [
        "In this kit the res and cap sections of the models move only the kit's resistors,",
        "capacitors and the drift resistance of the high-voltage devices. The macro uses none of",
        "them, and its wire loads are fixed estimates that do not follow the corner, so the",
        "passive crossings must repeat the figures of their device corners. They show that the",
        "configuration is read as intended, and they cannot show whether the wires track the",
        "corner.",
        "",
    ]
    lines += twins(corners, by_key, label)
    lines += [
        "Benches",
        "-------",
        "",
    ]
    table = []
    for title, cells, names in BLOCKS:
        for name in names:
            table.append([title, cells, f"``{name}`` ({benches[name]['deck']})", CHOICES.get(name, "")])
    lines += list_table(["Block", "Cells", "Bench", "Why this bench"], table, [12, 20, 30, 38])
    lines += [
        "Each bench runs at one nominal sample with the fixed seed. Every figure that a bench",
        "prints is a row of no limit in the configuration, so that ``signoff sim`` writes it. Where",
        "``signoff/apurel.limits.toml``, ``signoff/apurel.toml`` or a block configuration has a row",
        "on that figure, its limit is shown and judged here wherever the row's VDDA and",
        "temperature match the crossing, whatever corners the row itself names. Rows judged on",
        "mean minus 3 sigma are held to the nominal figure, so a miss there is a miss, and a pass",
        "is only a first sign. The figures of func_phases are held to the rows of func.",
        "",
        "Results",
        "-------",
        "",
        "A figure is marked **MISSED** where it misses a row, and **ERRORS** where a count of",
        "errors that no row holds is above zero. **NO FIGURE** stands where a run failed, crashed",
        "or timed out before it printed that figure, and *not run here* where the bench is not",
        "run at that crossing.",
        "",
    ]

    for title, _, names in BLOCKS:
        lines += [title, "~" * len(title), ""]
        header = ["Figure", "Rows and limits"] + [label[corner["name"]] for corner in corners]
        table = []
        for bench in names:
            for figure, row_name, unit in figures[bench]:
                relevant = rows_for(limits, f"{ROWS_OF.get(bench, bench)}.{figure}", corners)
                cells = []
                for corner in corners:
                    if not runs_at(bench, corner):
                        cells.append(f"*{NOT_RUN}*")
                        continue
                    run = by_key[(bench, corner["name"])]
                    if row_name not in run.figures:
                        cells.append("**NO FIGURE**")
                        continue
                    value = run.figures[row_name]
                    missed = [row for row in relevant if applies(row, corner) and not judge(row, value)]
                    if missed:
                        misses.append((bench, figure, unit, corner["name"], value, missed))
                        cells.append(f"**{number(value)} MISSED**")
                    elif not relevant and is_error_count(figure) and value != 0:
                        errors.append((bench, figure, corner["name"], value))
                        cells.append(f"**{number(value)} ERRORS**")
                    else:
                        cells.append(number(value))
                shown = f"``{bench}.{figure}``" + (f" ({unit})" if unit else "")
                limit_text = "; ".join(describe(row) for row in relevant)
                if not limit_text:
                    limit_text = "none, an error count must be 0" if is_error_count(figure) else "none"
                table.append([shown, limit_text, *cells])
        lines += list_table(header, table)

    lines += ["Failures and missed rows", "------------------------", ""]
    if not failures and not misses and not errors:
        lines += ["Every run printed all of its figures, no row was missed and no error was counted.", ""]
    for run in failures:
        lines.append(f"- ``{run.bench}`` at {label[run.corner]} (``{run.corner}``) failed: {run.problem}.")
    for bench, figure, unit, corner, value, rows in misses:
        limits_text = "; ".join(describe(row) for row in rows)
        lines.append(f"- ``{bench}.{figure}`` at {label[corner]} (``{corner}``) is {number(value)} {unit}"
                     f" against {limits_text}.".replace("  ", " "))
    for bench, figure, corner, value in errors:
        lines.append(f"- ``{bench}.{figure}`` at {label[corner]} (``{corner}``) is {number(value)}, a count of"
                     " errors that no row holds.")
    if failures or misses or errors:
        lines += ["", "Each case has a note with its likely cause in the design failure notes.", ""]

    lines += ["Run time", "--------", ""]
    lines += [f"The whole target took {wall / 60:.1f} minutes with {jobs} runs at a time. Each run's",
              "wall time (s), from the start of ``signoff sim`` to its exit:", ""]
    table = []
    for title, _, names in BLOCKS:
        for bench in names:
            table.append([f"``{bench}``"] + [f"{by_key[(bench, corner['name'])].seconds:.0f}"
                                             if runs_at(bench, corner) else f"*{NOT_RUN}*" for corner in corners])
    lines += list_table(["Bench"] + [label[corner["name"]] for corner in corners], table)

    path.write_text("\n".join(lines).rstrip() + "\n")
    return misses, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--macro-jobs", type=int, default=1, help="whole-macro runs at once")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--bench", action="append", help="only these benches, for a trial; the page is not written")
    parser.add_argument("--page-only", action="store_true", help="write the page again from the last run's record")
    args = parser.parse_args()

    # read the crossings and the project's rows
    corners, benches, figures = read_config(ROOT / args.config)
    limits = read_limits()
    names = [name for _, _, group in BLOCKS for name in group]
    unknown = [name for name in names if name not in benches or name not in figures]
    if unknown:
        sys.exit(f"crossings: {', '.join(unknown)} not in {args.config} with its figures")
    if args.bench:
        names = [name for name in names if name in args.bench]
    record = ROOT / args.out / "runs.json"

    # rewrite the page from the last run
    if args.page_only:
        minutes = {name: bench.get("minutes", 30) for name, bench in benches.items()}
        runs, wall, jobs, commit = load(record, minutes)
        return finish(args, corners, benches, figures, limits, runs, wall, jobs, commit)

    commit = commit_name()
    print(f"crossings: {len(names)} benches at {len(corners)} crossings, {args.jobs} at a time, "
          f"commit {commit}", flush=True)

    # whole-macro runs first, since they set the length of the run
    order = sorted(names, key=lambda name: name not in WHOLE_MACRO)
    runs = [Run(name, corner["name"], benches[name].get("minutes", 30)) for name in order for corner in corners
            if runs_at(name, corner)]
    jobs = max(1, args.jobs)
    wall = run_all(runs, jobs, args.macro_jobs, ROOT / args.config, ROOT / args.out, figures)
    if args.bench:
        failed = [run for run in runs if run.problem]
        print(f"crossings: trial of {', '.join(names)} done in {wall / 60:.1f} minutes, {len(failed)} failed")
        return 1 if failed else 0
    save(record, runs, wall, jobs, commit)
    return finish(args, corners, benches, figures, limits, runs, wall, jobs, commit)


def finish(args, corners, benches, figures, limits, runs, wall, jobs, commit):
    # write the page, failures included
    failed = [run for run in runs if run.problem]
    misses, errors = write_doc(ROOT / args.doc, corners, benches, figures, runs, limits, wall, jobs, commit)
    print(f"crossings: wrote {args.doc}: {len(runs)} runs in {wall / 60:.1f} minutes, {len(failed)} failed, "
          f"{len(misses)} figures missed a row, {len(errors)} counted errors", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
