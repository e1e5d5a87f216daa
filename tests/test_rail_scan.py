"""Rail scan tests"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import rail_scan  # noqa: E402

NS = 1e-9


@pytest.fixture(scope="module")
def case():
    """Findings and nearest nodes of the small ngspice run in tests/cases."""
    wells, devices = rail_scan.read_wells((CASES / "rails_case_devices.txt").read_text())
    assert devices == 4
    names, kinds, times, values = rail_scan.read_raw(CASES / "rails_case.raw")
    print(f"case: {len(names)} vectors, {len(times)} points")
    findings, nearest, count, unknown = rail_scan.scan(names, kinds, times, values, wells, chunk=7)
    return {row["node"]: row for row in findings}, nearest, count, unknown


def test_node_over_its_well_is_found(case):
    found = case[0]["xmacro.rdn"]
    assert (found["side"], found["supply"], found["basis"]) == ("above", "VDDL", "well")
    assert found["level"] == pytest.approx(2.2)
    assert found["rail"] == pytest.approx(1.8)
    assert found["past"] == pytest.approx(0.2)
    assert 12 * NS <= found["when"] <= 18 * NS
    # 2.0 V is crossed at 10 + 2 * 2.0 / 2.2 ns and again at 18 + 2 * 0.2 / 2.2 ns
    assert found["beyond"] == pytest.approx((8 - 2 * 2.0 / 2.2 + 2 * 0.2 / 2.2) * NS, rel=1e-4)
    assert found["episodes"] == 1


def test_node_below_vss_counts_each_dip(case):
    found = case[0]["xmacro.rbl_s0"]
    assert (found["side"], found["supply"]) == ("below", "VSS")
    assert found["level"] == pytest.approx(-0.5)
    assert found["past"] == pytest.approx(0.3)
    assert found["when"] == pytest.approx(5 * NS)
    assert found["beyond"] == pytest.approx((4.2 + 2.4) * NS, rel=1e-4)
    assert found["episodes"] == 2


def test_node_on_two_wells_is_judged_against_the_lower(case):
    found = case[0]["xmacro.mix"]
    assert (found["supply"], found["basis"]) == ("VVDD", "wells VVDD VDDL")
    assert found["past"] == pytest.approx(1e-3, abs=1e-9)
    assert found["when"] == pytest.approx(30 * NS)
    assert found["beyond"] == pytest.approx(2 * 10 * (1e-3 - rail_scan.EDGE) / 1.101 * NS, rel=1e-3)


def test_node_on_the_edge_is_not_beyond(case):
    findings, nearest, count, unknown = case
    assert sorted(findings) == ["xmacro.mix", "xmacro.rbl_s0", "xmacro.rdn"]
    edge = [row for row in nearest if row[1] == "xmacro.bl" and row[2] == "above"]
    assert edge and abs(edge[0][0]) < rail_scan.EDGE
    assert count == 9
    # vdda, free and rbl_s0 have no pfet, and neither is in a block of known supply
    assert unknown == 3


def test_chunks_give_the_same_answer():
    rng = np.random.default_rng(7)
    times = np.cumsum(rng.uniform(0.1, 1.0, 200)) * NS
    volts = rng.normal(0.9, 0.4, (200, 5))
    supplies = np.full((200, 5), 0.9)
    whole = rail_scan.Excursions(5)
    whole.add(times, volts, supplies)
    pieces = rail_scan.Excursions(5)
    for start in range(0, 200, 3):
        pieces.add(times[start:start + 3], volts[start:start + 3], supplies[start:start + 3])
    for side in rail_scan.Excursions.SIDES:
        assert np.allclose(whole.beyond[side], pieces.beyond[side], rtol=1e-12, atol=0)
        assert np.array_equal(whole.episodes[side], pieces.episodes[side])
        assert np.array_equal(whole.worst[side], pieces.worst[side])
        assert np.array_equal(whole.when[side], pieces.when[side])


def test_supply_from_well_then_block():
    wells = {"xmacro.xctrl.rdn": {"vddl"}, "xmacro.xpwr.leak_gate": {"xmacro.xpwr.leak_gate"},
             "xmacro.xcol3.dlb": {"vddl"}}
    assert rail_scan.supply_of("xmacro.xctrl.rdn", wells) == ("VDDL", "well")
    assert rail_scan.supply_of("xmacro.xcol3.dlb", wells) == ("VDDL", "well")
    assert rail_scan.supply_of("xmacro.xcol3.wnl", wells) == ("VVDD", "block")
    assert rail_scan.supply_of("xmacro.xctrl.rbl_s1", wells) == ("VVDD", "block")
    assert rail_scan.supply_of("xmacro.xlogic.n58", wells) == ("VDDL", "block")
    assert rail_scan.supply_of("xmacro.xpwr.leak_gate", wells) == ("VDDL", "unknown")


def test_truncated_raw_fails():
    with pytest.raises(rail_scan.RawError, match="bytes against"):
        rail_scan.read_raw(CASES / "rails_truncated.raw")


def test_garbled_header_fails(tmp_path):
    text = (CASES / "rails_case.raw").read_bytes()
    missing = tmp_path / "no_binary.raw"
    missing.write_bytes(text.split(b"Binary:")[0])
    with pytest.raises(rail_scan.RawError, match="without a Binary"):
        rail_scan.read_raw(missing)
    wrong = tmp_path / "count.raw"
    wrong.write_bytes(text.replace(b"No. Variables: 18", b"No. Variables: 19", 1))
    with pytest.raises(rail_scan.RawError, match="variables listed"):
        rail_scan.read_raw(wrong)
    with pytest.raises(rail_scan.RawError, match="no raw file"):
        rail_scan.read_raw(tmp_path / "absent.raw")


def test_deck_saves_every_node_and_writes_the_raw_file():
    deck = rail_scan.scan_deck((ROOT / "benches" / "func.sp").read_text())
    assert "\n.save all\n" in deck
    assert f"\nrun\nset filetype=binary\nwrite {rail_scan.RAW}\n" in deck
    with pytest.raises(SystemExit, match="2 .save lines"):
        rail_scan.scan_deck(".save v(a)\n.save v(b)\n.control\nrun\n.endc\n")


def test_wells_from_binned_kit_models():
    listing = """
  2590 : m.xmacro.xctrl.xrdn_n.msky130_fd_pr__nfet_01v8 xmacro.xctrl.rdn xmacro.xctrl.rbl 0 0 xmacro.xctrl.xrdn_n:nshort_model l= 1.5e-01
  2688 : .model xmacro.xctrl.xrdn_n:nshort_model.24 nmos level=54 lmin=1.5e-7
  3225 : m.xmacro.xctrl.xrdn_p.msky130_fd_pr__pfet_01v8 xmacro.xctrl.rdn xmacro.xctrl.busy_b xmacro.xctrl.rdn_k vddl xmacro.xctrl.xrdn_p:pshort_model l= 1.0
  3403 : .model xmacro.xctrl.xrdn_p:pshort_model.44 pmos level=54 lmin=1e-6
  2990 : m.xbuffer_clk.x4.msky130_fd_pr__pfet_01v8_hvt vbench xbuffer_clk.a_27_47# clk vbench xbuffer_clk.x4:phighvt_model l= 0.15
"""
    wells, devices = rail_scan.read_wells(listing)
    assert devices == 2
    assert wells["xmacro.xctrl.rdn"] == {"vddl"}
    assert wells["clk"] == {"vbench"}
    assert "xmacro.xctrl.rbl" not in wells
    assert rail_scan.supply_of("clk", wells) == ("VDDL", "well")
