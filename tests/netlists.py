import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def kit_inverter():
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return re.search(r"(?ms)^\.subckt sg13g2_inv_1 .*?^\.ends", library.read_text())[0] + "\n"


def schematic_netlist(cell, keeper_cut=None):
    """The hand-written CDL as an ngspice subcircuit, whose PSP devices are subcircuits; keeper_cut maps devices
    whose gates go to a supply to that supply, and renames the cell CELL_twin."""
    lines = []
    for line in (ROOT / "cells" / cell / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "M":
            if keeper_cut and words[0] in keeper_cut:
                words[2] = keeper_cut[words[0]]
            words[0] = "X" + words[0]
        if keeper_cut and words and words[0] == ".SUBCKT":
            words[1] += "_twin"
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"
