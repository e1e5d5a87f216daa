#!/usr/bin/env python3
"""Whole-macro bench writer: func, march, edge, reset, wake and power decks."""
from dataclasses import dataclass, field
import math
import sys
from pathlib import Path

HIGH_NS = 25.0
LOW_NS = 25.0
EDGE_NS = 0.2
STEP_NS = 0.5
ACCESS_WINDOW_NS = 20.0
GUARD_HZ = 270e6
GEAR_GUARD_HZ = 170e6
OUTER_STEP_NS = 5.0
# Every output drives a kit inv_2 input and this much wire, the load that the datasheet names
OUTPUT_WIRE_FF = 20.0
HOLD_STEP_NS = 200.0
BITS = 16
CHECKERBOARD = 0x5555


@dataclass
class Cycle:
    cs: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    ret: int = 0
    clock: int = 1          # 0 holds CLK low through this cycle
    expect: int | None = None  # word that Q must show before the next edge


@dataclass
class Sequence:
    title: str
    cycles: list = field(default_factory=list)
    reset_cycles: int = 1
    resets: list = field(default_factory=list)  # (fall, rise) of RST_N in ns after start-up
    high_ns: float = HIGH_NS
    low_ns: float = LOW_NS
    launch_ns: float | None = None  # inputs change this long after the edge before; None: mid low phase

    @property
    def period_ns(self):
        return self.high_ns + self.low_ns

    def edge_time(self, k):
        """Rising CLK edge of cycle k (ns); cycle 0 starts after a settle time."""
        return 20.0 + k * self.period_ns

    def fall_time(self, k):
        return self.edge_time(k) + self.high_ns

    def input_time(self, k):
        """When the inputs of cycle k change: mid low phase, or launch_ns after the edge before."""
        if self.launch_ns is None:
            return self.edge_time(k) - self.low_ns / 2
        return max(self.edge_time(k - 1) + self.launch_ns, 0.0)

    def idle(self, count=1, **keys):
        self.cycles += [Cycle(**keys) for _ in range(count)]

    def write(self, address, data):
        self.cycles.append(Cycle(cs=1, we=1, address=address, data=data))

    def read(self, address, expect):
        self.cycles.append(Cycle(cs=1, we=0, address=address, expect=expect))

    def accesses(self):
        """Cycles that start an access; RDY is low while RET is high, so CS is ignored there."""
        return [k for k, c in enumerate(self.cycles) if c.cs and not c.ret]


def number(value):
    """A time or a quantity for a deck, with ten significant digits.

    Six digits, the default of :g, moves a time past 100 us by up to 0.5 ns.
    """
    return f"{value:.10g}"


def pwl(points):
    """PWL text from (time_ns, level) steps with EDGE_NS transitions."""
    text, level = ["0 0"], 0.0
    for t, value in points:
        if value == level:
            continue
        text.append(f"{number(t)}n {{{level}*vddl}}")
        text.append(f"{number(t + EDGE_NS)}n {{{value}*vddl}}")
        level = value
    return " ".join(text)


def input_waves(seq):
    """Input steps at the input time of each cycle, CLK at its edges."""
    waves = {name: [] for name in ["CLK", "RST_N", "CS", "WE", "RET"]
             + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]}
    waves["RST_N"].append((seq.input_time(seq.reset_cycles), 1))
    for fall, rise in seq.resets:
        waves["RST_N"] += [(fall, 0), (rise, 1)]
    for k, c in enumerate(seq.cycles):
        setup = seq.input_time(k)
        waves["CS"].append((setup, c.cs))
        waves["WE"].append((setup, c.we))
        waves["RET"].append((setup, c.ret))
        for i in range(4):
            waves[f"A{i}"].append((setup, (c.address >> i) & 1))
        for i in range(BITS):
            waves[f"D{i}"].append((setup, (c.data >> i) & 1))
        if c.clock:
            waves["CLK"].append((seq.edge_time(k), 1))
            waves["CLK"].append((seq.fall_time(k), 0))
    return waves


def guard_windows(seq):
    """A read from just before its edge to past its end, a write from just before its edge to the next edge."""
    windows = []
    for k in seq.accesses():
        stop = seq.edge_time(k + 1) if seq.cycles[k].we else seq.edge_time(k) + ACCESS_WINDOW_NS
        windows.append((seq.edge_time(k) - 1.0, stop))
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    return merged


