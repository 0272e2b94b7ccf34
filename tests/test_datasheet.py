import json
import re
import shutil
from pathlib import Path

import pytest

from gudrel import datasheet, liberty
from gudrel.char import kit, runner, spec, writer
from gudrel.char.groups import arc_key
from gudrel.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
LEF = ROOT / "lef"
CELLS = list(spec.CELLS)
CORNERS = ("typ", "slow")


# SYNTHETIC LIBERTY
# Every entry of every table differs, so a figure read from the wrong position, arc or corner is seen.
def cell_figures(cell, shift):
    arcs = {}
    for number, arc in enumerate(cell.arcs()):
        arcs[arc] = [[{"delay": shift + 0.1 + 0.01 * number + 0.002 * slew + 0.0003 * load,
                       "slew": shift + 0.05 + 0.01 * number + 0.002 * slew + 0.0003 * load,
                       "energy": shift / 100 + 0.001 + 0.0001 * number + 0.00002 * slew + 0.000003 * load}
                      for load in range(len(spec.LOADS))] for slew in range(len(spec.SLEWS))]
    capacitance = {pin: (0.001 + 0.0001 * number + shift / 1000, 0.0012 + 0.0001 * number + shift / 1000)
                   for number, pin in enumerate(cell.inputs)}
    leakage = [(state.when, 100 + 10 * number + 1000 * shift) for number, state in enumerate(cell.leakage)]
    constraints = {(item.kind, item.pin): [[0.01 * number + 0.001 * pre + 0.0001 * data + shift / 10
                                            for data in range(3)] for pre in range(3)]
                   for number, item in enumerate(cell.constraints)}
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage, "constraints": constraints}


def write_libraries(folder, names=CELLS):
    paths = []
    for shift, corner in ((0.0, "typ"), (0.5, "slow")):
        cells = [(spec.cell(name), cell_figures(spec.cell(name), shift), writer.area(LEF / f"{name}.lef"))
                 for name in names]
        path = Path(folder) / f"{spec.CORNERS[corner].library}.lib"
        path.write_text(writer.library(spec.CORNERS[corner], cells))
        paths.append(path)
    return paths


# SYNTHETIC KIT RECORDS
def kit_records(names, slower_side):
    """Records as the grid and leakage groups write them; the vectors whose side pin is at slower_side are
    0.05 ns slower."""
    records = {}
    for corner_number, corner in enumerate(CORNERS):
        for name in names:
            plan = kit.cell(name)
            for vector in plan.vectors:
                job = runner.Job("grid", name, corner, vector.name, Path("unused"), CASES / f"{name}.spice")
                pin = vector.name[0].upper()
                found = {}
                for slew in range(len(spec.SLEWS)):
                    for load in range(len(spec.LOADS)):
                        arcs = {}
                        for step in vector.steps:
                            for arc in step.arcs:
                                late = 0.05 if vector.name[-1] == slower_side else 0.0
                                base = 0.2 + corner_number + late + 0.002 * slew + 0.0003 * load
                                arcs[arc_key(arc)] = {
                                    "delay": base + (0.01 if arc.edge == "rise" else 0.0),
                                    "slew": base / 2, "energy": base / 100}
                        charges = {f"{pin}:rise": [0.004 + 0.001 * corner_number],
                                   f"{pin}:fall": [0.005 + 0.001 * corner_number]}
                        found[(slew, load)] = {"status": "ok", "arcs": arcs, "charges": charges}
                records[job] = found
            job = runner.Job("leakage", name, corner, "leakage", Path("unused"), CASES / f"{name}.spice")
            records[job] = {(index,): {"status": "ok", "when": state.when, "power": 100.0 + index + 50 * corner_number}
                            for index, state in enumerate(plan.leakage)}
    return records


def write_kit(folder, slower_side="1"):
    figures = kit.figures(list(kit.CELLS), list(CORNERS), CASES, kit_records(list(kit.CELLS), slower_side))
    path = Path(folder) / "kit.json"
    path.write_text(json.dumps(figures))
    return path, figures


def generate(tmp_path, libraries=None, names=CELLS, kit_path=None, lef=LEF, extracted=CASES):
    if libraries is None:
        libraries = write_libraries(tmp_path)
    if kit_path is None:
        kit_path, _ = write_kit(tmp_path)
    out = tmp_path / "pages"
    datasheet.generate(names, libraries, lef, extracted, ROOT / "cells", kit_path, kit.kit_lef(), out)
    return out


def rows_after(text, heading):
    """Rows of the first table after a heading, each a dict by column name."""
    lines = text.splitlines()
    start = lines.index(heading)
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip("|").split("|")])
        elif table:
            break
    header, _, *body = table
    return [dict(zip(header, row)) for row in body]


