import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gudrel import coupling, liberty
from gudrel.char import kit, spec
from gudrel.char.writer import area as lef_area
from gudrel.liberty import LibertyError

GENERATOR = "python -m gudrel.datasheet"
FO4 = (0.08, 0.012)                   # kit FO4 load, about 12 fF
LIGHT = (0.03, 0.004)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}

DESCRIPTIONS = {
    "gu_c2_x1": (
        "Muller C-element. Q rises once A and B are both high and falls once both are low. While the inputs "
        "differ, a weak keeper holds Q."),
    "gu_ac2p_x1": (
        "Asymmetric C-element with A as the common input and P as a plus-only input. Q rises once A and P are "
        "both high and falls as soon as A falls, whatever P. With A high and P low, Q holds."),
    "gu_cd2_x1": (
        "Completion detector for two dual-rail bits (A, A_N and B, B_N). DONE rises once both bits are valid, "
        "one rail of each pair high, and falls once all four rails are back at spacer. In between it holds."),
    "gu_dcvsl_xor2": (
        "Dy-DCVSL XOR2 and XNOR2 on dual-rail inputs. With PRE low, Y and Y_N are precharged high. With PRE "
        "high the gate evaluates as the data arrive: Y falls on equal bits and Y_N on unequal ones, so "
        "Y = A xor B. The next stage takes the true rail of the XOR from an inverter on Y_N. Once a rail has "
        "fallen, the cross-coupled NMOS and the staticizers hold both rails until PRE falls, also while the "
        "inputs return to spacer."),
    "gu_tgedcvsl_xor2": (
        "TG-EDCVSL XOR2 and XNOR2 with the same ports and rails as gu_dcvsl_xor2. The transmission-gate tree "
        "is set by the code before evaluation, so the code must be valid on both pairs a setup time before "
        "PRE rises and must stay for the hold time after it. Liberty therefore gives it arcs from PRE only, "
        "with setup and hold of every data pin to PRE rising."),
}
DYNAMIC = ("gu_dcvsl_xor2", "gu_tgedcvsl_xor2")
KIT_CELLS = ("sg13g2_xor2_1", "sg13g2_xnor2_1")


class DatasheetError(Exception):
    pass


def number(value):
    return f"{value:.4g}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def shown_path(path):
    root = os.environ.get("PDK_ROOT")
    text = str(path)
    return "$PDK_ROOT" + text[len(root):] if root and text.startswith(root.rstrip("/") + "/") else text


# LIBERTY
@dataclass
class Library:
    path: Path
    corner: spec.Corner
    group: liberty.Group


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"Liberty file {path} is missing")
    try:
        group = liberty.read(path)
    except LibertyError as error:
        raise DatasheetError(f"Liberty file {path} cannot be read: {error}") from None
    corner = next((corner for corner in spec.CORNERS.values() if corner.library == group.name), None)
    if corner is None:
        raise DatasheetError(f"{path}: library {group.name} is no corner of the characteriser")
    for name, wanted in UNITS.items():
        if group.value(name) != wanted:
            raise DatasheetError(f"{path}: {name} is {group.value(name)!r}, not {wanted!r}")
    load_unit = [argument.lower() for argument in group.complex.get("capacitive_load_unit", [([], 0, [])])[0][0]]
    if load_unit != ["1", "pf"]:
        raise DatasheetError(f"{path}: capacitive_load_unit is {load_unit}, not (1, pf)")
    return Library(path, corner, group)


def cell_group(library, name):
    try:
        return library.group.child("cell", name)
    except LibertyError:
        raise DatasheetError(f"{library.path} holds no single cell {name}") from None


def value(group, name, where):
    text = group.value(name)
    if text is None:
        raise DatasheetError(f"{where}: {group.kind} ({group.name}) has no {name}")
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {name} {text!r} is not a number") from None


def child(group, kind, where, name=None):
    try:
        return group.child(kind, name)
    except LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None


def position(index, wanted, where):
    found = [place for place, item in enumerate(index) if abs(item - wanted) <= 1e-9 * max(1.0, abs(wanted))]
    if len(found) != 1:
        raise DatasheetError(f"{where}: {wanted:g} is not in the index {index}")
    return found[0]


