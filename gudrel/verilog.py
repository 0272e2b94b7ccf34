import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

from gudrel import liberty
from gudrel.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
FARADS = {"ff": "fF", "pf": "pF", "nf": "nF"}
CHECKS = {
    "setup_rising": ("$setup", "posedge"),
    "setup_falling": ("$setup", "negedge"),
    "hold_rising": ("$hold", "posedge"),
    "hold_falling": ("$hold", "negedge"),
    "recovery_rising": ("$recovery", "posedge"),
    "recovery_falling": ("$recovery", "negedge"),
    "removal_rising": ("$removal", "posedge"),
    "removal_falling": ("$removal", "negedge"),
}
TASKS = ("$setup", "$hold", "$recovery", "$removal")
DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
KNOWN_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"}
DIRECTIONS = {"input", "output", "inout"}


class VerilogError(ValueError):
    pass


class Model:
    def __init__(self, cell, path):
        self.cell, self.path = cell, Path(path)
        if not self.path.is_file():
            raise VerilogError(f"model {self.path} is missing")
        self.text = self.path.read_text()

        # MODULE
        starts = list(re.finditer(rf"^[ \t]*module[ \t]+{re.escape(cell)}\b", self.text, re.M))
        if len(starts) != 1:
            raise VerilogError(f"{self.path}: {len(starts)} modules named {cell}, expected one")
        end = re.compile(r"^[ \t]*endmodule\b", re.M).search(self.text, starts[0].end())
        if not end:
            raise VerilogError(f"{self.path}: module {cell} has no endmodule")
        self.end = end.start()
        body = self.text[starts[0].start() : self.end]
        if re.search(r"\bspecify\b", body):
            raise VerilogError(f"{self.path}: module {cell} already has a specify block")

        # PORTS
        self.ports = {}
        for direction, names in re.findall(r"^[ \t]*(input|output|inout)\b([^;]*);", body, re.M):
            if "[" in names:
                raise VerilogError(f"{self.path}: bus ports are not handled ({direction}{names})")
            for name in re.sub(r"^\s*(wire|reg)\b", "", names).split(","):
                self.ports[name.strip()] = direction
        if not self.ports:
            raise VerilogError(f"{self.path}: module {cell} declares no ports")

        # TIMESCALE
        scale = re.search(r"^`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/", self.text[: starts[0].start()], re.M)
        if not scale:
            raise VerilogError(f"{self.path}: no `timescale before module {cell}")
        self.unit = int(scale.group(1)) * SECONDS[scale.group(2)]

    def with_specify(self, block):
        return self.text[: self.end] + block + "\n" + self.text[self.end :]


# LIBERTY UNITS
def time_unit(library, path):
    text = library.value("time_unit", "1ns")
    match = re.fullmatch(r"(1|10|100)(ps|ns|us)", text)
    if not match:
        raise VerilogError(f"{path}: cannot read time_unit {text!r}")
    return int(match.group(1)) * SECONDS[match.group(2)]


def load_unit(library, path):
    entries = library.complex.get("capacitive_load_unit")
    if not entries:
        raise VerilogError(f"{path}: no capacitive_load_unit")
    arguments, line, _ = entries[0]
    if len(arguments) != 2 or arguments[1].lower() not in FARADS:
        raise VerilogError(f"{path}:{line}: cannot read capacitive_load_unit {arguments}")
    try:
        return float(arguments[0]), FARADS[arguments[1].lower()]
    except ValueError:
        raise VerilogError(f"{path}:{line}: cannot read capacitive_load_unit {arguments}") from None