def shown(value):
    return float(f"{value:.4g}")


# KIT PLANS
@pytest.mark.parametrize("name", list(kit.CELLS))
def test_kit_vectors_follow_the_function(name):
    plan = kit.cell(name)
    output = plan.outputs[0]
    inverted = name == "sg13g2_xnor2_1"

    def out(levels):
        return (levels["A"] ^ levels["B"]) ^ int(inverted)

    seen = {}
    for vector in plan.vectors:
        levels = dict(vector.start)
        for step in vector.steps:
            before = out(levels)
            levels.update(step.levels)
            after = out(levels)
            assert before != after
            for arc in step.arcs:
                assert arc.edge == ("rise" if after else "fall")
                seen.setdefault(arc_key(arc), set()).add(levels["B" if arc.pin == "A" else "A"])
    assert set(seen) == {f"{pin}>{output}>{edge}" for pin in "AB" for edge in ("rise", "fall")}
    assert all(sides == {0, 1} for sides in seen.values())
    for state in plan.leakage:
        assert (output in state.when.split("&")) == bool(out(state.start))


@pytest.mark.parametrize("slower_side", ["0", "1"])
def test_kit_takes_the_slower_side_state(tmp_path, slower_side):
    _, figures = write_kit(tmp_path, slower_side)
    delay = figures["cells"]["sg13g2_xor2_1"]["corners"]["typ"]["arcs"]["A>X>rise"]["delay"][2][2]
    assert delay == pytest.approx(0.2 + 0.05 + 0.01 + 0.004 + 0.0006)


def test_kit_needs_its_netlist(tmp_path, capsys):
    assert kit.main(["--corner", "typ", "--extracted", str(tmp_path), "--out", str(tmp_path / "kit.json"),
                     "sg13g2_xor2_1"]) == 1
    assert "sg13g2_xor2_1.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "kit.json").exists()


def test_kit_netlist_with_other_ports_fails(tmp_path, capsys):
    text = (CASES / "sg13g2_xor2_1.spice").read_text().replace("X A B VDD VSS", "Z A B VDD VSS")
    (tmp_path / "sg13g2_xor2_1.spice").write_text(text)
    assert kit.main(["--corner", "typ", "--extracted", str(tmp_path), "--out", str(tmp_path / "kit.json"),
                     "sg13g2_xor2_1"]) == 1
    assert "not A B VDD VSS X" in capsys.readouterr().err


def test_kit_area_from_its_own_macro():
    assert kit.macro_area(kit.kit_lef(), "sg13g2_xor2_1") == (pytest.approx(3.84 * 3.78), [3.84, 3.78])
    with pytest.raises(kit.KitError, match="no MACRO nokit_xor2"):
        kit.macro_area(kit.kit_lef(), "nokit_xor2")


# PAGES
def test_every_page_is_written_and_names_its_generator(tmp_path):
    out = generate(tmp_path)
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.md" for name in CELLS)
    for name in CELLS:
        text = (out / f"{name}.md").read_text()
        assert text.startswith("<!-- Generated by python -m gudrel.datasheet")
        assert f"# {name}\n" in text
        for heading in ("## Function", "## Pins", "## Area", "## Timing", "## Leakage"):
            assert heading in text
        assert ("## Beside the kit XOR2 and XNOR2" in text) == (name in datasheet.DYNAMIC)
        assert ("## Setup and hold" in text) == (name in datasheet.DYNAMIC)


def test_delay_on_the_page_is_the_liberty_entry(tmp_path):
    libraries = write_libraries(tmp_path)
    text = (generate(tmp_path, libraries) / "gu_c2_x1.md").read_text()
    row = next(row for row in rows_after(text, "### FO4 point") if row["Arc"] == "B to Q" and row["Output edge"] == "fall")
    for path, corner in zip(libraries, CORNERS):
        cell = liberty.read(path).child("cell", "gu_c2_x1")
        timing = next(group for group in cell.child("pin", "Q").children("timing") if group.value("related_pin") == "B")
        table = timing.child("cell_fall").table
        entry = table.entry((table.indices[0].index(0.08), table.indices[1].index(0.012)))
        assert float(row[f"Delay {corner} (ns)"]) == shown(entry)
    assert float(row["Delay slow (ns)"]) != float(row["Delay typ (ns)"])


