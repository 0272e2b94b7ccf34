import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gudrel import coupling
from gudrel.coupling import CouplingError, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coupling"
CELLS = CASES / "cells"


def femtofarads(pick):
    return pick[0], pick[1], pick[2] * 1e15


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text, f"the edit no longer fits {case}"
    copy = tmp_path / case
    copy.write_text(text.replace(old, new))
    return copy


def copied_cells(tmp_path, cell, old=None, new=""):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    if old is not None:
        schematic = folder / cell / f"{cell}.cdl"
        text = schematic.read_text()
        assert old in text, f"the edit no longer fits {cell}.cdl"
        schematic.write_text(text.replace(old, new))
    return folder


# FIGURES
def test_sum_of_both_node_orders_matches_hand_sum():
    result = measure(CASES / "gu_dual.spice", CELLS)
    first, second, value = femtofarads(result.input_rail)
    assert (first, second) == ("B", "Y_N")
    assert value == pytest.approx(1.2843 + 0.2, abs=1e-6)


def test_input_pick_in_both_orders(tmp_path):
    result = measure(CASES / "gu_dual.spice", CELLS)
    assert result.input_rail[:2] == ("B", "Y_N")

    reversed_netlist = edited(tmp_path, "gu_dual.spice", "Cw0 A Y 9e-16", "Cw0 A Y 2e-15")
    first, second, value = femtofarads(measure(reversed_netlist, CELLS).input_rail)
    assert (first, second) == ("A", "Y")
    assert value == pytest.approx(2.0, abs=1e-6)


def test_supplies_and_ground_are_no_coupling():
    result = measure(CASES / "gu_dual.spice", CELLS)
    first, second, value = femtofarads(result.rails)
    assert (first, second) == ("Y", "Y_N")
    assert value == pytest.approx(1.1, abs=1e-6)


def test_pieces_count_as_their_net():
    result = measure(CASES / "gu_triple.spice", CELLS)
    first, second, value = femtofarads(result.rails)
    assert (first, second) == ("Y", "Y_N")
    assert value == pytest.approx(0.4 + 0.4, abs=1e-6)
    first, second, value = femtofarads(result.input_rail)
    assert (first, second) == ("A", "Z")
    assert value == pytest.approx(0.1, abs=1e-6)


def test_rail_pick_in_both_orders(tmp_path):
    netlist = edited(tmp_path, "gu_triple.spice", "Cw3 Y_N__label4xt0 Z__a_1442_96t0 6e-16",
                     "Cw3 Y_N__label4xt0 Z__a_1442_96t0 9e-16")
    first, second, value = femtofarads(measure(netlist, CELLS).rails)
    assert (first, second) == ("Y_N", "Z")
    assert value == pytest.approx(0.9, abs=1e-6)


def test_single_output_has_no_rail_pair():
    result = measure(CASES / "gu_single.spice", CELLS)
    assert result.rails is None
    first, second, value = femtofarads(result.input_rail)
    assert (first, second) == ("B", "Q")
    assert value == pytest.approx(0.038, abs=1e-6)


@pytest.mark.parametrize("text, farads", [
    ("2.836e-17", 2.836e-17), ("1.2843E-15", 1.2843e-15), ("7", 7.0), (".5f", 0.5e-15), ("0.05p", 0.05e-12),
    ("3n", 3e-9), ("4U", 4e-6), ("5m", 5e-3), ("1e1f", 10e-15),
])
def test_value_suffixes(text, farads):
    assert coupling.farads(text, "case") == pytest.approx(farads, rel=1e-12, abs=0)


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("value", ["1.2843fF", "1.2.843e-15", "-1.2843e-15", "2meg", "1.2843x-15", "fF"])
def test_garbled_value_fails(tmp_path, value):
    netlist = edited(tmp_path, "gu_dual.spice", "Cw2 B Y_N 1.2843e-15", f"Cw2 B Y_N {value}")
    with pytest.raises(CouplingError, match="cannot read the capacitance"):
        measure(netlist, CELLS)