def step_guard(windows, hz):
    """Three sources 120 degrees apart, each on 1 pF, swinging only inside the windows."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{number(start)}n 0", f"{number(start + EDGE_NS)}n 1",
                   f"{number(stop)}n 1", f"{number(stop + EDGE_NS)}n 0"]
    lines = ["Vguard guard 0 pwl("]
    for i in range(0, len(points), 12):
        lines.append("+ " + " ".join(points[i:i + 12]))
    lines.append("+ )")
    omega = 2 * math.pi * hz
    for phase in range(3):
        lines += [f"Bguard{phase} guard{phase} 0 V = v(guard)*sin({number(omega)}*time + "
                  f"{number(phase * 2 * math.pi / 3)})",
                  f"Cguard{phase} guard{phase} 0 1p"]
    return lines


def start_state_lines(words):
    """A pull on the low node of every cell for the first nanosecond, in place of .ic."""
    # Each .ic node costs a pass over every node of the matrix in each iteration of the
    # operating point. A 1 uA pull from VSS on the low node selects the state instead, and
    # leaves VVDD alone. uic is no cure: the leakage replica's gate then starts at 0 V and
    # still stood at 20 mV, against 0.32 V, 200 ns later at ss.
    lines = ["* start every cell in a defined state"]
    for row in range(16):
        for bit in range(BITS):
            low = "qb" if (words[row] >> bit) & 1 else "q"
            lines.append(f"Iset_r{row}c{bit} xmacro.xarray.xr{row}c{bit}.{low} 0 pwl(0 1u 1n 0)")
    return lines


def deck(seq, tail_lines, extra_save=(), settle_cycles=1, stop=None, max_step_ns=STEP_NS,
         options=(), start_words=None, guard=(), guard_hz=GUARD_HZ, clock_buffer="sky130_fd_sc_hd__buf_2"):
    stop = stop or seq.edge_time(len(seq.cycles) + settle_cycles)
    waves = input_waves(seq)
    pins = (["VDDA", "VDDL", "0", "VREF", "CLK", "RST_N", "CS", "WE"] + [f"A{i}" for i in range(4)]
            + [f"D{i}" for i in range(BITS)] + ["RET"] + [f"Q{i}" for i in range(BITS)] + ["RDY"])
    lines = [seq.title,
             "* Generated by scripts/make_benches.py; edit the script, not this file.",
             ".include $ROOT/cells/apurel.spice",
             ".include $ROOT/cells/apurel_array.spice",
             ".include $ROOT/build/logic/apurel_logic.spice",
             ".include $ROOT/build/logic/bench_cells.spice",
             "",
             "* supplies with a small series resistance, VREF through its source impedance",
             "Vvdda vdda_source 0 {vdd}",
             "Rvdda vdda_source VDDA 0.5",
             "Vvddl vddl_source 0 {vddl}",
             "Rvddl vddl_source VDDL 0.5",
             "Vbench vbench 0 {vddl}",
             "Vvref vref_source 0 {vref}",
             "Rvref vref_source VREF 10k",
             "Cvref VREF 0 1p",
             ""]
    if guard:
        # The truncation error of a 270 MHz swing on a capacitor holds the step at 0.45 to 0.50 ns
        # inside each access, as the 0.5 ns maximum step did, and lets it grow between accesses.
        # Three phases keep the limit within 5 %, so that it rejects no time point. Gear needs
        # 170 MHz for the same step.
        lines += ["* hold the step inside every access"] + step_guard(guard, guard_hz) + [""]
    lines += ["* inputs from PWL sources through kit buffers"]
    for name, steps in waves.items():
        buffer = clock_buffer if name == "CLK" else "sky130_fd_sc_hd__buf_2"
        lines.append(f"V{name.lower()} {name.lower()}_source 0 pwl({pwl(steps)})")
        lines.append(f"Xbuffer_{name.lower()} {name.lower()}_source 0 0 vbench vbench {name} {buffer}")
    lines += ["", "* outputs into a kit inverter input and its wire"]
    for name in [f"Q{i}" for i in range(BITS)] + ["RDY"]:
        lines.append(f"Xload_{name.lower()} {name} 0 0 vbench vbench {name.lower()}_load sky130_fd_sc_hd__inv_2")
        lines.append(f"Cwire_{name.lower()} {name} 0 {number(OUTPUT_WIRE_FF)}f")
    lines += ["", f"Xmacro {' '.join(pins)} apurel", ""]
    if start_words is not None:
        lines += start_state_lines(start_words) + [""]
    lines += [".param vref=1.22"] + list(options) + [
              f".tran 0.1n {number(stop)}n 0 {number(max_step_ns)}n",
              ".save " + " ".join(["v(CLK)", "v(VDDL)", "v(xmacro.VVDD)", "i(Vvdda)", "i(Vvddl)"]
                                  + [f"v(Q{i})" for i in range(BITS)] + list(extra_save)),
              ".control",
              "set num_threads=1",
              "run",
              "wrdata timepoints.txt time",
              "let halfl = v(VDDL)[0]/2"]
    lines += tail_lines
    lines += ["rusage time trantime tranpoints traniter", ".endc", ".end", ""]
    return lines


ECHO_ERRORS = 'echo "errors = $&errors"'


def check_lines(seq):
    """Q strobes 5 ns before the edge after each read; errors counts wrong bits."""
    lines = ["* strobe Q before the edge that follows each read", "let errors = 0"]
    for k, c in enumerate(seq.cycles):
        if c.expect is None:
            continue
        strobe = seq.edge_time(k + 1) - 5.0
        for i in range(BITS):
            bit = (c.expect >> i) & 1
            lines.append(f"meas tran q_{k}_{i} find v(Q{i}) at={number(strobe)}n")
            wrong = f"(q_{k}_{i} gt halfl)" if bit == 0 else f"(1 - (q_{k}_{i} gt halfl))"
            lines.append(f"let errors = errors + {wrong}")
    return lines


def wl_pulse_lines(seq):
    """WL rises through half VDDA: one on the addressed row of each access, none elsewhere."""
    # A rise is counted between two time points of the run, whatever its width or height above
    # the threshold, so that a short glitch counts as a whole pulse.
    lines = ["* count WL rises through half VDDA on every row",
             "let halfa = v(vdda_source)[0]/2",
             "let points = length(time)",
             "let later = time[1,points-1]",
             "let wl_pulse_errors = 0"]
    for row in range(16):
        lines += [f"let high = v(xmacro.WL{row}) gt halfa",
                  "let rises = high[1,points-1] gt high[0,points-2]",
                  "let stray = mean(rises)*(points-1)"]
        for k in seq.accesses():
            if seq.cycles[k].address != row:
                continue
            start, stop = seq.edge_time(k), seq.edge_time(k + 1)
            lines += [f"let own = mean(rises*(later ge {number(start * 1e-9)})*(later lt {number(stop * 1e-9)}))"
                      "*(points-1)",
                      "let stray = stray - own",
                      "let wl_pulse_errors = wl_pulse_errors + abs(own - 1)",
                      "if abs(own - 1) gt 0.5",
                      f'  echo "WL{row} pulses $&own times in the access at {number(start)} ns"',
                      "end"]
        lines += ["let wl_pulse_errors = wl_pulse_errors + stray",
                  "if stray gt 0.5",
                  f'  echo "WL{row} pulses $&stray times outside its own accesses"',
                  "end"]
    lines += ["let wl_pulse_errors = floor(wl_pulse_errors + 0.5)",
              "let errors = errors + wl_pulse_errors",
              'echo "wl_pulse_errors = $&wl_pulse_errors"']
    return lines


def reset_in_access(seq, delay_ns):
    """Pull RST_N low delay_ns after the edge of the last cycle, and release it before the next."""
    k = len(seq.cycles) - 1
    fall = seq.edge_time(k) + delay_ns
    seq.resets.append((fall, seq.edge_time(k + 1) - seq.low_ns / 2))
    return k, fall


def reset_wl_lines(seq, interrupted):
    """WL rises through half VVDD, split into those of a row inside its own accesses and the rest."""
    lines = ["* count WL rises through half VVDD, each against the accesses to its own row",
             "let points = length(time)",
             "let later = time[1,points-1]",
             "let unaddressed = 0"]
    for row in range(16):
        lines += [f"let high = v(xmacro.WL{row}) gt v(xmacro.VVDD)/2",
                  "let rises = high[1,points-1] gt high[0,points-2]",
                  "let all_rises = floor(mean(rises)*(points-1) + 0.5)",
                  "let own = 0"]
        windows = [(seq.edge_time(k), seq.edge_time(k + 1)) for k in seq.accesses() if seq.cycles[k].address == row]
        for start, stop in windows:
            lines.append(f"let own = own + mean(rises*(later ge {number(start * 1e-9)})*(later lt {number(stop * 1e-9)}))"
                         "*(points-1)")
        lines += ["let own = floor(own + 0.5)",
                  "let unaddressed = unaddressed + all_rises - own",
                  "if all_rises - own gt 0.5",
                  f'  echo "WL{row} rises $&all_rises times, $&own of them in its own accesses"',
                  "end"]
        if windows:
            lines += [f"let wl{row}_pulses = own", f'echo "wl{row}_pulses = $&wl{row}_pulses"']
    lines += ['echo "unaddressed_wl_pulses = $&unaddressed"', "",
              "* level of the addressed WL as RST_N falls, and how long it stays above half VVDD"]
    for name, (k, fall) in interrupted.items():
        row = seq.cycles[k].address
        lines += [f"meas tran t_reset_{name} when v(RST_N)=halfl fall=1 from={number(fall - 1)}n "
                  f"to={number(fall + 1)}n",
                  f"meas tran wl_{name} find v(xmacro.WL{row}) at=t_reset_{name}",
                  f"meas tran vvdd_{name} find v(xmacro.VVDD) at=t_reset_{name}",
                  f'echo "wl_at_{name}_reset_v = $&wl_{name}"',
                  f"let half_{name} = vvdd_{name}/2",
                  f"if wl_{name} gt half_{name}",
                  f"  meas tran t_close_{name} when v(xmacro.WL{row})=half_{name} fall=1 "
                  f"from={number(fall)}n to={number(seq.edge_time(k + 1))}n",
                  f"  let wl_close_{name}_ns = (t_close_{name} - t_reset_{name})*1e9",
                  f'  echo "wl_close_{name}_ns = $&wl_close_{name}_ns"',
                  "end"]
    return lines


def vvdd_lines(seq):
    """Deepest VVDD droop in an access, and what is left of it 1 ns before the next edge."""
    lines = ["* measure VVDD against the VDDA source in every access",
             "let vdda_level = v(vdda_source)[0]",
             "let droop = 0",
             "let recovery = 0"]
    for k in seq.accesses():
        start, stop = seq.edge_time(k), seq.edge_time(k + 1)
        lines += [f"meas tran vvdd_min_{k} min v(xmacro.VVDD) from={number(start)}n to={number(stop)}n",
                  f"meas tran vvdd_end_{k} find v(xmacro.VVDD) at={number(stop - 1)}n",
                  f"let droop = max(droop, vdda_level - vvdd_min_{k})",
                  f"let recovery = max(recovery, abs(vdda_level - vvdd_end_{k}))"]
    lines += ["let vvdd_droop_mv = droop*1000",
              "let vvdd_recovery_mv = recovery*1000",
              'echo "vvdd_droop_mv = $&vvdd_droop_mv"',
              'echo "vvdd_recovery_mv = $&vvdd_recovery_mv"']
    return lines


def write_recovery_lines(seq):
    """From the CLK fall of each write until VVDD and every bitline stay in their bands."""
    # The settle time of a signal is the time point after its last one outside the band, found
    # with vector operations so that no measure can fail. A signal still outside at the next
    # edge gives the whole low phase. The last signal to raise the largest time is echoed.
    lines = ["* settle VVDD and every bitline after the CLK fall of each write",
             "let vdda_level = v(vdda_source)[0]",
             "let points = length(time)",
             "let earlier = time[0,points-2]",
             "let later = time[1,points-1]",
             "let after_fall = 0*later",
             "let in_low = 0*later"]
    for k, c in enumerate(seq.cycles):
        if not (c.cs and c.we and not c.ret):
            continue
        fall, stop = seq.fall_time(k) * 1e-9, seq.edge_time(k + 1) * 1e-9
        lines += [f"let window = (earlier ge {number(fall)})*(earlier lt {number(stop)})",
                  f"let after_fall = after_fall + window*(later - {number(fall)})",
                  "let in_low = in_low + window"]
    bands = [("VVDD", "v(xmacro.VVDD)", "vdda_level", 0.005)]
    bands += [(f"{side}{i}", f"v(xmacro.{side}{i})", "v(xmacro.VVDD)", 0.01)
              for side in ("BL", "BLB") for i in range(BITS)]
    lines.append("let write_recovery = 0")
    for name, wave, level, band in bands:
        lines += [f"let outside = abs({wave} - {level}) gt {band}",
                  "let settle = vecmax(after_fall*in_low*outside[0,points-2])",
                  "if settle gt write_recovery",
                  "  let write_recovery = settle",
                  "  let settle_ns = settle*1e9",
                  f'  echo "write recovery: {name} settles $&settle_ns ns after the CLK fall"',
                  "end"]
    lines += ["let write_recovery_ns = write_recovery*1e9",
              'echo "write_recovery_ns = $&write_recovery_ns"']
    return lines


def read_bitline_lines(seq):
    """Bitline split at the rise of SAE, and the lowest bitline level, over every bit of every read."""
    # A read whose SAE never rises prints no split, so that errors still decides func; each
    # tsae measure is listed in may_fail.
    lines = ["* bitline split when SAE, a VVDD-swing signal, crosses half VDDA",
             "let halfa = v(vdda_source)[0]/2",
             "let split_min = 10",
             "let split_max = 0",
             "let bitline_low = 10",
             "let sae_missing = 0"]
    for k, c in enumerate(seq.cycles):
        if c.expect is None:
            continue
        start, stop = number(seq.edge_time(k)), number(seq.edge_time(k + 1))
        lines += [f"let tsae_{k} = -1",
                  f"meas tran tsae_{k} when v(xmacro.SAE)=halfa rise=1 from={start}n to={stop}n",
                  f"if tsae_{k} lt 0",
                  "  let sae_missing = sae_missing + 1",
                  "else"]
        for i in range(BITS):
            lines += [f"  meas tran bl_{k}_{i} find v(xmacro.BL{i}) at=tsae_{k}",
                      f"  meas tran blb_{k}_{i} find v(xmacro.BLB{i}) at=tsae_{k}",
                      f"  let split_min = min(split_min, abs(bl_{k}_{i} - blb_{k}_{i}))",
                      f"  let split_max = max(split_max, abs(bl_{k}_{i} - blb_{k}_{i}))"]
        lines.append("end")
        for i in range(BITS):
            lines += [f"meas tran bllow_{k}_{i} min v(xmacro.BL{i}) from={start}n to={stop}n",
                      f"meas tran blblow_{k}_{i} min v(xmacro.BLB{i}) from={start}n to={stop}n",
                      f"let bitline_low = min(bitline_low, min(bllow_{k}_{i}, blblow_{k}_{i}))"]
    lines += ["let split_min_mv = split_min*1000",
              "let split_max_mv = split_max*1000",
              "if sae_missing gt 0",
              '  echo "split: SAE did not rise in $&sae_missing reads"',
              "else",
              '  echo "split_min_mv = $&split_min_mv"',
              '  echo "split_max_mv = $&split_max_mv"',
              "end",
              'echo "bitline_low_v = $&bitline_low"']
    return lines


def startup(seq):
    """Reset, then idle until RDY is up."""
    # The sequencer raises RDY on the second edge after RST_N, and the first access takes the
    # edge after it, as a user's first access would.
    seq.idle(seq.reset_cycles + 2)


def four_words(title="Apurel four distinct words", **phases):
    seq = Sequence(title, **phases)
    startup(seq)
    words = {3: 0xA5C3, 6: 0x0FF0, 9: 0x3C96, 12: 0xF00F}
    for address, word in words.items():
        seq.write(address, word)
    for address, word in words.items():
        seq.read(address, word)
    return seq


FUNC_SAVES = (["v(vdda_source)", "v(xmacro.SAE)"] + [f"v(xmacro.WL{row})" for row in range(16)]
              + [f"v(xmacro.BL{i})" for i in range(BITS)] + [f"v(xmacro.BLB{i})" for i in range(BITS)])


def func_lines(seq):
    return (check_lines(seq) + wl_pulse_lines(seq) + [ECHO_ERRORS] + vvdd_lines(seq)
            + read_bitline_lines(seq) + write_recovery_lines(seq))


def func():
    seq = four_words()
    lines = func_lines(seq) + ["* waveforms for the plot of the typical run",
                               "wrdata func_waves.txt v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xmacro.VVDD)"]
    return deck(seq, lines, extra_save=FUNC_SAVES, max_step_ns=OUTER_STEP_NS,
                guard=guard_windows(seq))


# Shortest clock phases of the user rules
# The low phase is write_recovery_ns of func at the locked sf corner (15.4 ns, against 13.2 ns
# at ss, in the whole sign-off run of 4748f45), rounded up to 16 ns, with the rise and fall of
# the bench clock added.
WRITE_HIGH_NS = 20.0
RECOVERY_LOW_NS = 16.0 + 2 * EDGE_NS


def func_phases():
    seq = four_words(f"Apurel four distinct words, CLK high {number(WRITE_HIGH_NS)} ns and low "
                     f"{number(RECOVERY_LOW_NS)} ns", high_ns=WRITE_HIGH_NS, low_ns=RECOVERY_LOW_NS)
    return deck(seq, func_lines(seq), extra_save=FUNC_SAVES, max_step_ns=OUTER_STEP_NS,
                guard=guard_windows(seq))


# RST_N falls this long after the access edge, while the addressed WL is up at tt and sf
WRITE_RESET_NS = 3.0
READ_RESET_NS = 3.5


def reset():
    seq = Sequence("Apurel reset in the middle of a write and of a read")
    words = distinct_words()
    startup(seq)

    # Interrupt a write that flips every bit, then a read
    seq.write(9, words[9] ^ 0xFFFF)
    interrupted = {"write": reset_in_access(seq, WRITE_RESET_NS)}
    seq.idle(2)
    seq.cycles.append(Cycle(cs=1, we=0, address=6))
    interrupted["read"] = reset_in_access(seq, READ_RESET_NS)
    seq.idle(2)

    # Write and read once more, and read row 0, which the cleared address pointed at
    seq.write(12, words[12] ^ 0xFFFF)
    seq.read(12, words[12] ^ 0xFFFF)
    seq.read(0, words[0])

    lines = check_lines(seq) + [ECHO_ERRORS] + reset_wl_lines(seq, interrupted)
    return deck(seq, lines, extra_save=["v(RST_N)"] + [f"v(xmacro.WL{row})" for row in range(16)],
                start_words=words, max_step_ns=OUTER_STEP_NS, guard=guard_windows(seq))


def checkerboard(row, inverse=False):
    word = CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


# Inputs of march_late change this long after each rising edge, as a flop on CLK launches them,
# and CLK comes from a clock tree's buf_4
LAUNCH_NS = 2.0
LATE_CLOCK_BUFFER = "sky130_fd_sc_hd__buf_4"


def march(title="Apurel checkerboard and inverse on all rows", launch_ns=None,
          clock_buffer="sky130_fd_sc_hd__buf_2"):
    seq = Sequence(title, launch_ns=launch_ns)
    startup(seq)
    for inverse in (False, True):
        for row in range(16):
            seq.write(row, checkerboard(row, inverse))
        for row in range(16):
            seq.read(row, checkerboard(row, inverse))
    return deck(seq, check_lines(seq) + [ECHO_ERRORS], max_step_ns=OUTER_STEP_NS,
                guard=guard_windows(seq), clock_buffer=clock_buffer)


def march_late():
    return march(f"Apurel checkerboard and inverse on all rows, inputs {number(LAUNCH_NS)} ns after each edge",
                 launch_ns=LAUNCH_NS, clock_buffer=LATE_CLOCK_BUFFER)


def edge():
    seq = Sequence("Apurel rows 0 and 15, every read toggling every bit")
    startup(seq)
    for inverse in (False, True):
        seq.write(0, checkerboard(0, inverse))
        seq.write(15, checkerboard(15, inverse))
        for _ in range(2):
            seq.read(0, checkerboard(0, inverse))
            seq.read(15, checkerboard(15, inverse))
    lines = check_lines(seq) + [ECHO_ERRORS]
    # time every bit of every read that follows a read
    lines += ["* clock edge to Q at half VDDL, every bit of every read after a read",
              "let t_access = 0"]
    previous_read = False
    for k, c in enumerate(seq.cycles):
        if c.expect is not None and previous_read:
            for i in range(BITS):
                direction = "rise" if (c.expect >> i) & 1 else "fall"
                lines.append(f"meas tran tq_{k}_{i} when v(Q{i})=halfl {direction}=1 "
                             f"from={number(seq.edge_time(k))}n to={number(seq.edge_time(k + 1))}n")
                lines.append(f"let t_access = max(t_access, tq_{k}_{i} - {number(seq.edge_time(k) * 1e-9)})")
        previous_read = c.expect is not None
    lines += ["let t_access_ns = t_access*1e9", 'echo "t_access_ns = $&t_access_ns"']
    return deck(seq, lines, max_step_ns=OUTER_STEP_NS, guard=guard_windows(seq))


def power():
    seq = Sequence("Apurel active power, read and write alternating")
    startup(seq)
    first = len(seq.cycles)
    # Alternate the word between writes, so that every bit of DL toggles in each write and
    # every bit of Q in each read.
    for k in range(8):
        word = 0xFFFF ^ checkerboard(k // 2)
        if k % 2 == 0:
            seq.write((5 * k) % 16, word)
        else:
            seq.read((5 * (k - 1)) % 16, word)
    start, stop = seq.edge_time(first), seq.edge_time(len(seq.cycles))
    lines = check_lines(seq) + [ECHO_ERRORS] + [
        "* both macro supplies over whole cycles; the input buffers have their own supply",
        f"meas tran e_vdda integ i(Vvdda) from={number(start)}n to={number(stop)}n",
        f"meas tran e_vddl integ i(Vvddl) from={number(start)}n to={number(stop)}n",
        "let vdda_level = v(vdda_source)[0]",
        "let vddl_level = v(vddl_source)[0]",
        f"let p_active_uw = -(e_vdda*vdda_level + e_vddl*vddl_level)/{number((stop - start) * 1e-9)}*1e6",
        'echo "p_active_uw = $&p_active_uw"']
    return deck(seq, lines, extra_save=["v(vdda_source)", "v(vddl_source)"],
                max_step_ns=OUTER_STEP_NS, guard=guard_windows(seq))


# VVDD capacitance used for the settling ratio: the decap and the domain's own devices,
# taken on the high side so that the ratio reads pessimistic
VVDD_CAPACITANCE_PF = 8.0
RETENTION_US = 20.0
CLOCKED_CYCLES = 40
CLAMP_US = 100.0
WAKE_HOLD_US = 100.0


def retention_entry(seq, words):
    """Write the words, then request retention and stop the clock once the entry has run."""
    startup(seq)
    for address, word in words.items():
        seq.write(address, word)
    seq.idle(5, ret=1)


def settled_current_lines(start, stop, name, settling=False):
    """Average current of both supplies over a window, and the C dV/dt share of it."""
    seconds = (stop - start) * 1e-9
    lines = [
        f"meas tran q_vdda_{name} integ i(Vvdda) from={number(start)}n to={number(stop)}n",
        f"meas tran q_vddl_{name} integ i(Vvddl) from={number(start)}n to={number(stop)}n",
        f"meas tran v_start_{name} find v(xmacro.VVDD) at={number(start)}n",
        f"meas tran v_stop_{name} find v(xmacro.VVDD) at={number(stop)}n",
        f"let {name}_vdda_ua = -q_vdda_{name}/{number(seconds)}*1e6",
        f"let {name}_vddl_ua = -q_vddl_{name}/{number(seconds)}*1e6",
        f"let {name}_ua = {name}_vdda_ua + {name}_vddl_ua",
        f"let dvdt_{name} = (v_stop_{name} - v_start_{name})/{number(seconds)}",
        f"let settling_{name}_pct = 100*abs({VVDD_CAPACITANCE_PF}e-12*dvdt_{name})/({name}_ua*1e-6)",
        "",
        "* drop a figure whose supply share integrates below zero",
        f"if min({name}_vdda_ua, {name}_vddl_ua) lt 0",
        f'  echo "{name}_ua is not given: a supply share integrates below zero '
        f'(VDDA $&{name}_vdda_ua uA, VDDL $&{name}_vddl_ua uA)"',
        "else",
        f'  echo "{name}_ua = $&{name}_ua"',
        f'  echo "{name}_vdda_ua = $&{name}_vdda_ua"',
        f'  echo "{name}_vddl_ua = $&{name}_vddl_ua"']
    if settling:
        lines.append(f'  echo "settling_pct = $&settling_{name}_pct"')
    return lines + ["end"]


def retention():
    seq = Sequence("Apurel retention current, clock stopped and then running")
    written = {0: 0x5555, 15: 0xAAAA}
    retention_entry(seq, written)
    entry_end = seq.edge_time(len(seq.cycles))
    stopped = int(RETENTION_US * 1000 / seq.period_ns)
    seq.idle(stopped, ret=1, clock=0)
    stopped_end = seq.edge_time(len(seq.cycles))
    for k in range(CLOCKED_CYCLES):
        seq.cycles.append(Cycle(cs=k % 2, we=(k // 2) % 2, address=k % 16,
                                data=0xFFFF if k % 2 else 0, ret=1))
    stop = seq.edge_time(len(seq.cycles))
    lines = settled_current_lines(stopped_end - 4000, stopped_end, "i_ret", settling=True)
    lines += settled_current_lines(stop - 1000, stop, "i_ret_clocked")
    lines += [
        f"meas tran v_min_clocked min v(xmacro.VVDD) from={number(stopped_end)}n to={number(stop)}n",
        'echo "v_ret_min_clocked_v = $&v_min_clocked"',
    ]

    # The trapezoidal rule rings through the supplies' 0.5 ohm and integrates to a current
    # into VDDL, so the long windows are taken with gear.
    initial = {row: written.get(row, checkerboard(row)) for row in range(16)}
    return deck(seq, lines, stop=stop, max_step_ns=HOLD_STEP_NS, options=[".option method=gear"],
                guard=guard_windows(seq), guard_hz=GEAR_GUARD_HZ, start_words=initial)


def settled_level_lines(t1, t2, t3, name):
    """Final level of an exponential settle from three equally spaced samples (Aitken)."""
    return [
        f"meas tran {name}_1 find v(xmacro.VVDD) at={number(t1)}n",
        f"meas tran {name}_2 find v(xmacro.VVDD) at={number(t2)}n",
        f"meas tran {name}_3 find v(xmacro.VVDD) at={number(t3)}n",
        f"let {name}_curve = {name}_1 + {name}_3 - 2*{name}_2",
        f"let {name} = {name}_3",
        f"if abs({name}_curve) > 1e-6",
        f"  let {name} = {name}_3 - ({name}_3 - {name}_2)^2/{name}_curve",
        "end",
    ]


def clamp():
    seq = Sequence("Apurel clamp start-up and retention level")
    retention_entry(seq, {})
    entry = seq.edge_time(len(seq.cycles) - 5 + 2)
    hold = int(CLAMP_US * 1000 / seq.period_ns)
    seq.idle(hold, ret=1, clock=0)
    stop = seq.edge_time(len(seq.cycles))
    span = (stop - entry) / 3
    lines = settled_level_lines(stop - 2 * span, stop - span, stop, "v_final") + [
        f"meas tran v_min_transient min v(xmacro.VVDD) from={number(entry)}n to={number(stop)}n",
        "let v_ret_min = min(v_min_transient, v_final)",
        "let band = v_final + 0.01",
        f"meas tran t_band when v(xmacro.VVDD)=band fall=last from={number(entry)}n to={number(stop)}n",
        f"let t_settle_us = (t_band - {number(entry * 1e-9)})*1e6",
        'echo "v_ret_min_v = $&v_ret_min"',
        'echo "v_ret_final_v = $&v_final"',
        'echo "t_settle_us = $&t_settle_us"',
    ]
    return deck(seq, lines, stop=stop, max_step_ns=HOLD_STEP_NS, extra_save=["v(xmacro.CLAMP_EN)"],
                start_words={row: checkerboard(row) for row in range(16)})


def distinct_words():
    """Sixteen different words; word 1 is the complement of word 0."""
    words = [(0x3A5C ^ (r * 0x0911)) & 0xFFFF for r in range(16)]
    words[1] = words[0] ^ 0xFFFF
    assert len(set(words)) == 16
    return words


def wake():
    seq = Sequence("Apurel wake-up from retention with sixteen distinct words")
    words = distinct_words()
    startup(seq)

    # Start every row with its word, so the run spends no steps on sixteen writes that func
    # and march already cover. Leave the complement of word 0 in the sense latches, so that
    # the first read after the wake toggles every bit of Q.
    seq.read(1, words[1])
    seq.idle(5, ret=1)
    entry = seq.edge_time(len(seq.cycles) - 5 + 2)
    hold = int(WAKE_HOLD_US * 1000 / seq.period_ns)
    seq.idle(hold, ret=1, clock=0)
    held = seq.edge_time(len(seq.cycles))
    wake_edge = len(seq.cycles)
    seq.idle(4)
    first = len(seq.cycles)
    for row, word in enumerate(words):
        seq.read(row, word)
    span = (held - entry) / 3
    lines = check_lines(seq) + settled_level_lines(held - 2 * span, held - span, held, "v_settled")
    lines += [ECHO_ERRORS,
              f"meas tran v_at_wake find v(xmacro.VVDD) at={number(held)}n",
              "let vvdd_over_settled_mv = abs(v_at_wake - v_settled)*1000",
              'echo "vvdd_over_settled_mv = $&vvdd_over_settled_mv"',
              "",
              "* time the wake edge to the last bit of the first read",
              "let t_last = 0",
              "let wake_failed_bits = 0"]

    # Every bit toggles in the first read. One that never crosses, or ends wrong, is listed
    # and leaves t_wake_ns unprinted rather than drop out of the maximum.
    start, stop = seq.edge_time(first), seq.edge_time(first + 1)
    for i in range(BITS):
        wrong = f"(q_{first}_{i} gt halfl)" if not (words[0] >> i) & 1 else f"(1 - (q_{first}_{i} gt halfl))"
        lines += [f"meas tran wake_low_{i} min v(Q{i}) from={number(start)}n to={number(stop)}n",
                  f"meas tran wake_high_{i} max v(Q{i}) from={number(start)}n to={number(stop)}n",
                  f"if (wake_low_{i} lt halfl) * (wake_high_{i} gt halfl) * (1 - {wrong}) gt 0.5",
                  f"  meas tran tw_{i} when v(Q{i})=halfl cross=last from={number(start)}n to={number(stop)}n",
                  f"  let t_last = max(t_last, tw_{i})",
                  "else",
                  "  let wake_failed_bits = wake_failed_bits + 1",
                  f'  echo "wake: Q{i} does not switch to its word in the first read"',
                  "end"]
    lines += ['echo "wake_failed_bits = $&wake_failed_bits"',
              "if wake_failed_bits gt 0",
              '  echo "t_wake_ns is not given: $&wake_failed_bits bits fail the first read"',
              "else",
              f"  let t_wake_ns = (t_last - {number(seq.edge_time(wake_edge) * 1e-9)})*1e9",
              '  echo "t_wake_ns = $&t_wake_ns"',
              "end"]
    return deck(seq, lines, max_step_ns=HOLD_STEP_NS, guard=guard_windows(seq), start_words=words)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, build in [("func", func), ("func_phases", func_phases), ("march", march),
                        ("march_late", march_late), ("edge", edge),
                        ("power", power), ("retention", retention), ("clamp", clamp), ("wake", wake),
                        ("reset", reset)]:
        text = build()
        (folder / f"{name}.sp").write_text("\n".join(text))
        print(f"make_benches: wrote {folder / name}.sp ({len(text)} lines)")


if __name__ == "__main__":
    main()
