"""Access model against a transistor read"""

import importlib.util
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model.access import ModelError, Stages, access_time, bitline_time

ROOT = Path.cwd().resolve()
BITS = 16
ROWS = 16
READ_ROW = 5
CAP_FREQUENCY = 1e8
ERROR_WORDS = ("error", "timestep too small", "singular matrix", "aborted", "fatal")


class MeasureError(ValueError):
    """A waveform or a log that does not give the figure asked for."""


class SimulationError(RuntimeError):
    """An ngspice run that failed."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# waveform measurement

def read_waves(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names) or not names or names[0] != scale:
        raise MeasureError(f"{path}: the header is not a list of vectors led by {scale}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric or has the wrong length") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: a row has the wrong length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossing(times, values, level, direction, start=None, stop=None):
    """First time in [start, stop] where values pass level in direction ("rise" or "fall")."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    sign = 1.0 if direction == "rise" else -1.0
    above = sign * (values - level) >= 0
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    for index in edges:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if (start is None or moment >= start) and (stop is None or moment <= stop):
            return moment
    raise MeasureError(f"no {direction} through {level:g} between {start} and {stop}")


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment} lies outside the run")
    return float(np.interp(moment, times, values))


def worst(delays):
    """Largest delay of a labelled set, with its label."""
    if not delays:
        raise MeasureError("no delays to choose from")
    label = max(delays, key=lambda key: delays[key])
    return label, delays[label]


# ngspice

def run_ngspice(name, text, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    return subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT), log


def wait_ngspice(name, process, log):
    started = time.monotonic()
    code = process.wait()
    try:
        text = log.read_text(errors="replace").lower()
    except OSError:
        raise SimulationError(f"{name}: no log") from None
    if code != 0:
        raise SimulationError(f"{name}: ngspice exit {code}, see {log}")
    for word in ERROR_WORDS:
        if word in text:
            raise SimulationError(f"{name}: '{word}' in {log}")
    return time.monotonic() - started


def header(title, corner):
    return [title,
            f".include {corner['header']}",
            f".include {corner['netlist']}",
            f".include {ROOT}/build/logic/bench_cells.spice"]


def control(run_lines, save_file, vectors):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *run_lines, f"wrdata {save_file} {' '.join(vectors)}", ".endc", ".end", ""]


# block decks

def rowdec_deck(corner):
    rows = " ".join(f"WL{i}" for i in range(ROWS)) + " " + " ".join(f"EN{i}" for i in range(ROWS))
    lines = header("Apurel model row decoder read", corner) + [
        "Vvvdd VVDD 0 {vdd}",
        "Vvddl VDDL 0 {vddl}",
        "Vpa pa_source 0 pwl(0 0 1n 0 1.2n {vddl})",
        "Vpb pb_source 0 pwl(0 0 1n 0 1.2n {vddl})",
        "Vrd RD 0 {vddl}",
        "Vact act_source 0 pwl(0 0 5n 0 5.2n {vddl} 15n {vddl} 15.2n 0)",
        f"Rpa pa_source PA{READ_ROW % 4} 1k",
        f"Rpb pb_source PB{READ_ROW // 4} 1k",
        "Ract act_source ACT 300",
        "Xwr RD 0 0 VDDL VDDL WR sky130_fd_sc_hd__inv_2",
    ]
    for group in "AB":
        selected = READ_ROW % 4 if group == "A" else READ_ROW // 4
        lines += [f"Rp{group.lower()}{i} P{group}{i} 0 1k" for i in range(4) if i != selected]
    lines += [
        "Xdut PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR " + rows + " VVDD VDDL 0 apurel_rowdec",
        f"Cwl WL{READ_ROW} 0 45f",
        f"Cen EN{READ_ROW} 0 60f",
        ".tran 10p 25n",
        f".save v(VDDL) v(VVDD) v(ACT) v(WL{READ_ROW}) v(EN{READ_ROW})",
    ]
    return lines + control(["run"], "rowdec.txt",
                           ["v(VDDL)", "v(VVDD)", "v(ACT)", f"v(WL{READ_ROW})", f"v(EN{READ_ROW})"])