@pytest.mark.parametrize("line", ["Cw5 Y Y_N VSS 1.1e-15", "Cw5 Y 1.1e-15", "Cw5 Y Y_N"])
def test_capacitor_without_two_nodes_and_a_value_fails(tmp_path, line):
    netlist = edited(tmp_path, "gu_dual.spice", "Cw5 Y Y_N 1.1e-15", line)
    with pytest.raises(CouplingError, match="exactly two nodes and a value"):
        measure(netlist, CELLS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError, match="is missing"):
        measure(tmp_path / "gu_dual.spice", CELLS)


def test_truncated_netlist_fails(tmp_path):
    netlist = edited(tmp_path, "gu_dual.spice", ".ends gu_dual\n", "")
    with pytest.raises(CouplingError, match="no .ends"):
        measure(netlist, CELLS)


def test_netlist_without_subckt_fails(tmp_path):
    netlist = edited(tmp_path, "gu_dual.spice", ".subckt gu_dual PRE A A_N B B_N Y Y_N VDD VSS\n", "")
    with pytest.raises(CouplingError, match="no .subckt"):
        measure(netlist, CELLS)


def test_netlist_without_capacitors_fails(tmp_path):
    text = (CASES / "gu_single.spice").read_text()
    netlist = tmp_path / "gu_single.spice"
    netlist.write_text("".join(line for line in text.splitlines(True) if not line.startswith("Cw")))
    with pytest.raises(CouplingError, match="no wiring capacitor"):
        measure(netlist, CELLS)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CouplingError, match="is missing"):
        measure(CASES / "gu_dual.spice", tmp_path)


def test_schematic_without_pininfo_fails(tmp_path):
    cells = copied_cells(tmp_path, "gu_dual", "*.PININFO PRE:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B\n")
    with pytest.raises(CouplingError, match="no \\*.PININFO"):
        measure(CASES / "gu_dual.spice", cells)


def test_port_missing_from_schematic_fails(tmp_path):
    netlist = edited(tmp_path, "gu_dual.spice", "Y_N VDD VSS", "Y_N EN VDD VSS")
    with pytest.raises(CouplingError, match="netlist port EN is not in the PININFO"):
        measure(netlist, CELLS)


def test_pin_missing_from_netlist_fails(tmp_path):
    netlist = edited(tmp_path, "gu_dual.spice", ".subckt gu_dual PRE A", ".subckt gu_dual A")
    with pytest.raises(CouplingError, match="PININFO pin PRE"):
        measure(netlist, CELLS)


def test_unknown_pin_direction_fails(tmp_path):
    cells = copied_cells(tmp_path, "gu_single", "Q:O", "Q:X")
    with pytest.raises(CouplingError, match="unknown pin direction"):
        measure(CASES / "gu_single.spice", cells)


# COMMAND LINE
def command(*words, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gudrel.coupling", *map(str, words)], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_prints_table_and_json(tmp_path):
    figures = tmp_path / "coupling.json"
    done = command(CASES / "gu_dual.spice", CASES / "gu_single.spice", "--cells", CELLS, "--json", figures,
                   folder=tmp_path)
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines()]
    assert rows[1] == ["gu_dual", "Y-Y_N", "1.100", "B-Y_N", "1.484"]
    assert rows[2] == ["gu_single", "n/a", "n/a", "B-Q", "0.038"]
    written = json.loads(figures.read_text())
    assert written["gu_dual"]["input_to_rail"] == {"nets": ["B", "Y_N"], "fF": pytest.approx(1.4843, abs=1e-6)}
    assert written["gu_single"]["rails"] is None


def test_command_fails_on_missing_netlist(tmp_path):
    figures = tmp_path / "coupling.json"
    done = command(CASES / "gu_dual.spice", tmp_path / "gu_absent.spice", "--cells", CELLS, "--json", figures,
                   folder=tmp_path)
    assert done.returncode != 0
    assert "gu_absent.spice is missing" in done.stderr
    assert done.stdout == ""
    assert not figures.exists()
