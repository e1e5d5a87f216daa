"""Access model and waveform measurement tests"""

import pathlib

import numpy as np
import pytest
from scipy.stats import norm

from model.access import (ModelError, Stages, access_time, array_fail_probability,
                          bit_fail_probability, bitline_time, block_leakage)
from model.agreement import (MeasureError, bitline_points, crossing, read_waves, sense_stages,
                             transistor_access, load_benches, worst)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NS = 1e-9


def edges(times, start_level, steps, width=0.2 * NS):
    """Piecewise-linear wave from (time, level) steps, each a ramp of the given width."""
    points_t, points_v, level = [times[0]], [start_level], start_level
    for moment, value in steps:
        points_t += [moment, moment + width]
        points_v += [level, value]
        level = value
    points_t.append(times[-1])
    points_v.append(level)
    return np.interp(times, points_t, points_v)


# crossing times

def test_crossing_of_a_ramp_is_its_midpoint():
    print("checking a ramp crossing")
    times = np.linspace(0, 10 * NS, 1001)
    wave = edges(times, 0.0, [(2 * NS, 1.8), (6 * NS, 0.0)], width=2 * NS)
    assert crossing(times, wave, 0.9, "rise") == pytest.approx(3 * NS, abs=1e-15)
    assert crossing(times, wave, 0.9, "fall") == pytest.approx(7 * NS, abs=1e-15)
    assert crossing(times, wave, 0.45, "rise") == pytest.approx(2.5 * NS, abs=1e-15)


def test_crossing_on_a_coarse_grid_interpolates():
    print("checking interpolation between samples")
    times = np.array([0.0, 1.0, 3.0]) * NS
    wave = np.array([0.0, 0.5, 1.5])
    assert crossing(times, wave, 1.0, "rise") == pytest.approx(2.0 * NS)


def test_crossing_of_a_tanh_edge():
    print("checking a smooth edge")
    times = np.linspace(0, 20 * NS, 4001)
    wave = 0.9 * (1 + np.tanh((times - 7.3 * NS) / (0.4 * NS)))
    assert crossing(times, wave, 0.9, "rise") == pytest.approx(7.3 * NS, abs=2e-12)


def test_crossing_respects_the_window_and_the_direction():
    print("checking windows and directions")
    times = np.linspace(0, 30 * NS, 3001)
    wave = edges(times, 0.0, [(5 * NS, 1.0), (10 * NS, 0.0), (20 * NS, 1.0)])
    assert crossing(times, wave, 0.5, "rise", start=6 * NS) == pytest.approx(20.1 * NS)
    assert crossing(times, wave, 0.5, "fall", start=6 * NS) == pytest.approx(10.1 * NS)
    with pytest.raises(MeasureError):
        crossing(times, wave, 0.5, "fall", start=11 * NS)
    with pytest.raises(MeasureError):
        crossing(times, wave, 0.5, "rise", start=6 * NS, stop=19 * NS)
    with pytest.raises(MeasureError):
        crossing(times, wave, 0.5, "up")


def test_a_wave_that_starts_high_has_no_rise():
    print("checking a wave already past the level")
    times = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        crossing(times, np.full_like(times, 1.8), 0.9, "rise")


# worst of a set

def test_worst_picks_the_largest_in_either_order():
    print("checking the worst pick")
    assert worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert worst({"a": 3.0, "b": 1.0}) == ("a", 3.0)
    with pytest.raises(MeasureError):
        worst({})


def sense_waves(read0_delay, read1_delay, shift0, shift1):
    times = np.linspace(0, 40 * NS, 8001)
    sae_steps = [(19 * NS, 0.9), (22 * NS, 0.0), (34 * NS, 0.9), (37 * NS, 0.0)]
    do = edges(times, 0.9, [(19 * NS + read0_delay, 0.0), (34 * NS + read1_delay, 0.9)])
    dob = edges(times, 0.0, [(19 * NS + read0_delay / 2, 0.9), (34 * NS + read1_delay / 2, 0.0)])
    q = edges(times, 1.8, [(19 * NS + read0_delay + shift0, 0.0),
                           (34 * NS + read1_delay + shift1, 1.8)])
    return {"time": times, "v(vvdd)": np.full_like(times, 0.9), "v(vddl)": np.full_like(times, 1.8),
            "v(sae)": edges(times, 0.0, sae_steps), "v(do)": do, "v(dob)": dob, "v(q)": q}


@pytest.mark.parametrize("slow_read", [0, 1])
def test_sense_stages_take_the_slower_read(slow_read):
    print(f"checking the sense stages with read {slow_read} slower")
    delays = [1 * NS, 2 * NS] if slow_read else [2 * NS, 1 * NS]
    shifts = [0.3 * NS, 0.7 * NS] if slow_read else [0.7 * NS, 0.3 * NS]
    t_sa, t_ls = sense_stages(sense_waves(*delays, *shifts))
    assert t_sa == pytest.approx(2 * NS, abs=2e-12)
    assert t_ls == pytest.approx(0.7 * NS, abs=2e-12)


