"""Kit cells simulated from their layouts"""

import glob
import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = "signoff/kit_cells.toml"
LOGIC = ROOT / "build/logic/apurel_logic.spice"
CONFIGS = ["signoff/apurel.toml", "benches/crossings.toml"] + sorted(
    str(pathlib.Path(path).relative_to(ROOT)) for path in glob.glob(str(ROOT / "benches/blocks/*.toml")))
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+$")


def instantiated(path):
    """Kit cells named at the end of an instance line of a netlist or deck."""
    cells = set()
    for line in path.read_text().splitlines():
        if line[:1].upper() == "X":
            match = KIT_CELL.search(line.strip())
            if match:
                cells.add(match.group(0))
    return cells


def load(name):
    with open(ROOT / name, "rb") as handle:
        return tomllib.load(handle)


def includes(config):
    found = config.get("include", [])
    return [found] if isinstance(found, str) else found


def used_by(config):
    """Kit cells that the decks of a configuration simulate, through the logic netlist too."""
    used = set()
    for bench in config.get("bench", []):
        if "deck" not in bench:
            continue
        deck = ROOT / bench["deck"]
        used |= instantiated(deck)
        if "build/logic/apurel_logic.spice" in deck.read_text():
            if not LOGIC.is_file():
                pytest.fail(f"{LOGIC} is missing; run make logic first")
            used |= instantiated(LOGIC)
    return used


def listed():
    return {cell["name"] for cell in load(KIT_CELLS)["cell"] if cell.get("parasitics") == "c"}


def test_sign_off_list_is_exact():
    # List every kit cell of the logic and of the sign-off decks, and no other
    used = used_by(load("signoff/apurel.toml"))
    assert KIT_CELLS in includes(load("signoff/apurel.toml"))
    assert "sky130_fd_sc_hd__dfrtp_1" in used
    assert used - listed() == set(), "kit cells simulated without their layout"
    assert listed() - used == set(), "cells listed that nothing instantiates"


@pytest.mark.parametrize("name", CONFIGS)
def test_every_configuration_extracts_its_kit_cells(name):
    config = load(name)
    used = used_by(config)
    if used:
        assert KIT_CELLS in includes(config)
        assert used - listed() == set(), "kit cells simulated without their layout"


def test_listed_cells_take_the_kit_layout():
    # Keep the project's own schematic folder away from the kit cells
    for cell in load(KIT_CELLS)["cell"]:
        assert cell["name"].startswith("sky130_fd_sc_hd__")
        assert cell.get("schematic") == ""


def test_instance_parser(tmp_path):
    netlist = tmp_path / "case.sp"
    netlist.write_text("* case\nXa a b VSS VSS VDDL VDDL y sky130_fd_sc_hd__nand2_1\n"
                       "Cwire_y y VSS 1f\nxb y VSS VSS VDDL VDDL z sky130_fd_sc_hd__inv_2\n"
                       "Xc y z own_cell\n* Xd a sky130_fd_sc_hd__buf_2\n")
    assert instantiated(netlist) == {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_2"}