def entry_at(group, point, where):
    """The table entry at (slew, load), which must be a point of the table's own indices."""
    table = group.table
    if table is None or len(table.indices) != 2:
        raise DatasheetError(f"{where}: {group.kind} is no two-dimensional table")
    return table.entry(tuple(position(index, wanted, f"{where} {group.kind}")
                             for index, wanted in zip(table.indices, point)))


def pins(cell, direction):
    return [pin for pin in cell.children("pin") if pin.value("direction") == direction]


def arcs(library, name):
    """{(pin, output, edge): {"delay", "slew", "energy"} at FO4 and LIGHT} of one cell."""
    cell = cell_group(library, name)
    where = f"{library.path} {name}"
    found = {}
    for output in pins(cell, "output"):
        powers = {group.value("related_pin"): group for group in output.children("internal_power")}
        for timing in output.children("timing"):
            if timing.value("timing_type", "combinational") != "combinational":
                continue
            pin = timing.value("related_pin")
            for edge in ("rise", "fall"):
                if not timing.has(f"cell_{edge}"):
                    continue
                if pin not in powers:
                    raise DatasheetError(f"{where}: arc {pin} to {output.name} has no internal_power")
                figures = {}
                for label, point in (("fo4", FO4), ("light", LIGHT)):
                    figures[label] = {
                        "delay": entry_at(child(timing, f"cell_{edge}", where), point, where),
                        "slew": entry_at(child(timing, f"{edge}_transition", where), point, where),
                        "energy": entry_at(child(powers[pin], f"{edge}_power", where), point, where)}
                found[(pin, output.name, edge)] = figures
    if not found:
        raise DatasheetError(f"{where}: no combinational arc")
    return found


def constraints(library, name):
    """{(pin, kind): (value, PRE slew, data slew)} at the centre of each constraint table."""
    cell = cell_group(library, name)
    where = f"{library.path} {name}"
    found = {}
    for pin in pins(cell, "input"):
        for timing in pin.children("timing"):
            kind = timing.value("timing_type", "")
            if kind not in ("setup_rising", "hold_rising"):
                continue
            table_name = "rise_constraint" if kind == "setup_rising" else "fall_constraint"
            table = child(timing, table_name, where).table
            if table is None or len(table.indices) != 2:
                raise DatasheetError(f"{where}: {table_name} of {pin.name} is no two-dimensional table")
            _, point, entry = table.middle()
            found[(pin.name, kind.split("_")[0])] = (entry, point[0], point[1])
    return found


def leakage(library, name):
    cell = cell_group(library, name)
    where = f"{library.path} {name}"
    states = []
    for group in cell.children("leakage_power"):
        when = group.value("when")
        if when is None:
            raise DatasheetError(f"{where}: a leakage_power has no when")
        states.append((when, value(group, "value", where)))
    if not states:
        raise DatasheetError(f"{where}: no leakage_power")
    return states, value(cell, "cell_leakage_power", where)