def sense_deck(corner):
    lines = header("Apurel model sense amplifier and level shifter", corner) + [
        "Vvdd VVDD 0 {vdd}",
        "Vvddl VDDL 0 {vddl}",
        "Vbl bl_source 0 pwl(0 {vdd} 17n {vdd} 18.5n {vdd-0.1} 23n {vdd-0.1} 24n {vdd})",
        "Vblb blb_source 0 pwl(0 {vdd} 2n {vdd} 3.5n {vdd-0.1} 8n {vdd-0.1} 9n {vdd} "
        "32n {vdd} 33.5n {vdd-0.1} 38n {vdd-0.1} 39n {vdd})",
        "Rbl bl_source BL 1k",
        "Rblb blb_source BLB 1k",
        "Cbl BL 0 30f",
        "Cblb BLB 0 30f",
        "Vsae sae_source 0 pwl(0 0 4n 0 4.2n {vdd} 7n {vdd} 7.2n 0 19n 0 19.2n {vdd} 22n {vdd} "
        "22.2n 0 34n 0 34.2n {vdd} 37n {vdd} 37.2n 0)",
        "Rsae sae_source SAE 200",
        "Xdut BL BLB SAE DO DOB done 0 VVDD 0 apurel_sa",
        "Xls DO DOB 0 Q VDDL 0 apurel_ls",
        "Xload Q 0 0 VDDL VDDL QB sky130_fd_sc_hd__inv_2",
        "Cq Q 0 5f",
        ".tran 5p 40n 0 20p",
        ".save v(VVDD) v(VDDL) v(SAE) v(DO) v(DOB) v(Q)",
    ]
    return lines + control(["run"], "sense.txt",
                           ["v(VVDD)", "v(VDDL)", "v(SAE)", "v(DO)", "v(DOB)", "v(Q)"])


def cell_deck(corner):
    # Hold the stored nodes with sources, because with EN low neither has a DC path that sets it.
    lines = header("Apurel model cell read current", corner) + [
        "Vvvdd VVDD 0 {vdd}",
        "Vwl WL 0 {vdd}",
        "Ven EN 0 0",
        "Vblb BLB 0 {vdd}",
        "Vbl BL 0 {vdd}",
        "Vq xbit.q 0 0",
        "Vqb xbit.qb 0 {vdd}",
        "Xbit BL BLB WL EN VVDD 0 apurel_bit",
        ".dc Vbl 0 {vdd} 5m",
    ]
    return lines + control(["run", "let i_read = -i(Vbl)"], "cell.txt", ["i_read"])


