#!/usr/bin/env python3
"""Row decoder netlist writer."""
import sys
from pathlib import Path

ROWS = 16

# Device sizes (um) of one row, with the reason for each
SIZES = {
    # ACT and RD, ACT and WR, once for all rows
    # With ACT in every row's two selects, ACT, RD and WR drew 330 fC a cycle at tt.
    "mode_n": 1.0,
    "mode_p": 0.42,
    "mode_drive_n": 1.0,    # 17 select inputs with the replica row, about 24 um of gate
    "mode_drive_p": 2.0,
    # select gates at VDDL: NAND3 of the gated mode, PA and PB
    "nand_n": 0.5,      # 1.8 V gate drive into about 12 fF, so a 3-high stack of 0.5 um is fast
    "nand_p": 0.42,
    "srd_n": 0.42,      # SRD inverter drives the EN pull-down and one EN pull-up
    "srd_p": 1.0,
    # EN at VVDD: EN = not(SRD or (RD and WL))
    "en_n_srd": 2.0,    # 1.8 V gate, EN falls in about 0.2 ns
    "en_n_hold": 0.5,   # RD and WL in series keep EN low while WL is still high, against leakage only
    "en_p_rd": 0.5,     # holds EN high through a write, against leakage and coupling only
    "en_p_srd": 2.0,    # completes the EN rise to VVDD after a read
    "en_p_wl": 2.0,
    "en_n_up": 3.0,     # 1.8 V gates lift EN after a read, where two 0.85 V pfets took 30 ns
    # WL-low sense at VDDL, ratioed while WL is high, static only inside an access
    "wll_p": 0.42,
    "wll_n": 2.0,
    # WL gate at VDDL: WLG = SWR or (SRD and not EN)
    "wlg_p_wr": 1.0,
    "wlg_p_srd": 1.0,
    "wlg_p_en": 0.42,   # |VGS| is only 0.86 to 1.04 V while EN is high, so the NMOS below wins
    "wlg_n_wr": 2.0,
    "wlg_n_srd": 1.0,
    "wlg_n_en": 2.0,    # holds WLG near 0 against the EN pfet until EN falls
    # pulls WLG low once the replica bitline has tripped, against the series pfets; WLG sits at VSS
    # outside an access, so the short channel leaks nothing in retention
    "wlg_n_stop": (0.5, 0.15),
    "wlgb_n": 1.0,
    "wlgb_p": 1.0,
    # WL driver at VVDD
    "wl_n_up": 6.0,     # an nfet with a 1.8 V gate lifts WL far faster than a 0.85 V pfet
    "wl_p_up": 4.0,     # completes the swing to VVDD
    "wl_n_down": 3.0,
    "wl_n_stop": 0.42,  # a 1.8 V gate starts the WL fall while WLG and WLG_B are still turning
}

# The replica row rises in every read and every write. As a full copy of a row it drew about
# 0.35 pJ a cycle at tt, so it is a quarter of a row, and apurel_ctrl gives RWL and REN a
# quarter of a row's loads.
REPLICA_SCALE = 0.25
MIN_WIDTH = 0.42


def scaled(size):
    """A row's device scaled for the replica row, no narrower than the kit allows."""
    if isinstance(size, tuple):
        return (scaled(size[0]), size[1])
    return max(MIN_WIDTH, round(size * REPLICA_SCALE, 2))


REPLICA_SIZES = {name: scaled(size) for name, size in SIZES.items()}
REPLICA_SIZES.update({
    # longer where the smallest width would outrun a row's stage into a quarter of its load
    "nand_n": (0.42, 0.35),
    "nand_p": (0.42, 0.35),
    "srd_p": (0.42, 0.35),
    "wlg_p_srd": (0.42, 0.33),
    "wlg_p_en": (0.42, 0.33),
    # ratioed against the series pfets at the smallest width, as in a row
    "wlg_n_wr": 1.0,
    "wlg_n_en": 1.0,
    # RWL rises in every write, so the sense keeps a row's ratio at half a row's static current
    "wll_p": (0.42, 0.5),
    "wll_n": 1.0,
    # RWLG_B also carries the detector pfet's gate in apurel_ctrl
    "wlgb_n": 1.0,
    "wlgb_p": 1.0,
})