def test_setup_and_leakage_on_the_page_are_the_liberty_entries(tmp_path):
    libraries = write_libraries(tmp_path)
    text = (generate(tmp_path, libraries) / "gu_tgedcvsl_xor2.md").read_text()
    cell = liberty.read(libraries[0]).child("cell", "gu_tgedcvsl_xor2")
    setup = next(row for row in rows_after(text, "## Setup and hold") if row["Pin"] == "B_N" and row["Check to PRE rising"] == "setup")
    timing = next(group for group in cell.child("pin", "B_N").children("timing") if group.value("timing_type") == "setup_rising")
    assert float(setup["typ (ns)"]) == shown(timing.child("rise_constraint").table.entry((1, 1)))
    leakage = rows_after(text, "## Leakage")
    group = cell.children("leakage_power")[2]
    row = next(row for row in leakage if row["State"] == f"`{group.value('when')}`")
    assert float(row["typ (pW)"]) == shown(float(group.value("value")))
    assert float(leakage[-1]["typ (pW)"]) == shown(float(cell.value("cell_leakage_power")))


def test_kit_figure_on_the_page_is_its_record(tmp_path):
    kit_path, figures = write_kit(tmp_path)
    text = (generate(tmp_path, kit_path=kit_path) / "gu_dcvsl_xor2.md").read_text()
    row = next(row for row in rows_after(text, "### Kit arcs at the light point")
               if row["Cell"] == "sg13g2_xnor2_1" and row["Arc"] == "B to Y" and row["Output edge"] == "rise")
    tables = figures["cells"]["sg13g2_xnor2_1"]["corners"]["slow"]["arcs"]["B>Y>rise"]
    assert float(row["Delay slow (ns)"]) == shown(tables["delay"][1][1])
    assert float(row["Transition slow (ns)"]) == shown(tables["slew"][1][1])


def test_coupling_on_the_page(tmp_path):
    text = (generate(tmp_path) / "gu_dcvsl_xor2.md").read_text()
    rows = rows_after(text, "## Extracted coupling")
    assert rows[0]["Nets"] == "Y to Y_N" and float(rows[0]["Capacitance (fF)"]) == 1.3
    assert rows[1]["Nets"] == "PRE to Y" and float(rows[1]["Capacitance (fF)"]) == 0.9


def test_function_rows_of_the_dynamic_gate(tmp_path):
    text = (generate(tmp_path) / "gu_dcvsl_xor2.md").read_text()
    rows = rows_after(text, "## Function")
    evaluated = {(row["A"], row["B"]): (row["Y"], row["Y_N"]) for row in rows if row["Phase"].startswith("evaluate, A")}
    assert evaluated == {("0", "0"): ("0", "1"), ("1", "1"): ("0", "1"), ("0", "1"): ("1", "0"), ("1", "0"): ("1", "0")}
    assert rows[-1]["Y"] == "holds"


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_in_both_orders(order):
    items = [(0.12, "A"), (0.15, "B")][::order]
    assert datasheet.greatest(items) == (0.15, "B")


@pytest.mark.parametrize("function, levels, expected", [
    ("!(PRE & ((A & B) | (A_N & B_N)))", {"PRE": 1, "A": 1, "B": 1, "A_N": 0, "B_N": 0}, 0),
    ("(A ^ B)", {"A": 1, "B": 0}, 1),
    ("A' + B", {"A": 1, "B": 0}, 0),
])
def test_function_values(function, levels, expected):
    assert datasheet.evaluate(function, levels) == expected


@pytest.mark.parametrize("function", ["(A & B", "A & C", "A B", "A &"])
def test_unread_function_fails(function):
    with pytest.raises(DatasheetError):
        datasheet.evaluate(function, {"A": 1, "B": 0})


# MISSING AND GARBLED INPUTS
def test_missing_liberty_fails(tmp_path, capsys):
    typ, _ = write_libraries(tmp_path)
    with pytest.raises(DatasheetError, match="is missing"):
        generate(tmp_path, [typ, tmp_path / "gudrel_slow_1p08V_125C.lib.absent"])
    assert datasheet.main(["--lib", str(typ), "--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out"),
                           "gu_c2_x1"]) == 1
    assert "none.lib is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_cell_absent_from_the_liberty_fails(tmp_path):
    libraries = write_libraries(tmp_path, [name for name in CELLS if name != "gu_cd2_x1"])
    with pytest.raises(DatasheetError, match="no single cell gu_cd2_x1"):
        generate(tmp_path, libraries)
    assert not (tmp_path / "pages").exists()


def test_missing_kit_netlist_fails(tmp_path):
    netlists = tmp_path / "netlists"
    shutil.copytree(CASES, netlists)
    figures = kit.figures(list(kit.CELLS), list(CORNERS), netlists, kit_records(list(kit.CELLS), "1"))
    kit_path = tmp_path / "kit.json"
    kit_path.write_text(json.dumps(figures))
    generate(tmp_path, kit_path=kit_path)
    (netlists / "sg13g2_xnor2_1.spice").unlink()
    with pytest.raises(DatasheetError, match="sg13g2_xnor2_1.spice of sg13g2_xnor2_1 is missing"):
        generate(tmp_path, kit_path=kit_path)


