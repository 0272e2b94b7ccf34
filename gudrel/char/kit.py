import argparse
import hashlib
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gudrel.char import runner, spec
from gudrel.char.groups import RecordError, arc_key, read_records, run_leakage, run_vector
from gudrel.char.simulate import SimulationError, ports
from gudrel.char.spec import Arc, Cell, Leakage, Step, Vector, levels

GENERATOR = "python -m gudrel.char.kit"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class KitError(Exception):
    pass


# PLANS
def two_input(name, output, inverted):
    """XOR2 (inverted False) or XNOR2 with every single-input arc in both side states.

    Each pin rises and falls once with the other pin low and once with it high, so runner.slowest takes
    the worse side state of every arc.
    """
    inputs = ("A", "B")
    vectors = []
    for pin, side in (("A", "B"), ("B", "A")):
        for side_level in (0, 1):
            follows = bool(side_level) == inverted
            up, down = ("rise", "fall") if follows else ("fall", "rise")
            start = levels(inputs, (side,) if side_level else ())
            vectors.append(Vector(f"{pin.lower()}_{side.lower()}{side_level}", start, (
                Step({pin: 1}, (Arc(pin, output, up),)),
                Step({pin: 0}, (Arc(pin, output, down),)))))
    leakage = []
    for high in ((), ("A",), ("B",), ("A", "B")):
        state = levels(inputs, high)
        value = (state["A"] ^ state["B"]) ^ int(inverted)
        terms = [pin if state[pin] else f"!{pin}" for pin in inputs]
        terms.append(output if value else f"!{output}")
        leakage.append(Leakage("&".join(terms), state))
    function = "!(A ^ B)" if inverted else "(A ^ B)"
    return Cell(name, inputs, (output,), tuple(vectors), tuple(leakage), functions={output: function},
                senses={(pin, output): "non_unate" for pin in inputs})


CELLS = {
    "sg13g2_xor2_1": lambda: two_input("sg13g2_xor2_1", "X", inverted=False),
    "sg13g2_xnor2_1": lambda: two_input("sg13g2_xnor2_1", "Y", inverted=True),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no kit plan for {name}")
    return CELLS[name]()


# AREA
def kit_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    return Path(pdk_root) / KIT_LEF


def macro_area(lef, name):
    """Area of one MACRO of a LEF that holds many, from its SIZE line."""
    lef = Path(lef)
    if not lef.is_file():
        raise KitError(f"{lef} is missing")
    text = lef.read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{lef} holds no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[1], re.M)
    if not size:
        raise KitError(f"MACRO {name} of {lef} gives no SIZE")
    return round(float(size[1]) * float(size[2]), 6), [float(size[1]), float(size[2])]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# RUNS
def jobs_for(names, corners, extracted, work):
    jobs = []
    for corner in corners:
        for name in names:
            plan = cell(name)
            netlist = Path(extracted) / f"{name}.spice"
            base = Path(work) / corner / name
            for vector in plan.vectors:
                jobs.append(runner.Job("grid", name, corner, vector.name, base / vector.name, netlist))
            jobs.append(runner.Job("leakage", name, corner, "leakage", base / "leakage", netlist))
    return sorted(jobs, key=lambda job: -job.cost)


def run_job(job):
    plan = cell(job.cell)
    corner = spec.CORNERS[job.corner]
    if job.kind == "grid":
        vector = next(vector for vector in plan.vectors if vector.name == job.name)
        return run_vector(plan, corner, job.netlist, vector, job.folder, job.scale, job.program)
    return run_leakage(plan, corner, job.netlist, job.folder, job.program)


def run(jobs, workers):
    errors = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(run_job, job)) for job in jobs]
        for job, future in futures:
            try:
                future.result()
            except Exception as error:
                errors.append(f"{job.cell} {job.corner} {job.name}: {type(error).__name__}: {error}")
    records = {}
    for job in jobs:
        try:
            records[job] = read_records(job.folder / "records.jsonl", job.points(cell(job.cell)), job.required)
        except RecordError as error:
            errors.append(f"{job.cell} {job.corner} {job.name}: {error}")
    if errors:
        raise KitError("\n".join(errors))
    return records


# FIGURES
def tables(arc_table):
    return {figure: [[point[figure] for point in row] for row in arc_table] for figure in ("delay", "slew", "energy")}


def figures(names, corners, extracted, records):
    result = {"generator": GENERATOR, "slews": list(spec.SLEWS), "loads": list(spec.LOADS), "cells": {}}
    for name in names:
        plan = cell(name)
        netlist = Path(extracted) / f"{name}.spice"
        entry = {"netlist": str(netlist), "sha256": digest(netlist), "inputs": list(plan.inputs),
                 "outputs": list(plan.outputs), "corners": {}}
        for corner in corners:
            try:
                found = runner.assemble(plan, corner, records)
            except runner.CharacterisationError as error:
                raise KitError(f"{name} {corner}: {error}") from None
            leakage = found["leakage"]
            entry["corners"][corner] = {
                "library": spec.CORNERS[corner].library,
                "capacitance": {pin: list(values) for pin, values in found["capacitance"].items()},
                "leakage": [[when, power] for when, power in leakage],
                "cell_leakage": sum(power for _, power in leakage) / len(leakage),
                "arcs": {arc_key(arc): tables(table) for arc, table in found["arcs"].items()},
            }
        result["cells"][name] = entry
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", choices=sorted(spec.CORNERS), required=True)
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--work", default="build/char_kit")
    parser.add_argument("--out", default="build/datasheets/kit.json")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    # A failed run must leave no figures behind for the datasheets to take.
    out = Path(arguments.out)
    out.unlink(missing_ok=True)
    try:
        for name in arguments.cells:
            plan = cell(name)
            netlist = Path(arguments.extracted) / f"{name}.spice"
            if not netlist.is_file():
                raise KitError(f"{netlist} is missing")
            names = ports(netlist, name)
            expected = set(plan.ports()) | {"VDD", "VSS"}
            if set(names) != expected:
                raise KitError(f"{netlist} gives {name} the ports {' '.join(names)}, not {' '.join(sorted(expected))}")
        started = time.monotonic()
        jobs = jobs_for(arguments.cells, arguments.corner, arguments.extracted, arguments.work)
        records = run(jobs, arguments.jobs)
        result = figures(arguments.cells, arguments.corner, arguments.extracted, records)
    except (KitError, KeyError, SimulationError) as error:
        print(f"kit characterisation failed:\n{error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {out}: {len(jobs)} groups on {arguments.jobs} workers, {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
