"""Supply split tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import supply_split  # noqa: E402

SUPPLIES = {"vdd": 0.9, "vddl": 1.8}

TOP = """* top
.subckt apurel_top VDDA VDDL VSS
Xlogic a b VDDL VSS apurel_logic
Xcol0 BL0 VVDD VDDL VSS apurel_col
Xcol1 BL1 VVDD VDDL VSS apurel_col
Xarray BL0 BL1 VVDD VSS apurel_array
.ends apurel_top
"""

BLOCKS = [
    ("logic", r"Xlogic", ["VDDL"]),
    ("col", r"Xcol\d+", ["VDDL", "VVDD"]),
    ("array", r"Xarray", ["VVDD"]),
]


def power_log(read_charge, write_charge):
    """Echo lines of a power run with one charge for every read window and one for every write."""
    lines = []
    for block, supply, _ in supply_split.measured_sources():
        for window, kind, _, _ in supply_split.WINDOWS["power"]:
            value = read_charge if kind == "read" else write_charge
            lines.append(f"split {block} {supply} {window} = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_each_instance_gets_its_own_branch():
    lines = supply_split.split_subckt(TOP, "apurel_top", "apurel_top_split", BLOCKS)
    assert lines[0].startswith(".subckt apurel_top_split ")
    assert "Xlogic a b VDDL_logic VSS apurel_logic" in lines
    assert "Xcol1 BL1 VVDD_col VDDL_col VSS apurel_col" in lines
    assert "Xarray BL0 BL1 VVDD_array VSS apurel_array" in lines
    assert "vsplit_col_vvdd VVDD VVDD_col 0" in lines
    assert "vsplit_logic_vddl VDDL VDDL_logic 0" in lines
    assert lines[-1] == ".ends apurel_top_split"


def test_missing_instance_fails():
    with pytest.raises(SystemExit, match="no instance of rowdec"):
        supply_split.split_subckt(TOP, "apurel_top", "x", BLOCKS + [("rowdec", r"Xrowdec", ["VVDD"])])


def test_missing_subcircuit_fails():
    with pytest.raises(SystemExit, match="no subcircuit"):
        supply_split.split_subckt(TOP, "apurel", "x", BLOCKS)


def test_read_and_write_charge_and_energy():
    # 100 fC in every read and 300 fC in every write, so a VDDL block costs (100 + 300) / 2 fC
    # at 1.8 V, 0.36 pJ a cycle, and a VVDD block half of that.
    charges = supply_split.parse_charges(power_log(1e-13, 3e-13), "power")
    kinds, rows = supply_split.table(charges, "power", SUPPLIES)
    assert kinds == ["read", "write"]
    logic = next(r for r in rows if r["block"] == "logic")
    array = next(r for r in rows if r["block"] == "array")
    assert logic["read"] == pytest.approx(100.0)
    assert logic["write"] == pytest.approx(300.0)
    assert logic["pj"] == pytest.approx(0.36)
    assert array["pj"] == pytest.approx(0.18)


def test_read_and_write_are_not_swapped():
    charges = supply_split.parse_charges(power_log(3e-13, 1e-13), "power")
    _, rows = supply_split.table(charges, "power", SUPPLIES)
    logic = next(r for r in rows if r["block"] == "logic")
    assert logic["read"] == pytest.approx(300.0)
    assert logic["write"] == pytest.approx(100.0)


def test_retention_current():
    # 2 pC in a 2 us window is 1 uA; the second half draws twice as much.
    lines = []
    for block, supply, _ in supply_split.measured_sources():
        lines.append(f"split {block} {supply} early = 2e-12")
        lines.append(f"split {block} {supply} late = 4e-12")
    charges = supply_split.parse_charges("\n".join(lines) + "\n", "retention")
    kinds, rows = supply_split.table(charges, "retention", SUPPLIES)
    assert kinds == ["first half", "second half"]
    assert rows[0]["first half"] == pytest.approx(1000.0)
    assert rows[0]["second half"] == pytest.approx(2000.0)
    assert "pj" not in rows[0]


def test_missing_branch_fails():
    text = power_log(1e-13, 3e-13)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("split sa VVDD w3 ")) + "\n"
    with pytest.raises(SystemExit, match="no charge"):
        supply_split.parse_charges(text, "power")


def test_garbled_charge_fails():
    text = power_log(1e-13, 3e-13).replace("split ls VDDL w1 = 1.000000e-13", "split ls VDDL w1 = 1.0e-1x")
    with pytest.raises(SystemExit, match="unreadable charge"):
        supply_split.parse_charges(text, "power")


def test_empty_log_fails():
    with pytest.raises(SystemExit):
        supply_split.parse_charges("", "power")


CTRL = """* block
.subckt apurel_ctrl ACC SAE VVDD VDDL VSS
* a comment with VDDL in it
XA_N acc_b ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA_P acc_b ACC VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XSAE_NU VVDD acc_b SAE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
CWIRE SAE VSS 10f
.ends apurel_ctrl
"""


def test_devices_on_a_supply_get_their_own_branch():
    parts = supply_split.device_parts(CTRL, "apurel_ctrl")
    assert [(name, supplies) for name, _, supplies in parts] == [("xa_p", ["VDDL"]), ("xsae_nu", ["VVDD"])]
    lines = supply_split.split_subckt(CTRL, "apurel_ctrl", "apurel_ctrl_split", parts)
    assert "XA_P acc_b ACC VDDL_xa_p VDDL_xa_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.25" in lines
    assert "XA_N acc_b ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert "vsplit_xsae_nu_vvdd VVDD VVDD_xsae_nu 0" in lines
