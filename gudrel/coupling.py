import argparse
import json
import re
import sys
from itertools import combinations, product
from pathlib import Path

from gudrel import cdl

CELLS = cdl.ROOT / "cells"
VALUE = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.I)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
KINDS = {"I": "input", "O": "output", "B": "supply"}


class CouplingError(ValueError):
    pass


class Coupling:
    def __init__(self, cell, rails, input_rail):
        self.cell = cell
        self.rails = rails  # (net, net, farads), or None with fewer than two outputs
        self.input_rail = input_rail

    def figures(self):
        def entry(pick):
            if pick is None:
                return None
            return {"nets": [pick[0], pick[1]], "fF": round(pick[2] * 1e15, 6)}

        return {"rails": entry(self.rails), "input_to_rail": entry(self.input_rail)}


# NETLIST
def farads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise CouplingError(f"{where}: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:]
        else:
            lines.append([number, raw])
    return lines


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"netlist {path} is missing")
    lines = logical_lines(path)
    if not any(line.lower().split()[:1] == [".subckt"] for _, line in lines):
        raise CouplingError(f"{path} has no .subckt")
    cell, ports, ended, capacitors = None, None, False, []
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if ended:
            if head != ".end":
                raise CouplingError(f"{where}: unexpected line after .ends: {line!r}")
            continue
        if head == ".subckt":
            if cell is not None:
                raise CouplingError(f"{where}: a second .subckt in a flat netlist")
            if len(words) < 3:
                raise CouplingError(f"{where}: .subckt without a name or ports")
            cell, ports = words[1], words[2:]
        elif cell is None:
            raise CouplingError(f"{where}: unexpected line before .subckt: {line!r}")
        elif head == ".ends":
            ended = True
        elif head.startswith("c"):
            if len(words) != 4:
                raise CouplingError(f"{where}: a capacitor needs exactly two nodes and a value: {line!r}")
            capacitors.append((words[1], words[2], farads(words[3], where)))
        elif head.startswith("."):
            raise CouplingError(f"{where}: unexpected control line {line!r}")
    if not ended:
        raise CouplingError(f"{path} has no .ends for {cell}, so it is truncated")
    if not capacitors:
        raise CouplingError(f"{path} holds no wiring capacitor, so it was extracted without parasitics")
    return cell, ports, capacitors


def net_of(node, ports):
    # Magic names the pieces of a net split by resistance NET__suffix, and a port's own name may
    # contain single underscores, so the longest port that prefixes the piece is taken first.
    if node in ports:
        return node
    owners = [port for port in ports if node.startswith(port + "__")]
    if owners:
        return max(owners, key=len)
    return node.split("__", 1)[0]


def pair_totals(ports, capacitors):
    totals = {}
    for first, second, value in capacitors:
        nets = frozenset((net_of(first, ports), net_of(second, ports)))
        if len(nets) == 2:
            totals[nets] = totals.get(nets, 0.0) + value
    return totals


# SCHEMATIC PINS
def pin_kinds(cell, ports, cells_folder):
    path = Path(cells_folder) / cell / f"{cell}.cdl"
    try:
        schematic = cdl.read(cell, path)
    except cdl.CdlError as error:
        raise CouplingError(str(error)) from error
    if not schematic.directions:
        raise CouplingError(f"{path} has no *.PININFO for {cell}")
    unknown = {pin: code for pin, code in schematic.directions.items() if code not in KINDS}
    if unknown:
        raise CouplingError(f"{path}: unknown pin direction in {unknown}")
    unlisted = [port for port in ports if port not in schematic.directions]
    if unlisted:
        raise CouplingError(f"{cell}: netlist port {' '.join(unlisted)} is not in the PININFO of {path}")
    absent = [pin for pin in schematic.directions if pin not in ports]
    if absent:
        raise CouplingError(f"{cell}: PININFO pin {' '.join(absent)} of {path} is not a netlist port")
    return {port: KINDS[schematic.directions[port]] for port in ports}


# FIGURES
def largest(pairs, totals):
    # Ties go to the first pair in port order, so the report does not change from run to run.
    best = None
    for first, second in pairs:
        value = totals.get(frozenset((first, second)), 0.0)
        if best is None or value > best[2]:
            best = (first, second, value)
    return best


def measure(netlist, cells_folder=CELLS):
    cell, ports, capacitors = read_netlist(netlist)
    kinds = pin_kinds(cell, ports, cells_folder)
    inputs = [port for port in ports if kinds[port] == "input"]
    outputs = [port for port in ports if kinds[port] == "output"]
    totals = pair_totals(ports, capacitors)
    return Coupling(cell, largest(combinations(outputs, 2), totals), largest(product(inputs, outputs), totals))


# REPORT
def table(results):
    def columns(pick):
        if pick is None:
            return "n/a", "n/a"
        return f"{pick[0]}-{pick[1]}", f"{pick[2] * 1e15:.3f}"

    rows = [("cell", "rails", "fF", "input to rail", "fF")]
    for result in results:
        rows.append((result.cell, *columns(result.rails), *columns(result.input_rail)))
    widths = [max(len(row[column]) for row in rows) for column in range(5)]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gudrel.coupling",
                                     description="Largest extracted coupling between the rails and from an input to a rail.")
    parser.add_argument("netlists", nargs="+", metavar="NETLIST")
    parser.add_argument("--json", metavar="FILE", help="also write the figures in fF to FILE")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the hand CDL, cells/CELL/CELL.cdl")
    args = parser.parse_args(argv)
    try:
        results = [measure(netlist, args.cells) for netlist in args.netlists]
        if args.json:
            figures = {result.cell: result.figures() for result in results}
            Path(args.json).write_text(json.dumps(figures, indent=2) + "\n")
    except (CouplingError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