def bitline_deck(corner, points=9):
    # Force PCH_B high against its driver, so that the precharge device is off as in a read.
    lines = header("Apurel model replica bitline capacitance", corner) + [
        "Vvvdd VVDD 0 {vdd}",
        "Vvddl VDDL 0 {vddl}",
        "Vacc ACC 0 0",
        "Vwel WEL 0 0",
        "Vpch PCH_B 0 {vdd}",
        "Vprobe xctrl.rbl 0 dc {vdd} ac 1",
        "Xctrl ACC WEL ACT RD WR WDE SAE PCH_B VVDD VDDL 0 apurel_ctrl",
        ".control",
        "set num_threads=1",
        "let step = 0",
        f"while step < {points}",
        f"  let level = {corner['vdd']} * (0.2 + 0.8 * step / {points - 1})",
        "  alter @vprobe[dc] = level",
        f"  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
        f"  let farad = -imag(i(vprobe)) / (2 * pi * {CAP_FREQUENCY:g})",
        '  echo "bitline_point $&level $&farad"',
        "  let step = step + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return lines


def control_deck(corner, benches):
    seq = benches.Sequence("Apurel model clock to ACT and sense enable", reset_cycles=1)
    seq.idle(seq.reset_cycles + 3)
    seq.read(READ_ROW, 0)
    waves = benches.input_waves(seq)
    stop = seq.edge_time(len(seq.cycles) - 1) + 30.0
    lines = header(seq.title, corner) + [
        f".include {ROOT}/build/logic/apurel_logic.spice",
        "Vvvdd VVDD 0 {vdd}",
        "Vvddl VDDL 0 {vddl}",
        "Vbench vbench 0 {vddl}",
    ]
    for name, steps in waves.items():
        lines.append(f"V{name.lower()} {name.lower()}_source 0 pwl({benches.pwl(steps)})")
        lines.append(f"Xbuffer_{name.lower()} {name.lower()}_source 0 0 vbench vbench {name} "
                     "sky130_fd_sc_hd__buf_2")
    pins = ["CLK", "RST_N", "CS", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]
    outputs = (["RET", "ACC", "WEL"] + [f"PA{i}" for i in range(4)] + [f"PB{i}" for i in range(4)]
               + [f"DL{i}" for i in range(BITS)] + ["RDY", "ISO", "CLAMP_EN", "HDR_OFF"])
    rows = [f"WL{i}" for i in range(ROWS)] + [f"EN{i}" for i in range(ROWS)]
    lines += [
        f"Xlogic {' '.join(pins + outputs)} VDDL 0 apurel_logic",
        "Xctrl ACC WEL ACT RD WR WDE SAE PCH_B VVDD VDDL 0 apurel_ctrl",
        "Xrowdec PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 ACT RD WR " + " ".join(rows)
        + " VVDD VDDL 0 apurel_rowdec",
    ]
    lines += [f"C{row.lower()} {row} 0 {'45f' if row.startswith('WL') else '60f'}" for row in rows]

    # load SAE, PCH_B and WDE with every column, bitlines held apart so that no latch hangs
    lines += ["Vbl_hold bl_hold 0 {vdd}", "Vblb_hold blb_hold 0 {vdd-0.1}"]
    for i in range(BITS):
        lines.append(f"Xcol{i} bl_hold blb_hold PCH_B WDE DL{i} VVDD VDDL 0 apurel_col")
        lines.append(f"Xsa{i} bl_hold blb_hold SAE do{i} dob{i} done{i} 0 VVDD 0 apurel_sa")
    vectors = ["v(VDDL)", "v(VVDD)", "v(ACT)", "v(xctrl.rbl)", "v(SAE)"]
    lines += [f".tran 0.1n {stop:g}n 0 0.5n", ".save " + " ".join(vectors)]
    read_edge = seq.edge_time(len(seq.cycles) - 1)
    return lines + control(["run"], "control.txt", vectors), read_edge


def macro_deck(corner, benches):
    seq = benches.Sequence("Apurel model transistor read, every bit toggling", reset_cycles=1)
    benches.startup(seq)
    first, second = benches.checkerboard(0), benches.checkerboard(15)
    seq.write(0, first)
    seq.write(15, second)
    seq.read(0, first)
    seq.read(15, second)
    vectors = ["v(VDDL)"] + [f"v(Q{i})" for i in range(BITS)]
    tail = ["set wr_singlescale", "set wr_vecnames", f"wrdata macro.txt {' '.join(vectors)}"]
    lines = benches.deck(seq, tail, stop=seq.edge_time(len(seq.cycles)))
    lines = [line.replace("$ROOT", str(ROOT)) for line in lines]
    lines[1:1] = header(seq.title, corner)[1:]
    return lines, seq


# figures from the runs

def rowdec_stages(waves):
    half, halfl = waves["v(vvdd)"][0] / 2, waves["v(vddl)"][0] / 2
    times = waves["time"]
    act = crossing(times, waves["v(act)"], halfl, "rise")
    en = crossing(times, waves[f"v(en{READ_ROW})"], half, "fall", start=act)
    wl = crossing(times, waves[f"v(wl{READ_ROW})"], half, "rise", start=en)
    return en - act, wl - en


def sense_stages(waves, reads=((17e-9, "fall"), (32e-9, "rise"))):
    half, halfl = waves["v(vvdd)"][0] / 2, waves["v(vddl)"][0] / 2
    times = waves["time"]
    resolve, shift = {}, {}
    for start, direction in reads:
        other = "rise" if direction == "fall" else "fall"
        sae = crossing(times, waves["v(sae)"], half, "rise", start=start)
        data = max(crossing(times, waves["v(do)"], half, direction, start=sae),
                   crossing(times, waves["v(dob)"], half, other, start=sae))
        output = crossing(times, waves["v(q)"], halfl, direction, start=data)
        resolve[direction] = data - sae
        shift[direction] = output - data
    return worst(resolve)[1], worst(shift)[1]


def control_stages(waves, read_edge):
    half, halfl = waves["v(vvdd)"][0] / 2, waves["v(vddl)"][0] / 2
    times = waves["time"]
    act = crossing(times, waves["v(act)"], halfl, "rise", start=read_edge)
    trip = crossing(times, waves["v(xctrl.rbl)"], half, "fall", start=act)
    sae = crossing(times, waves["v(sae)"], half, "rise", start=trip)
    return act - read_edge, half, sae - trip


def bitline_points(log_path, points):
    voltages, capacitances = [], []
    for line in Path(log_path).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["bitline_point"]:
            try:
                voltages.append(float(words[1]))
                capacitances.append(float(words[2]))
            except (IndexError, ValueError):
                raise MeasureError(f"{log_path}: garbled line '{line}'") from None
    if len(voltages) != points:
        raise MeasureError(f"{log_path}: {len(voltages)} capacitance points, {points} expected")
    return np.array(voltages), np.array(capacitances)


def transistor_access(waves, seq, benches):
    """Clock edge to Q at half VDDL, worst bit of every read that follows a read."""
    halfl = waves["v(vddl)"][0] / 2
    times = waves["time"]
    period = seq.period_ns * 1e-9
    delays = {}
    previous_read = False
    for k, cycle in enumerate(seq.cycles):
        if cycle.expect is None:
            previous_read = False
            continue
        edge = seq.edge_time(k) * 1e-9
        for i in range(BITS):
            bit = (cycle.expect >> i) & 1
            q = waves[f"v(q{i})"]
            if (value_at(times, q, edge + period - 5e-9) > halfl) != bool(bit):
                raise MeasureError(f"cycle {k}: Q{i} does not read {bit}")
            if previous_read:
                direction = "rise" if bit else "fall"
                delays[(k, i)] = crossing(times, q, halfl, direction, edge, edge + period) - edge
        previous_read = True
    return worst(delays)


def corner_settings():
    names = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_VDD", "SIGNOFF_VDDL"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {"name": os.environ["SIGNOFF_CORNER"], "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "vddl": float(os.environ["SIGNOFF_VDDL"])}