# ARCS
class Arcs:
    """Path delays of one cell of one library from the middle entry of their tables, and timing checks
    from the greatest entry of theirs."""

    def __init__(self, library, cell, path):
        self.library, self.cell, self.path = library, cell, path
        self.delays = {}  # (related, pin): {"rise": [values], "fall": [values]}
        self.checks = {}  # (task, reference edge, related, data edge, pin): [values]
        self.points = {"delay": set(), "check": set()}
        self.pins = {}
        found = [group for group in library.children("cell") if group.name == cell]
        if len(found) != 1:
            raise VerilogError(f"{path}: {len(found)} cells named {cell} in library {library.name}")
        group = found[0]
        for kind in ("bus", "bundle"):
            if group.has(kind):
                raise VerilogError(f"{path}:{group.line}: {cell} has a {kind}, which is not handled")
        for pin in group.children("pin"):
            direction = pin.value("direction")
            if direction not in DIRECTIONS:
                raise VerilogError(f"{path}:{pin.line}: pin {pin.name} of {cell} has direction {direction!r}")
            self.pins[pin.name] = direction
            for timing in pin.children("timing"):
                self.add(pin.name, timing)

    def middle(self, table, kind):
        if table.table is None:
            raise VerilogError(f"{self.path}:{table.line}: {table.kind} of {self.cell} has no values")
        _, point, value = table.table.middle()
        self.points[kind].add((tuple(table.table.variables), point))
        return value

    def greatest(self, table, kind):
        if table.table is None:
            raise VerilogError(f"{self.path}:{table.line}: {table.kind} of {self.cell} has no values")
        self.points[kind].add(("greatest",))
        return max(table.table.flat())

    def add(self, pin, timing):
        related = (timing.value("related_pin") or "").split()
        if not related:
            raise VerilogError(f"{self.path}:{timing.line}: a timing group of {self.cell}/{pin} has no related_pin")
        kind = timing.value("timing_type", "combinational")
        tables = {group.kind: group for group in timing.groups}
        unknown = sorted(set(tables) - KNOWN_TABLES)
        if unknown:
            raise VerilogError(f"{self.path}:{timing.line}: a timing group of {self.cell}/{pin} holds {unknown[0]}")
        if kind == "combinational":
            present = [name for name in ("cell_rise", "cell_fall") if name in tables]
            if not present:
                raise VerilogError(f"{self.path}:{timing.line}: arc {related[0]} to {self.cell}/{pin} has no cell_rise or cell_fall")
            # An arc with one edge, such as a data input of a precharged gate, which only pulls its rail
            # down, gives that edge's delay to both, since the other edge never follows from that pin.
            rise = self.middle(tables[present[0] if len(present) == 1 else "cell_rise"], "delay")
            fall = self.middle(tables[present[-1] if len(present) == 1 else "cell_fall"], "delay")
            for source in related:
                edges = self.delays.setdefault((source, pin), {"rise": [], "fall": []})
                edges["rise"].append(rise)
                edges["fall"].append(fall)
        elif kind in CHECKS:
            task, reference = CHECKS[kind]
            constraints = [name for name in DATA_EDGES if name in tables]
            if not constraints:
                raise VerilogError(f"{self.path}:{timing.line}: {kind} of {self.cell}/{pin} has no constraint table")
            for name in constraints:
                for source in related:
                    key = (task, reference, source, DATA_EDGES[name], pin)
                    self.checks.setdefault(key, []).append(self.greatest(tables[name], "check"))
        else:
            raise VerilogError(f"{self.path}:{timing.line}: timing_type {kind} of {self.cell}/{pin} is not handled")

    def compare(self, model):
        """Fail where Liberty and the model disagree on pins, or where an input lacks an arc that its neighbours have."""
        if self.pins != model.ports:
            raise VerilogError(f"{self.path}: pins of {self.cell} {self.pins} differ from the model's {model.ports}")
        outputs = {pin for pin, direction in self.pins.items() if direction != "input"}
        inputs = {pin for pin, direction in self.pins.items() if direction == "input"}
        for key in list(self.delays) + [(key[2], key[4]) for key in self.checks]:
            for pin in key:
                if pin not in self.pins:
                    raise VerilogError(f"{self.path}: an arc of {self.cell} names {pin}, which is not a pin")
        for output in sorted(outputs):
            if not any(pin == output for _, pin in self.delays):
                raise VerilogError(f"{self.path}: {self.cell}/{output} has no delay arc")
        constrained = {key[4] for key in self.checks}
        for source in sorted(inputs):
            reached = {pin for related, pin in self.delays if related == source}
            if reached and reached != outputs:
                lost = ", ".join(sorted(outputs - reached))
                raise VerilogError(f"{self.path}: {self.cell} has arcs from {source} but none to {lost}")
            if not reached and source not in constrained:
                raise VerilogError(f"{self.path}: {self.cell}/{source} has neither a delay arc nor a timing check")

    def keys(self):
        return set(self.delays), set(self.checks)


# SPECIFY BLOCK
def check_order(item):
    task, reference, related, data, pin = item[0]
    return pin, list(TASKS).index(task), related, reference, data


def number(value, factor, where, negative=False):
    if value < 0 and not negative:
        raise VerilogError(f"{where} is {value:g}; a Verilog path delay cannot be negative")
    return f"{value * factor:.12g}"