# FUNCTIONS
def evaluate(function, levels):
    """Value of a Liberty function (!, ', &, *, |, +, ^, parentheses) for the given pin levels."""
    items = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[!&*|+^()']|\S", function)
    place = 0

    def peek():
        return items[place] if place < len(items) else None

    def take():
        nonlocal place
        place += 1
        return items[place - 1]

    def either():
        result = exclusive()
        while peek() in ("|", "+"):
            take()
            result |= exclusive()
        return result

    def exclusive():
        result = both()
        while peek() == "^":
            take()
            result ^= both()
        return result

    def both():
        result = single()
        while peek() in ("&", "*"):
            take()
            result &= single()
        return result

    def single():
        item = take() if peek() is not None else None
        if item == "!":
            result = 1 - single()
        elif item == "(":
            result = either()
            closing = take() if peek() is not None else None
            if closing != ")":
                raise DatasheetError(f"function {function!r} has an unclosed parenthesis")
        elif item is not None and re.fullmatch(r"[A-Za-z_]\w*", item):
            if item not in levels:
                raise DatasheetError(f"function {function!r} names {item}, which is no input")
            result = levels[item]
        else:
            raise DatasheetError(f"function {function!r} cannot be read at {item!r}")
        while peek() == "'":
            take()
            result = 1 - result
        return result

    result = either()
    if peek() is not None:
        raise DatasheetError(f"function {function!r} cannot be read at {peek()!r}")
    return result


def statetable(library, name):
    """(inputs, rows) of a cell's statetable, each row (input levels, next state)."""
    cell = cell_group(library, name)
    where = f"{library.path} {name}"
    group = child(cell, "statetable", where)
    if len(group.names) != 2:
        raise DatasheetError(f"{where}: statetable needs its inputs and its state")
    inputs = group.names[0].split()
    rows = []
    for text in (group.value("table") or "").split(","):
        fields = [field.split() for field in text.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[2]) != 1:
            raise DatasheetError(f"{where}: statetable row {text.strip()!r} cannot be read")
        if any(level not in ("L", "H", "-") for level in fields[0]) or fields[2][0] not in ("L", "H", "N"):
            raise DatasheetError(f"{where}: statetable row {text.strip()!r} holds an unknown level")
        rows.append((fields[0], fields[2][0]))
    return inputs, rows


def state_rows(library, name):
    inputs, rows = statetable(library, name)
    cell = cell_group(library, name)
    outputs = [pin.name for pin in pins(cell, "output")]
    shown = {"L": "0", "H": "1", "-": "x", "N": "holds"}
    header = inputs + [f"{output} next" for output in outputs]
    body = [[shown[level] for level in levels] + [shown[state]] * len(outputs) for levels, state in rows]
    return markdown(header, body)


def dynamic_rows(library, name):
    cell = cell_group(library, name)
    where = f"{library.path} {name}"
    inputs = [pin.name for pin in pins(cell, "input")]
    outputs = {pin.name: pin.value("function") for pin in pins(cell, "output")}
    if set(inputs) != {"PRE", "A", "A_N", "B", "B_N"} or set(outputs) != {"Y", "Y_N"}:
        raise DatasheetError(f"{where}: the pins are not PRE A A_N B B_N to Y Y_N")
    if None in outputs.values():
        raise DatasheetError(f"{where}: an output has no function")
    order = ["PRE", "A", "A_N", "B", "B_N"]
    rows = []
    precharge = {pin: 0 for pin in order}
    values = [evaluate(outputs[output], precharge) for output in ("Y", "Y_N")]
    if values != [1, 1]:
        raise DatasheetError(f"{where}: the functions do not precharge both rails with PRE low")
    rows.append(["0", "x", "x", "x", "x", "1", "1", "precharge"])
    for a in (0, 1):
        for b in (0, 1):
            levels = {"PRE": 1, "A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}
            values = [evaluate(outputs[output], levels) for output in ("Y", "Y_N")]
            rows.append([str(levels[pin]) for pin in order] + [str(item) for item in values]
                        + [f"evaluate, A = {a}, B = {b}"])
    if name == "gu_dcvsl_xor2":
        rows.append(["1", "0", "0", "0", "0", "1", "1", "evaluate, data not yet arrived"])
    rows.append(["1", "0", "0", "0", "0", "holds", "holds", "inputs back at spacer after evaluation"])
    return markdown(["PRE", "A", "A_N", "B", "B_N", "Y", "Y_N", "Phase"], rows)


# KIT FIGURES
def read_kit(path, names, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"kit figures {path} are missing; `make datasheets` writes them")
    try:
        figures = json.loads(path.read_text())
        slews, loads, cells = figures["slews"], figures["loads"], figures["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"kit figures {path} cannot be read: {error}") from None
    for name in names:
        if name not in cells:
            raise DatasheetError(f"kit figures {path} hold no {name}")
        netlist = Path(cells[name]["netlist"])
        if not netlist.is_file():
            raise DatasheetError(f"kit netlist {netlist} of {name} is missing")
        if kit.digest(netlist) != cells[name]["sha256"]:
            raise DatasheetError(f"kit netlist {netlist} has changed since the kit figures were made")
        for corner in corners:
            if corner not in cells[name]["corners"]:
                raise DatasheetError(f"kit figures {path} hold no {corner} corner for {name}")
            if cells[name]["corners"][corner].get("library") != spec.CORNERS[corner].library:
                raise DatasheetError(f"kit figures {path}: {name} at {corner} was not run at "
                                     f"{spec.CORNERS[corner].library}")
    return figures


def kit_arcs(figures, name, corner):
    where = f"kit figures {name} {corner}"
    positions = {label: (position(figures["slews"], point[0], where), position(figures["loads"], point[1], where))
                 for label, point in (("fo4", FO4), ("light", LIGHT))}
    found = {}
    for key, tables in figures["cells"][name]["corners"][corner]["arcs"].items():
        pin, output, edge = key.split(">")
        found[(pin, output, edge)] = {
            label: {figure: tables[figure][slew][load] for figure in ("delay", "slew", "energy")}
            for label, (slew, load) in positions.items()}
    return found


# PAGE
def greatest(items):
    """(value, name) with the greatest value; the first wins a tie."""
    if not items:
        raise DatasheetError("no figure to choose from")
    best = items[0]
    for item in items[1:]:
        if item[0] > best[0]:
            best = item
    return best


def same_arcs(tables, where):
    first = list(tables[0])
    for table in tables[1:]:
        if set(table) != set(first):
            raise DatasheetError(f"{where}: the corners do not hold the same arcs")
    return first


def arc_tables(names_by_corner, corners, label, with_energy, cell_column=None):
    header = ([] if cell_column is None else ["Cell"]) + ["Arc", "Output edge"]
    for corner in corners:
        header += [f"Delay {corner} (ns)", f"Transition {corner} (ns)"]
        if with_energy:
            header.append(f"Energy {corner} (pJ)")
    rows = []
    for cell_name, tables in names_by_corner:
        for arc in same_arcs(tables, cell_name):
            pin, output, edge = arc
            row = ([] if cell_column is None else [cell_name]) + [f"{pin} to {output}", edge]
            for table in tables:
                figures = table[arc][label]
                row += [number(figures["delay"]), number(figures["slew"])]
                if with_energy:
                    row.append(number(figures["energy"]))
            rows.append(row)
    return markdown(header, rows)


def page(name, libraries, lef_folder, extracted, cells_folder, kit_figures, kit_path, kit_lef):
    corners = [library.corner.name for library in libraries]
    files = " and ".join(f"`{library.path}` ({library.corner.name})" for library in libraries)
    liberty_source = f"Liberty {files} from `make lib`"
    cells = [cell_group(library, name) for library in libraries]
    capacitance_point = (spec.SLEWS[spec.CAPACITANCE_POINT[0]], spec.LOADS[spec.CAPACITANCE_POINT[1]])
    lines = [f"<!-- Generated by {GENERATOR} from the Liberty, the LEF and signoff extract's netlists; do not edit. -->",
             f"# {name}", "", DESCRIPTIONS[name], ""]
    conditions = " and ".join(
        f"{library.corner.name} ({value(library.group, 'nom_voltage', library.path):g} V, "
        f"{value(library.group, 'nom_temperature', library.path):g} C)" for library in libraries)
    lines += [f"Figures are given at {conditions}, as the Liberty files state them. Times are in ns, "
              "capacitances in pF, energies in pJ and leakage in pW, the units of the Liberty.", ""]

    # FUNCTION
    lines += ["## Function", ""]
    if name in DYNAMIC:
        lines += dynamic_rows(libraries[0], name)
        lines += ["", f"Source: the functions of Y and Y_N in {liberty_source}. Those functions are "
                      "combinational and would raise both rails again at spacer, but the cell holds its result "
                      "until PRE falls, as the last row shows.", ""]
    else:
        lines += state_rows(libraries[0], name)
        lines += ["", f"Source: the statetable of {liberty_source}. An x is either level.", ""]

    # PINS
    rows = []
    for pin in cells[0].children("pin"):
        direction = pin.value("direction")
        row = [pin.name, direction]
        for library, cell in zip(libraries, cells):
            if direction == "input":
                row.append(number(value(child(cell, "pin", library.path, pin.name), "capacitance", library.path)))
            else:
                row.append("")
        rows.append(row)
    lines += ["## Pins", "", *markdown(["Pin", "Direction"] + [f"Capacitance {corner} (pF)" for corner in corners], rows),
              "", f"Source: {liberty_source}. Each capacitance is the mean of the rise and fall capacitance, "
                  f"taken at slew {capacitance_point[0]:g} ns and load {capacitance_point[1]:g} pF.", ""]

    # AREA
    lef = Path(lef_folder) / f"{name}.lef"
    if not lef.is_file():
        raise DatasheetError(f"LEF {lef} is missing")
    try:
        drawn = lef_area(lef)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    areas = [value(cell, "area", library.path) for library, cell in zip(libraries, cells)]
    for library, area in zip(libraries, areas):
        if abs(area - drawn) > 1e-6:
            raise DatasheetError(f"{library.path}: area of {name} is {area:g}, but {lef} gives {drawn:g}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.M)
    lines += ["## Area", "", *markdown(["Width (um)", "Height (um)", "Area (um2)"],
                                       [[size[1], size[2], f"{areas[0]:g}"]]),
              "", f"Source: {liberty_source}. The area equals the SIZE in `{lef}`.", ""]

    # TIMING
    tables = [arcs(library, name) for library in libraries]
    lines += ["## Timing", "",
              f"Each arc is given at the FO4 point (input slew {FO4[0]:g} ns, load {FO4[1]:g} pF) and at a light "
              f"point (input slew {LIGHT[0]:g} ns, load {LIGHT[1]:g} pF). Energy is the internal energy of the arc, "
              "without the charge of the load.", "",
              "### FO4 point", "", *arc_tables([(name, tables)], corners, "fo4", True), "",
              "### Light point", "", *arc_tables([(name, tables)], corners, "light", False), "",
              f"Source: {liberty_source}.", ""]

    # SETUP AND HOLD
    checks = [constraints(library, name) for library in libraries]
    if checks[0]:
        if any(set(found) != set(checks[0]) for found in checks):
            raise DatasheetError(f"{name}: the corners do not hold the same setup and hold checks")
        points = {(found[1], found[2]) for corner_checks in checks for found in corner_checks.values()}
        if len(points) != 1:
            raise DatasheetError(f"{name}: the constraint tables have different centres")
        (pre_slew, data_slew), = points
        rows = [[pin, kind, "rise" if kind == "setup" else "fall"]
                + [number(found[(pin, kind)][0]) for found in checks] for pin, kind in checks[0]]
        lines += ["## Setup and hold", "",
                  *markdown(["Pin", "Check to PRE rising", "Data edge"] + [f"{corner} (ns)" for corner in corners], rows),
                  "", f"Source: the centre of each constraint table in {liberty_source}, where PRE and the data "
                      f"pin both have a slew of {pre_slew:g} ns." if pre_slew == data_slew else
                      f"Source: the centre of each constraint table in {liberty_source} (PRE slew {pre_slew:g} ns, "
                      f"data slew {data_slew:g} ns).",
                  f"Each trial starts 2 ns or {spec.HISTORY_STALL_NS / 1e3:g} us after the gate has evaluated a "
                  "previous token and returned to spacer, with either pair first."]
        if any(found[0] <= spec.CONSTRAINT_FLOOR_NS for corner_checks in checks for found in corner_checks.values()):
            lines.append(f"A value of {spec.CONSTRAINT_FLOOR_NS:g} ns is the least offset that the characteriser "
                         "tries, so the pin passed there and the true bound lies lower.")
        lines.append("")

    # LEAKAGE
    leaks = [leakage(library, name) for library in libraries]
    states = [when for when, _ in leaks[0][0]]
    if any([when for when, _ in found[0]] != states for found in leaks):
        raise DatasheetError(f"{name}: the corners do not hold the same leakage states")
    rows = [[f"`{when}`"] + [number(found[0][index][1]) for found in leaks] for index, when in enumerate(states)]
    rows.append(["cell (mean of the states)"] + [number(found[1]) for found in leaks])
    lines += ["## Leakage", "", *markdown(["State"] + [f"{corner} (pW)" for corner in corners], rows),
              "", f"Source: {liberty_source}.", ""]

    if name in DYNAMIC:
        lines += coupling_section(name, extracted, cells_folder)
        lines += kit_section(name, libraries, tables, leaks, areas[0], kit_figures, kit_path, kit_lef, liberty_source)
    return "\n".join(lines).rstrip() + "\n"


def coupling_section(name, extracted, cells_folder):
    netlist = Path(extracted) / f"{name}.spice"
    try:
        result = coupling.measure(netlist, cells_folder)
    except coupling.CouplingError as error:
        raise DatasheetError(f"coupling of {name}: {error}") from None
    rows = []
    for label, pick in (("between the rails", result.rails), ("from an input to a rail", result.input_rail)):
        if pick is None:
            raise DatasheetError(f"coupling of {name}: no pair {label}")
        rows.append([label, f"{pick[0]} to {pick[1]}", number(pick[2] * 1e15)])
    return ["## Extracted coupling", "", *markdown(["Largest coupling", "Nets", "Capacitance (fF)"], rows), "",
            f"Source: `gudrel.coupling`, as `make coupling` runs it, on `{netlist}` from `signoff extract`. Each "
            "figure is the sum of the wiring capacitors between the two nets.", ""]


def kit_section(name, libraries, tables, leaks, area, figures, kit_path, kit_lef, liberty_source):
    corners = [library.corner.name for library in libraries]
    netlists = " and ".join(f"`{figures['cells'][kit_name]['netlist']}`" for kit_name in KIT_CELLS)
    source = (f"`make datasheets`, gudrel.char on signoff extract's netlists {netlists}, recorded in "
              f"`{kit_path}`")
    kit_tables = {kit_name: [kit_arcs(figures, kit_name, corner) for corner in corners] for kit_name in KIT_CELLS}
    lines = ["## Beside the kit XOR2 and XNOR2", "",
             "The kit's sg13g2_xor2_1 (A B to X) and sg13g2_xnor2_1 (A B to Y) are characterised after extraction "
             "with the vectors, measurements and corners of our cells and quoted at the same points. Each kit arc "
             "is the slower of its two side states.", ""]

    # SUMMARY
    rows = [["Area (um2)", f"{area:g}"] + [f"{kit.macro_area(kit_lef, kit_name)[0]:g}" for kit_name in KIT_CELLS]]
    for index, corner in enumerate(corners):
        ours = greatest([(found["fo4"]["delay"], arc) for arc, found in tables[index].items() if arc[2] == "fall"])
        row = [f"Worst delay at FO4, {corner} (ns)", f"{number(ours[0])} ({ours[1][0]} to {ours[1][1]} fall)"]
        for kit_name in KIT_CELLS:
            worst = greatest([(found["fo4"]["delay"], arc) for arc, found in kit_tables[kit_name][index].items()])
            row.append(f"{number(worst[0])} ({worst[1][0]} to {worst[1][1]} {worst[1][2]})")
        rows.append(row)
    cell = cell_group(libraries[0], name)
    capacitance = [greatest([(value(pin, "capacitance", libraries[0].path), pin.name) for pin in pins(cell, "input")])]
    for kit_name in KIT_CELLS:
        found = figures["cells"][kit_name]["corners"][corners[0]]["capacitance"]
        capacitance.append(greatest([((rise + fall) / 2, pin) for pin, (rise, fall) in found.items()]))
    rows.append([f"Largest input capacitance, {corners[0]} (pF)"]
                + [f"{number(item[0])} ({item[1]})" for item in capacitance])
    for index, corner in enumerate(corners):
        rows.append([f"Cell leakage, {corner} (pW)", number(leaks[index][1])]
                    + [number(figures["cells"][kit_name]["corners"][corner]["cell_leakage"]) for kit_name in KIT_CELLS])
    lines += markdown(["Figure", name] + list(KIT_CELLS), rows)
    lines += ["", f"Sources: {name} from {liberty_source}, the kit cells from {source}, and the kit areas from "
                  f"the SIZE of each MACRO in the kit's LEF `{shown_path(kit_lef)}`.", "",
              f"The worst delay of {name} is taken over the arcs in which a rail falls, because precharge runs "
              "while the stage is empty. Our XOR reaches the next stage through an inverter on Y_N, which is not "
              "in that delay, while the kit cells drive X or Y directly.", ""]

    # KIT CELLS
    named = [(kit_name, kit_tables[kit_name]) for kit_name in KIT_CELLS]
    lines += ["### Kit arcs at the FO4 point", "", *arc_tables(named, corners, "fo4", True, True), "",
              "### Kit arcs at the light point", "", *arc_tables(named, corners, "light", False, True), "",
              f"Source: kit cells from {source}.", ""]
    rows = []
    for kit_name in KIT_CELLS:
        for pin in figures["cells"][kit_name]["inputs"]:
            rows.append([kit_name, pin] + [number(sum(figures["cells"][kit_name]["corners"][corner]["capacitance"][pin]) / 2)
                                           for corner in corners])
    lines += ["### Kit pins and leakage", "",
              *markdown(["Cell", "Pin"] + [f"Capacitance {corner} (pF)" for corner in corners], rows), ""]
    rows = []
    for kit_name in KIT_CELLS:
        found = [figures["cells"][kit_name]["corners"][corner] for corner in corners]
        for index, (when, _) in enumerate(found[0]["leakage"]):
            rows.append([kit_name, f"`{when}`"] + [number(entry["leakage"][index][1]) for entry in found])
        rows.append([kit_name, "cell (mean of the states)"] + [number(entry["cell_leakage"]) for entry in found])
    lines += markdown(["Cell", "State"] + [f"{corner} (pW)" for corner in corners], rows)
    capacitance_point = (spec.SLEWS[spec.CAPACITANCE_POINT[0]], spec.LOADS[spec.CAPACITANCE_POINT[1]])
    lines += ["", f"Source: kit cells from {source}. Each capacitance is the mean of the rise and fall capacitance at slew "
                  f"{capacitance_point[0]:g} ns and load {capacitance_point[1]:g} pF, and the leakage comes from "
                  "the characteriser's leakage group.", ""]
    return lines


# COMMAND
def generate(names, library_paths, lef_folder, extracted, cells_folder, kit_path, kit_lef, out):
    libraries = [read_library(path) for path in library_paths]
    corners = [library.corner.name for library in libraries]
    if len(set(corners)) != len(corners):
        raise DatasheetError(f"two Liberty files of one corner: {' '.join(corners)}")
    for name in names:
        if name not in DESCRIPTIONS:
            raise DatasheetError(f"no datasheet plan for {name}")
        for library in libraries:
            cell_group(library, name)
    kit_figures = None
    if any(name in DYNAMIC for name in names):
        kit_figures = read_kit(kit_path, KIT_CELLS, corners)
        for kit_name in KIT_CELLS:
            try:
                kit.macro_area(kit_lef, kit_name)
            except kit.KitError as error:
                raise DatasheetError(str(error)) from None
    pages = {name: page(name, libraries, lef_folder, extracted, cells_folder, kit_figures, kit_path, kit_lef)
             for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in pages.items():
        path = out / f"{name}.md"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", action="append", required=True, help="a Liberty file of one corner")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--cells-folder", default=str(coupling.CELLS), help="folder of the hand CDL")
    parser.add_argument("--kit", default="build/datasheets/kit.json", help="figures of python -m gudrel.char.kit")
    parser.add_argument("--kit-lef", help="the kit's LEF (default: the PDK's stdcell LEF)")
    parser.add_argument("--out", default="doc/datasheets")
    arguments = parser.parse_args(argv)
    try:
        kit_lef = Path(arguments.kit_lef) if arguments.kit_lef else kit.kit_lef()
        written = generate(arguments.cells, arguments.lib, arguments.lef, arguments.extracted,
                           arguments.cells_folder, arguments.kit, kit_lef, arguments.out)
    except (DatasheetError, kit.KitError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