def test_changed_kit_netlist_fails(tmp_path):
    netlists = tmp_path / "netlists"
    shutil.copytree(CASES, netlists)
    figures = kit.figures(list(kit.CELLS), list(CORNERS), netlists, kit_records(list(kit.CELLS), "1"))
    kit_path = tmp_path / "kit.json"
    kit_path.write_text(json.dumps(figures))
    path = netlists / "sg13g2_xor2_1.spice"
    path.write_text(path.read_text().replace("0.1f", "0.2f"))
    with pytest.raises(DatasheetError, match="has changed"):
        generate(tmp_path, kit_path=kit_path)


def test_missing_kit_figures_fail(tmp_path):
    with pytest.raises(DatasheetError, match="kit figures .* are missing"):
        generate(tmp_path, kit_path=tmp_path / "absent.json")


def test_kit_figures_without_a_corner_fail(tmp_path):
    kit_path, figures = write_kit(tmp_path)
    del figures["cells"]["sg13g2_xor2_1"]["corners"]["slow"]
    kit_path.write_text(json.dumps(figures))
    with pytest.raises(DatasheetError, match="no slow corner for sg13g2_xor2_1"):
        generate(tmp_path, kit_path=kit_path)


def test_kit_figures_of_another_corner_fail(tmp_path):
    kit_path, figures = write_kit(tmp_path)
    figures["cells"]["sg13g2_xnor2_1"]["corners"]["typ"]["library"] = "gudrel_typ_1p32V_25C"
    kit_path.write_text(json.dumps(figures))
    with pytest.raises(DatasheetError, match="sg13g2_xnor2_1 at typ was not run at gudrel_typ_1p20V_25C"):
        generate(tmp_path, kit_path=kit_path)


def test_garbled_kit_figures_fail(tmp_path):
    kit_path, _ = write_kit(tmp_path)
    kit_path.write_text(kit_path.read_text()[:-40])
    with pytest.raises(DatasheetError, match="cannot be read"):
        generate(tmp_path, kit_path=kit_path)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(DatasheetError, match="coupling of gu_dcvsl_xor2: netlist .* is missing"):
        generate(tmp_path, extracted=tmp_path)


def test_area_other_than_the_lef_fails(tmp_path):
    lef = tmp_path / "lef"
    shutil.copytree(LEF, lef)
    path = lef / "gu_ac2p_x1.lef"
    text = path.read_text()
    size = re.search(r"SIZE ([\d.]+) BY", text)
    path.write_text(text.replace(size[0], f"SIZE {float(size[1]) + 0.48:g} BY"))
    with pytest.raises(DatasheetError, match="area of gu_ac2p_x1 is"):
        generate(tmp_path, lef=lef)


def test_area_one_digit_off_the_lef_fails(tmp_path):
    typ, slow = write_libraries(tmp_path)
    area = writer.area(LEF / "gu_c2_x1.lef")
    text = typ.read_text()
    assert f"area : {writer.number(area)};" in text
    typ.write_text(text.replace(f"area : {writer.number(area)};", f"area : {writer.number(area + 0.0001)};", 1))
    with pytest.raises(DatasheetError, match="area of gu_c2_x1 is"):
        generate(tmp_path, [typ, slow])


GARBLED = {
    "truncated": (lambda text: text[: text.rindex("}")], "cannot be read"),
    "word in a row": (lambda text: text.replace('"0.1', '"0.1x', 1), "cannot be read"),
    "unknown library": (lambda text: text.replace("library (gudrel_typ_1p20V_25C)", "library (nokit_typ)"),
                        "no corner of the characteriser"),
    "time in ps": (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "time_unit"),
    "no FO4 load": (lambda text: text.replace("0.004, 0.012, 0.03", "0.004, 0.013, 0.03"), "0.012 is not in the index"),
    "statetable row": (lambda text: text.replace('"L L : - : L', '"L L : - : Q', 1), "unknown level"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_liberty_fails(tmp_path, case):
    typ, slow = write_libraries(tmp_path)
    garble, message = GARBLED[case]
    text = typ.read_text()
    changed = garble(text)
    assert changed != text, "the garbling no longer fits the writer's output"
    typ.write_text(changed)
    with pytest.raises(DatasheetError, match=message):
        generate(tmp_path, [typ, slow])
    assert not (tmp_path / "pages").exists()


def test_two_files_of_one_corner_fail(tmp_path):
    typ, _ = write_libraries(tmp_path)
    with pytest.raises(DatasheetError, match="two Liberty files of one corner"):
        generate(tmp_path, [typ, typ])