def describe(points, library, path):
    time = time_unit(library, path)
    scale, farads = load_unit(library, path)
    parts = []
    for variables, point in sorted(points):
        words = []
        for variable, value in zip(variables, point):
            if variable and "capacitance" in variable:
                words.append(f"{variable} {value * scale:g} {farads}")
            elif variable and ("transition" in variable or "time" in variable):
                words.append(f"{variable} {value * time / 1e-9:g} ns")
            else:
                words.append(f"{variable or 'index'} {value:g}")
        parts.append(", ".join(words))
    return parts


def specify(arcs, model, path):
    factor = time_unit(arcs.library, path) / model.unit
    delay_points = describe(arcs.points["delay"], arcs.library, path)
    check_points = ["greatest"] if arcs.points["check"] else []
    if len(delay_points) > 1 or len(check_points) > 1:
        raise VerilogError(f"{path}: the tables of {arcs.cell} have more than one middle point, so no one comment names them")
    merged = any(len(values) > 1 for edges in arcs.delays.values() for values in edges.values())
    merged = merged or any(len(values) > 1 for values in arcs.checks.values())

    # COMMENT
    text = f"Each delay is the middle entry of its cell_rise or cell_fall table in {arcs.library.name} ({delay_points[0]})"
    if check_points:
        text += (", and each limit the greatest entry of its constraint table, kept negative where Liberty"
                 " gives it so")
    if merged:
        text += ", the greatest where timing groups differ only by their when"
    lines = [textwrap.fill(text + ".", 110, initial_indent="  // ", subsequent_indent="  // ") + "\n", "  specify\n"]

    # PATHS AND CHECKS
    for (related, pin), edges in sorted(arcs.delays.items()):
        where = f"{arcs.library.name} {arcs.cell} {related} to {pin}"
        for edge in ("rise", "fall"):
            for value in edges[edge]:
                number(value, factor, f"the {edge} delay of {where}")
        rise = number(max(edges["rise"]), factor, f"the rise delay of {where}")
        fall = number(max(edges["fall"]), factor, f"the fall delay of {where}")
        lines.append(f"    ({related} => {pin}) = ({rise}, {fall});\n")
    for (task, reference, related, data, pin), values in sorted(arcs.checks.items(), key=check_order):
        limit = number(max(values), factor, f"the {task[1:]} limit of {arcs.library.name} {arcs.cell} {data} {pin}",
                       negative=True)
        if task in ("$setup", "$recovery"):
            lines.append(f"    {task}({data} {pin}, {reference} {related}, {limit});\n")
        else:
            lines.append(f"    {task}({reference} {related}, {data} {pin}, {limit});\n")
    lines.append("  endspecify\n")
    return "".join(lines)


# LIBRARY VIEW
def generate(libraries, cells, models):
    """Text of the library's Verilog: each model with its specify block, values from the first library."""
    if not libraries:
        raise VerilogError("no Liberty file given")
    if len(set(cells)) != len(cells):
        raise VerilogError("a cell is named twice")
    read = [(Path(path), liberty.read(path)) for path in libraries]
    names = ", ".join(library.name for _, library in read)
    parts = [f"// Generated by gudrel/verilog.py from the models in cells/ and Liberty {names}\n"]
    for cell in cells:
        model = Model(cell, Path(models) / cell / f"{cell}.v")
        corners = [Arcs(library, cell, path) for path, library in read]
        for arcs in corners:
            arcs.compare(model)
        for arcs in corners[1:]:
            if arcs.keys() != corners[0].keys():
                delays, checks = corners[0].keys()
                other_delays, other_checks = arcs.keys()
                differ = sorted(map(str, (delays ^ other_delays) | (checks ^ other_checks)))
                raise VerilogError(
                    f"{cell}: {arcs.library.name} and {corners[0].library.name} differ in arcs {', '.join(differ)}"
                )
        parts.append("\n" + model.with_specify(specify(corners[0], model, read[0][0])))
    return "".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gudrel.verilog", description="Write the cells' Verilog with specify blocks from Liberty."
    )
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", action="append", required=True, help="Liberty file; the first gives the values")
    parser.add_argument("--out", required=True, help="folder for gudrel.v")
    parser.add_argument("--models", default=str(ROOT / "cells"), help="folder of the hand models, CELL/CELL.v")
    arguments = parser.parse_args(argv)
    try:
        text = generate(arguments.lib, arguments.cells, arguments.models)
    except (LibertyError, VerilogError) as error:
        print(f"gudrel.verilog: error: {error}", file=sys.stderr)
        return 1

    # Written beside the target and renamed, so a failed run leaves no partial file.
    target = Path(arguments.out) / "gudrel.v"
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    os.replace(partial, target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