def test_sense_stages_fail_without_a_read():
    print("checking a sense amplifier that never resolves")
    waves = sense_waves(1 * NS, 1 * NS, 0.3 * NS, 0.3 * NS)
    waves["v(do)"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(MeasureError):
        sense_stages(waves)


def macro_waves(seq, benches, delays):
    """Q waves that follow the expected words, bit i of the second read late by delays[i]."""
    times = np.arange(0, seq.edge_time(len(seq.cycles)) * NS, 0.05 * NS)
    waves = {"time": times, "v(vddl)": np.full_like(times, 1.8)}
    reads = [(k, cycle.expect) for k, cycle in enumerate(seq.cycles) if cycle.expect is not None]
    for i in range(16):
        steps = []
        for number, (k, word) in enumerate(reads):
            late = delays[i] if number else 5 * NS
            steps.append((seq.edge_time(k) * NS + late - 0.1 * NS, 1.8 * ((word >> i) & 1)))
        waves[f"v(q{i})"] = edges(times, 0.0, steps)
    return waves


@pytest.mark.parametrize("slow_bit", [2, 13])
def test_transistor_access_is_the_slowest_bit(slow_bit):
    print(f"checking the transistor access with Q{slow_bit} slowest")
    benches = load_benches()
    seq = benches.Sequence("test", reset_cycles=1)
    benches.startup(seq)
    for address, word in [(0, 0x5555), (15, 0xAAAA)]:
        seq.write(address, word)
    for address, word in [(0, 0x5555), (15, 0xAAAA)]:
        seq.read(address, word)
    delays = [8 * NS] * 16
    delays[slow_bit] = 12 * NS
    (cycle, bit), access = transistor_access(macro_waves(seq, benches, delays), seq, benches)
    assert (cycle, bit) == (len(seq.cycles) - 1, slow_bit)
    assert access == pytest.approx(12 * NS, abs=2e-12)


def test_transistor_access_fails_on_a_wrong_bit():
    print("checking a read with a wrong bit")
    benches = load_benches()
    seq = benches.Sequence("test", reset_cycles=1)
    benches.startup(seq)
    seq.read(0, 0x5555)
    seq.read(15, 0xAAAA)
    waves = macro_waves(seq, benches, [8 * NS] * 16)
    waves["v(q3)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        transistor_access(waves, seq, benches)


# files

def test_read_waves_gives_the_columns():
    print("reading a small wave file")
    waves = read_waves(CASES / "access_ramp.txt")
    assert list(waves) == ["time", "v(a)"]
    assert waves["v(a)"][2] == 1.5


@pytest.mark.parametrize("name", ["access_garbled.txt", "access_nan.txt", "access_ragged.txt",
                                  "access_header_only.txt", "access_missing.txt"])
def test_bad_wave_files_fail(name):
    print(f"checking that {name} fails")
    with pytest.raises(MeasureError):
        read_waves(CASES / name)


def test_a_wrong_scale_fails():
    print("checking the scale name")
    with pytest.raises(MeasureError):
        read_waves(CASES / "access_ramp.txt", scale="v-sweep")


def test_garbled_capacitance_points_fail():
    print("checking garbled capacitance points")
    with pytest.raises(MeasureError):
        bitline_points(CASES / "access_bitline_garbled.log", 2)


# model

def test_bitline_time_with_constant_current_is_c_dv_over_i():
    print("checking C dV / I")
    voltages = np.linspace(0, 1.0, 11)
    t = bitline_time(voltages, np.full(11, 10e-6), voltages, np.full(11, 60e-15), 0.9, 0.45)
    assert t == pytest.approx(60e-15 * 0.45 / (3 * 10e-6), rel=1e-9)


def test_bitline_time_with_a_linear_current():
    print("checking a current that falls with the bitline")
    voltages = np.linspace(0, 1.0, 1001)
    currents = 20e-6 * voltages
    t = bitline_time(voltages, currents, voltages, np.full_like(voltages, 50e-15), 0.9, 0.3)
    assert t == pytest.approx(50e-15 / (3 * 20e-6) * np.log(0.9 / 0.3), rel=1e-5)


def test_bitline_time_rejects_bad_curves():
    print("checking bad bitline curves")
    voltages = np.linspace(0, 1.0, 11)
    good = np.full(11, 1e-5)
    with pytest.raises(ModelError):
        bitline_time(voltages, good, voltages, good, 0.45, 0.9)
    with pytest.raises(ModelError):
        bitline_time(voltages, -good, voltages, good, 0.9, 0.45)
    with pytest.raises(ModelError):
        bitline_time(voltages[:5], good[:5], voltages, good, 0.9, 0.45)
    with pytest.raises(ModelError):
        bitline_time(voltages, np.where(voltages > 0.5, np.nan, good), voltages, good, 0.9, 0.45)


def test_access_time_is_the_sum_of_stages():
    print("checking the stage sum")
    stages = Stages(clock_to_act=1e-9, en=2e-9, wl=3e-9, bitline=4e-9, sae=5e-9, sa=6e-9, ls=7e-9)
    assert access_time(stages) == pytest.approx(28e-9)
    with pytest.raises(ModelError):
        Stages(clock_to_act=1e-9, en=-2e-9, wl=3e-9, bitline=4e-9, sae=5e-9, sa=6e-9, ls=7e-9)
    with pytest.raises(ModelError):
        Stages(clock_to_act=float("nan"), en=2e-9, wl=3e-9, bitline=4e-9, sae=5e-9, sa=6e-9,
               ls=7e-9)


def test_leakage_doubles_every_ten_kelvin():
    print("checking the leakage scaling")
    hot = block_leakage({"array": 1e-6, "pwr": 2e-7}, 25, 45)
    assert hot["array"] == pytest.approx(4e-6)
    assert hot["pwr"] == pytest.approx(8e-7)


def test_bit_fail_probability_is_a_normal_tail():
    print("checking the fail probability")
    assert bit_fail_probability(0.12, 0.04) == pytest.approx(norm.sf(3.0))
    assert bit_fail_probability(0.12, 0.04, margin=0.04) == pytest.approx(norm.sf(2.0))
    assert array_fail_probability(0.12, 0.04, bits=256) == pytest.approx(
        1 - (1 - norm.sf(3.0)) ** 256)
    with pytest.raises(ModelError):
        bit_fail_probability(0.12, 0.0)