# VDDL-side devices are 0.25 um long: at ff, 70 C and 1.89 V an off pfet_01v8 of 0.15 um
# leaks about 27 nA/um, and the 16 rows leaked 0.8 uA in retention
VDDL_LENGTH = 0.25


def mos(name, drain, gate, source, bulk, kind, width, length=None):
    """One kit MOS line with junction areas and perimeters of a single finger."""
    if isinstance(width, tuple):
        width, length = width
    model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}[kind]
    if length is None:
        length = VDDL_LENGTH if "VDDL" in (drain, source, bulk) or name.startswith(VDDL_GROUPS) else 0.15
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g} nf=1")


# groups whose every device sits at VDDL, NMOS included
VDDL_GROUPS = ("srd", "swr", "wlg", "wll", "mode")


def nand(prefix, out, inputs, s, n="nand_n", p="nand_p"):
    """NAND at VDDL; the first input sits next to the output."""
    lines, node = [], out
    for i, name in enumerate(inputs):
        below = "VSS" if i == len(inputs) - 1 else f"{prefix}_x{i}"
        lines.append(mos(f"{prefix}_n{i}", node, name, below, "VSS", "n", s[n]))
        node = below
    for i, name in enumerate(inputs):
        lines.append(mos(f"{prefix}_p{i}", out, name, "VDDL", "VDDL", "p", s[p]))
    return lines


def mode_lines():
    """ACT gated with RD and with WR, so that only one select line of each row moves."""
    s = SIZES
    lines = ["* ACT gated with the mode"]
    for mode in ("RD", "WR"):
        gated = f"mode_act{mode.lower()}"
        lines += nand(f"mode_{mode.lower()}", f"{gated}_b", ["ACT", mode], s, "mode_n", "mode_p")
        lines += [
            mos(f"mode_{mode.lower()}_dn", gated, f"{gated}_b", "VSS", "VSS", "n", s["mode_drive_n"]),
            mos(f"mode_{mode.lower()}_dp", gated, f"{gated}_b", "VDDL", "VDDL", "p", s["mode_drive_p"]),
        ]
    return lines


