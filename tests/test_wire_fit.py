"""Wire capacitance fit tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wire_fit  # noqa: E402

CASES = ROOT / "tests/cases"


@pytest.mark.parametrize("name", ["wire_fit.spef", "wire_fit_reversed.spef"])
def test_known_line(name):
    # Fit four nets that lie on 0.67 fF plus 0.94 fF per load, in either order and unit
    base, per_load = wire_fit.fit(wire_fit.nets((CASES / name).read_text()))
    assert base == pytest.approx(0.67, abs=1e-6)
    assert per_load == pytest.approx(0.94, abs=1e-6)


def test_loads_exclude_the_driver():
    found = wire_fit.nets((CASES / "wire_fit.spef").read_text())
    assert [count for count, _ in sorted(found)] == [1, 2, 3, 5]
    assert [value for _, value in sorted(found)] == pytest.approx([1.61, 2.55, 3.49, 5.37])


def test_pin_capacitance_in_totals_fails():
    with pytest.raises(ValueError):
        wire_fit.nets((CASES / "wire_fit_pin_cap.spef").read_text())


def test_garbled_input_fails():
    text = (CASES / "wire_fit.spef").read_text()
    with pytest.raises(ValueError):
        wire_fit.nets(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF"))
    with pytest.raises(ValueError):
        wire_fit.nets(text.replace("*CAP", "*CAPS"))
    with pytest.raises(ValueError):
        wire_fit.nets((CASES / "empty.txt").read_text())
