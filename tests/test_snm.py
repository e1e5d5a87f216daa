"""Butterfly SNM extractor tests"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from model.snm import CurveError, butterfly_snm, curves_from_files

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOLERANCE = 0.5e-3

TANH_SUPPLY = 0.6
TANH_WIDTH = 0.04


def tanh_inverter(shift):
    return lambda x: TANH_SUPPLY / 2 * (1 - np.tanh((x - TANH_SUPPLY / 2 - shift) / TANH_WIDTH))


def reference_lobe(drives_q, drives_qb, supply):
    # Solve the largest square on the analytic curves: its lower-left corner sits
    # on the curve that drives Q and its upper-right corner on the other curve.
    def side(bottom):
        left = drives_q(bottom)
        gap = lambda size: drives_qb(left + size) - bottom - size  # noqa: E731
        return brentq(gap, 0, supply) if gap(0) > 0 else 0.0

    return max(side(bottom) for bottom in np.linspace(0, supply, 4001))


# file, Q-low lobe, Q-high lobe (volts)
KNOWN = [
    ("pwl_symmetric.txt", 0.375, 0.375),
    ("pwl_unequal.txt", 0.45, 0.30),
    ("tanh_symmetric.txt", 0.212666, 0.212666),
    ("tanh_shifted.txt", 0.234142, 0.184142),
    ("pwl_read.txt", 0.275, 0.325),
]

ORDERS = ["as_written", "a_reversed", "b_reversed", "both_reversed"]

BAD_FILES = [
    "missing.txt",
    "empty.txt",
    "header_only.txt",
    "nan.txt",
    "garbled.txt",
    "ragged.txt",
    "repeated_input.txt",
    "binary.txt",
]


def reorder(curve, reverse):
    inputs, outputs = curve
    return (inputs[::-1], outputs[::-1]) if reverse else (inputs, outputs)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "model.snm", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        check=False,
    )


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name, lobe_q0, lobe_q1", KNOWN)
def test_known_lobes(name, lobe_q0, lobe_q1, order):
    curve_a, curve_b = curves_from_files([CASES / name])
    curve_a = reorder(curve_a, order in ("a_reversed", "both_reversed"))
    curve_b = reorder(curve_b, order in ("b_reversed", "both_reversed"))
    result = butterfly_snm(curve_a, curve_b)
    assert result["snm_q0"] == pytest.approx(lobe_q0, abs=TOLERANCE)
    assert result["snm_q1"] == pytest.approx(lobe_q1, abs=TOLERANCE)
    assert result["snm"] == pytest.approx(min(lobe_q0, lobe_q1), abs=TOLERANCE)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name, lobe_q0, lobe_q1", KNOWN)
def test_swapped_halves_swap_lobes(name, lobe_q0, lobe_q1, order):
    curve_a, curve_b = curves_from_files([CASES / name])
    curve_a = reorder(curve_a, order in ("a_reversed", "both_reversed"))
    curve_b = reorder(curve_b, order in ("b_reversed", "both_reversed"))
    result = butterfly_snm(curve_b, curve_a)
    assert result["snm_q0"] == pytest.approx(lobe_q1, abs=TOLERANCE)
    assert result["snm_q1"] == pytest.approx(lobe_q0, abs=TOLERANCE)
    assert result["snm"] == pytest.approx(min(lobe_q0, lobe_q1), abs=TOLERANCE)


@pytest.mark.parametrize("shift_a, shift_b", [(0.0, 0.0), (0.0, 0.05)])
def test_tanh_reference_values(shift_a, shift_b):
    drives_q = tanh_inverter(shift_a)
    drives_qb = tanh_inverter(shift_b)
    expected = {
        (0.0, 0.0): (0.212666, 0.212666),
        (0.0, 0.05): (0.234142, 0.184142),
    }[(shift_a, shift_b)]
    assert reference_lobe(drives_q, drives_qb, TANH_SUPPLY) == pytest.approx(expected[0], abs=2e-6)
    assert reference_lobe(drives_qb, drives_q, TANH_SUPPLY) == pytest.approx(expected[1], abs=2e-6)


def test_monostable_gives_zero():
    result = butterfly_snm(*curves_from_files([CASES / "pwl_monostable.txt"]))
    assert result["snm"] == 0.0


def test_two_files_in_either_order():
    result = butterfly_snm(
        *curves_from_files([CASES / "pwl_unequal_a.txt", CASES / "pwl_unequal_b.txt"])
    )
    assert result["snm_q0"] == pytest.approx(0.45, abs=TOLERANCE)
    assert result["snm_q1"] == pytest.approx(0.30, abs=TOLERANCE)
    swapped = butterfly_snm(
        *curves_from_files([CASES / "pwl_unequal_b.txt", CASES / "pwl_unequal_a.txt"])
    )
    assert swapped["snm"] == pytest.approx(0.30, abs=TOLERANCE)


def test_cli_prints_the_lesser_lobe():
    completed = run_cli(str(CASES / "pwl_unequal.txt"))
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip() == "hold_snm_mv = 300.00"


def test_cli_two_files_and_name():
    completed = run_cli(
        str(CASES / "pwl_unequal_b.txt"), str(CASES / "pwl_unequal_a.txt"), "--name", "read_snm_6t_mv"
    )
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip() == "read_snm_6t_mv = 300.00"


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_file_is_rejected(name):
    with pytest.raises(CurveError):
        butterfly_snm(*curves_from_files([CASES / name]))


@pytest.mark.parametrize("name", BAD_FILES)
def test_cli_fails_on_bad_file(name):
    completed = run_cli(str(CASES / name))
    assert completed.returncode != 0
    assert "hold_snm_mv" not in completed.stdout
    assert "ERROR" in completed.stderr


def test_cli_fails_with_three_files():
    completed = run_cli(*(str(CASES / "pwl_unequal_a.txt") for _ in range(3)))
    assert completed.returncode != 0


GOOD = (np.linspace(0, 1, 101), np.linspace(1, 0, 101))

BAD_CURVES = {
    "none": None,
    "scalar": 0.5,
    "one array": np.linspace(0, 1, 11),
    "empty": (np.array([]), np.array([])),
    "two points": (np.array([0.0, 1.0]), np.array([1.0, 0.0])),
    "unequal lengths": (np.linspace(0, 1, 11), np.linspace(1, 0, 12)),
    "text": (["0", "0.5", "x"], ["1", "0.5", "0"]),
    "nan": (np.linspace(0, 1, 11), np.where(np.arange(11) == 5, np.nan, np.linspace(1, 0, 11))),
    "infinite": (np.linspace(0, 1, 11), np.where(np.arange(11) == 5, np.inf, np.linspace(1, 0, 11))),
    "repeated input": (np.array([0.0, 0.5, 0.5, 1.0]), np.array([1.0, 0.6, 0.4, 0.0])),
    "two-dimensional": (np.ones((3, 3)), np.ones((3, 3))),
    "not inverting": (np.linspace(0, 1, 11), np.linspace(0, 1, 11) * 2),
}


@pytest.mark.parametrize("label", BAD_CURVES)
@pytest.mark.parametrize("position", ["curve A", "curve B"])
def test_bad_curve_is_rejected(label, position):
    bad = BAD_CURVES[label]
    with pytest.raises(CurveError):
        if position == "curve A":
            butterfly_snm(bad, GOOD)
        else:
            butterfly_snm(GOOD, bad)


def test_disjoint_curves_are_rejected():
    shifted = (GOOD[0] + 5.0, GOOD[1])
    with pytest.raises(CurveError):
        butterfly_snm(GOOD, shifted)
