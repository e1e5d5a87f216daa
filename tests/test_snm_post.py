"""Write margin tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import snm_post  # noqa: E402


def sweep_down_to(source, target, bottom):
    # keep the header and the rows with BL swept down to bottom
    lines = source.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) >= bottom]
    target.write_text("\n".join(kept) + "\n")
    return len(kept) - 1


def test_case_is_a_full_sweep():
    print("reading the write sweep of snm at tt, 0.85 V, sample 1")
    rows = (CASES / "write_sweep_tt.txt").read_text().splitlines()[1:]
    assert float(rows[0].split()[0]) == pytest.approx(0.85)
    assert float(rows[-1].split()[0]) == pytest.approx(-0.425)


def test_sweep_to_0v_gives_the_same_margin(tmp_path):
    full, _ = snm_post.write_margin(CASES / "write_sweep_tt.txt")
    rows = sweep_down_to(CASES / "write_sweep_tt.txt", tmp_path / "write.txt", 0.0)
    short, written = snm_post.write_margin(tmp_path / "write.txt")
    print(f"{rows} rows to 0 V: {short * 1e3:.3f} mV, full sweep: {full * 1e3:.3f} mV")
    assert written
    assert short == full


def test_sweep_that_never_writes_gives_its_last_bitline(tmp_path):
    rows = sweep_down_to(CASES / "write_sweep_tt.txt", tmp_path / "write.txt", 0.3)
    margin, written = snm_post.write_margin(tmp_path / "write.txt")
    print(f"{rows} rows to 0.3 V: {margin * 1e3:.3f} mV, written {written}")
    assert not written
    assert margin == pytest.approx(0.3, abs=2e-3)