def load_benches():
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "scripts" / "make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    corner = corner_settings()
    folder = corner["folder"]
    benches = load_benches()
    progress(f"corner {corner['name']}, VDDA {corner['vdd']} V, VDDL {corner['vddl']} V")

    # start the whole-macro read, the longest run
    macro_lines, seq = macro_deck(corner, benches)
    macro = run_ngspice("macro", "\n".join(macro_lines), folder)
    progress("whole-macro read started")

    # run the block decks one at a time beside it
    control_lines, read_edge = control_deck(corner, benches)
    points = 9
    blocks = {"cell": cell_deck(corner), "bitline": bitline_deck(corner, points),
              "rowdec": rowdec_deck(corner), "sense": sense_deck(corner),
              "control": control_lines}
    try:
        measure(corner, blocks, points, read_edge, macro, seq, benches)
    finally:
        if macro[0].poll() is None:
            macro[0].kill()
            macro[0].wait()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s")


def measure(corner, blocks, points, read_edge, macro, seq, benches):
    folder = corner["folder"]
    for name, lines in blocks.items():
        seconds = wait_ngspice(name, *run_ngspice(name, "\n".join(lines), folder))
        progress(f"{name} done in {seconds:.0f} s")

    # stage figures
    cell = read_waves(folder / "cell.txt", scale="v-sweep")
    cap_voltages, capacitances = bitline_points(folder / "bitline.log", points)
    t_en, t_wl = rowdec_stages(read_waves(folder / "rowdec.txt"))
    t_sa, t_ls = sense_stages(read_waves(folder / "sense.txt"))
    t_act, v_trip, t_sae = control_stages(read_waves(folder / "control.txt"), read_edge * 1e-9)
    t_bitline = bitline_time(cell["v-sweep"], cell["i_read"], cap_voltages, capacitances,
                             corner["vdd"], v_trip)
    stages = Stages(clock_to_act=t_act, en=t_en, wl=t_wl, bitline=t_bitline, sae=t_sae,
                    sa=t_sa, ls=t_ls)
    for name, value in vars(stages).items():
        print(f"t_{name}_ns = {value * 1e9:.4f}")
    print(f"v_trip_v = {v_trip:.4f}")
    print(f"c_bitline_ff = {np.interp(corner['vdd'], cap_voltages, capacitances) * 1e15:.2f}")
    print(f"i_read_ua = {np.interp(corner['vdd'], cell['v-sweep'], cell['i_read']) * 1e6:.3f}")
    model = access_time(stages)
    progress(f"model t_acc {model * 1e9:.3f} ns, waiting for the whole-macro read")

    # transistor read
    seconds = wait_ngspice("macro", *macro)
    progress(f"macro done in {seconds:.0f} s")
    (cycle, bit), transistor = transistor_access(read_waves(folder / "macro.txt"), seq, benches)
    progress(f"slowest bit Q{bit} in cycle {cycle}")
    error = 100 * abs(model - transistor) / transistor
    print(f"t_access_model_ns = {model * 1e9:.4f}")
    print(f"t_access_transistor_ns = {transistor * 1e9:.4f}")
    print(f"access_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, SimulationError, OSError) as failure:
        print(f"model: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