def row_lines(r, pa=None, pb=None, wl=None, en=None, wll=None, wlg_b=None, s=SIZES):
    """One row; the replica row passes its own selects, port names and sizes."""
    pa = pa or f"PA{r % 4}"
    pb = pb or f"PB{r // 4}"
    srd_b, srd, swr_b = f"srd_b{r}", f"srd{r}", f"swr_b{r}"
    wlg, wlg_b = f"wlg{r}", wlg_b or f"wlg_b{r}"
    en, wl, wll = en or f"EN{r}", wl or f"WL{r}", wll or f"wll{r}"
    lines = [f"* row {r}: {pa} and {pb}"]

    # select the row for a read or a write
    lines += nand(f"srd{r}", srd_b, ["mode_actrd", pa, pb], s)
    lines += nand(f"swr{r}", swr_b, ["mode_actwr", pa, pb], s)
    lines += [
        mos(f"srd_n{r}", srd, srd_b, "VSS", "VSS", "n", s["srd_n"]),
        mos(f"srd_p{r}", srd, srd_b, "VDDL", "VDDL", "p", s["srd_p"]),
    ]

    # pull EN low in a read of this row and hold it low until WL is low
    lines += [
        mos(f"en_n_srd{r}", en, srd, "VSS", "VSS", "n", s["en_n_srd"]),
        mos(f"en_n_rd{r}", en, "RD", f"en_m{r}", "VSS", "n", s["en_n_hold"]),
        mos(f"en_n_wl{r}", f"en_m{r}", wl, "VSS", "VSS", "n", s["en_n_hold"]),
        mos(f"en_p_rd{r}", en, "RD", "VVDD", "VVDD", "p", s["en_p_rd"]),
        mos(f"en_p_srd{r}", f"en_k{r}", srd, "VVDD", "VVDD", "p", s["en_p_srd"]),
        mos(f"en_p_wl{r}", en, wl, f"en_k{r}", "VVDD", "p", s["en_p_wl"]),
        mos(f"en_n_up_srd{r}", "VVDD", srd_b, f"en_u{r}", "VSS", "n", s["en_n_up"]),
        mos(f"en_n_up_wl{r}", f"en_u{r}", wll, en, "VSS", "n", s["en_n_up"]),
    ]

    # sense WL low for the EN restore
    lines += [
        mos(f"wll_p{r}", wll, wl, "VDDL", "VDDL", "p", s["wll_p"]),
        mos(f"wll_n{r}", wll, wl, "VSS", "VSS", "n", s["wll_n"]),
    ]

    # open WL in a write, or in a read only through the pfet that a low EN turns on
    lines += [
        mos(f"wlg_p_wr{r}", wlg, swr_b, "VDDL", "VDDL", "p", s["wlg_p_wr"]),
        mos(f"wlg_p_srd{r}", f"wlg_k{r}", srd_b, "VDDL", "VDDL", "p", s["wlg_p_srd"]),
        mos(f"wlg_p_en{r}", wlg, en, f"wlg_k{r}", "VDDL", "p", s["wlg_p_en"]),
        mos(f"wlg_n_wr{r}", wlg, swr_b, f"wlg_m{r}", "VSS", "n", s["wlg_n_wr"]),
        mos(f"wlg_n_srd{r}", f"wlg_m{r}", srd_b, "VSS", "VSS", "n", s["wlg_n_srd"]),
        mos(f"wlg_n_en{r}", f"wlg_m{r}", en, "VSS", "VSS", "n", s["wlg_n_en"]),
        mos(f"wlg_n_stop{r}", wlg, "STOP", "VSS", "VSS", "n", s["wlg_n_stop"]),
        mos(f"wlgb_n{r}", wlg_b, wlg, "VSS", "VSS", "n", s["wlgb_n"]),
        mos(f"wlgb_p{r}", wlg_b, wlg, "VDDL", "VDDL", "p", s["wlgb_p"]),
    ]

    # drive WL
    lines += [
        mos(f"wl_n_up{r}", "VVDD", wlg, wl, "VSS", "n", s["wl_n_up"]),
        mos(f"wl_p_up{r}", wl, wlg_b, "VVDD", "VVDD", "p", s["wl_p_up"]),
        mos(f"wl_n_down{r}", wl, wlg_b, "VSS", "VSS", "n", s["wl_n_down"]),
        mos(f"wl_n_stop{r}", wl, "STOP", "VSS", "VSS", "n", s["wl_n_stop"]),
    ]
    return lines


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "cells/apurel_rowdec.spice")
    ports = ([f"PA{i}" for i in range(4)] + [f"PB{i}" for i in range(4)] + ["ACT", "RD", "WR", "STOP"]
             + [f"WL{r}" for r in range(ROWS)] + [f"EN{r}" for r in range(ROWS)]
             + ["RWL", "REN", "RWLL", "RWLG_B", "VVDD", "VDDL", "VSS"])
    text = ["* Apurel row decoder",
            "* Generated by scripts/make_rowdec.py; edit the script, not this file.",
            "* The select logic runs at VDDL and only WL and EN swing at VVDD, because a 0.85 V pfet is too weak at 0 C.",
            "* ACT, RD, WR, STOP, PA and PB are 1.8 V signals from the logic and the control block.",
            f".subckt apurel_rowdec {' '.join(ports)}"]
    text += mode_lines()
    for r in range(ROWS):
        print(f"make_rowdec: row {r}")
        text += row_lines(r)

    # Copy a row for the replica, so that RWL rises with the addressed WL
    print("make_rowdec: replica row")
    text += ["* replica row, selected by the mode alone"]
    text += row_lines("_replica", pa="VDDL", pb="VDDL", wl="RWL", en="REN", wll="RWLL", wlg_b="RWLG_B",
                      s=REPLICA_SIZES)
    text += [".ends apurel_rowdec", ""]
    out.write_text("\n".join(text))
    print(f"make_rowdec: wrote {out} ({ROWS} rows)")


if __name__ == "__main__":
    main()
