import json
import resource
from pathlib import Path

from gudrel.char import spec
from gudrel.char.measure import MeasureError, finite, integral, read_waves, supply_energy, transition
from gudrel.char.simulate import Session, SimulationError, commands, deck, node, schedule

LEAKAGE_HOLD_NS = 100000.0
LEAKAGE_TAIL_NS = 10000.0
LEAKAGE_MAX_STEP_NS = 1000.0


class RecordError(Exception):
    pass


def arc_key(arc):
    return f"{arc.pin}>{arc.output}>{arc.edge}"


def saved_vectors(cell):
    names = [f"v({node(name)})" for name in cell.ports()] + ["i(vvdd)"]
    return names + [f"i(v{node(pin)})" for pin in cell.inputs]


def write_record(handle, record):
    handle.write(json.dumps(record, sort_keys=True) + "\n")
    handle.flush()


def point_waves(printed, waves):
    """The waveforms that one transient wrote, read and then deleted."""
    try:
        if not any("No. of Data Rows" in line for line in printed):
            raise MeasureError("the transient wrote no data")
        return read_waves(waves)
    finally:
        Path(waves).unlink(missing_ok=True)


def finish_point(records, record, printed, waves, figures):
    """Measure one point's waveform file with figures(waves), write its record and delete the file."""
    try:
        record.update(figures(point_waves(printed, waves)), status="ok")
    except MeasureError as error:
        record.update(status="failed", error=str(error))
    write_record(records, record)


def peak_memory_mb():
    """Largest resident set of this worker and of any ngspice it has waited for, in MB."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    return max(own, children) / 1024


# DELAY GRID
def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform file has no {name}")
    return waves[name]


def measure_vector(cell, vector, waves, edges, corner, load):
    vdd = corner.vdd
    time, supply = column(waves, "time"), column(waves, "i(vvdd)")
    arcs, charges = {}, {}
    for edge in edges:
        start, stop = edge.window
        current = column(waves, f"i(v{node(edge.pin)})")
        charge = abs(integral(time, current, start, stop)) / vdd
        charges.setdefault(f"{edge.pin}:{'rise' if edge.level else 'fall'}", []).append(charge * 1e12)
    for step_index, step in enumerate(vector.steps):
        if not step.arcs:
            continue
        edge = next(edge for edge in edges if edge.step == step_index)
        start, stop = edge.window
        energy = supply_energy(time, supply, vdd, start, stop)
        for arc in step.arcs:
            middle, slew = transition(time, column(waves, f"v({node(arc.output)})"), vdd, arc.edge, start, stop)
            internal = energy - (load * 1e-12 * vdd ** 2 if arc.edge == "rise" else 0.0)
            arcs[arc_key(arc)] = {"delay": (middle - edge.middle) * 1e9, "slew": slew * 1e9,
                                  "energy": internal * 1e12}
    return arcs, charges


def run_vector(cell, corner, netlist, vector, folder, scale=1.0, program="ngspice"):
    folder = Path(folder)
    session = Session(folder, deck(cell, corner, netlist, cell.outputs, spec.LOADS[0]), program=program)
    saved = saved_vectors(cell)
    with open(folder / "records.jsonl", "w") as records:
        try:
            for slew_index, load_index in points_of(vector):
                slew, load = spec.SLEWS[slew_index], spec.LOADS[load_index]
                point = [slew_index, load_index]
                edges, stop = schedule(vector, slew, load, scale)
                if len({edge.step for edge in edges}) != len(vector.steps):
                    raise SimulationError(f"{vector.name}: a step moves no pin")
                waves_name = f"point_{slew_index}_{load_index}.txt"
                printed = session.send(commands(cell.inputs, vector.start, edges, stop, corner.vdd,
                                                {output: load for output in cell.outputs}, waves_name, saved))
                def figures(waves):
                    arcs, charges = measure_vector(cell, vector, waves, edges, corner, load)
                    return {"arcs": arcs, "charges": charges}

                finish_point(records, {"group": vector.name, "point": point}, printed, folder / waves_name,
                             figures)
        finally:
            session.close()
    return peak_memory_mb()


# LEAKAGE
def run_leakage(cell, corner, netlist, folder, program="ngspice"):
    from gudrel.char.simulate import LEAKAGE_OPTIONS
    folder = Path(folder)
    session = Session(folder, deck(cell, corner, netlist, cell.outputs, spec.LOADS[0], options=LEAKAGE_OPTIONS),
                      program=program)
    saved = saved_vectors(cell)
    with open(folder / "records.jsonl", "w") as records:
        try:
            for index, state in enumerate(cell.leakage):
                vector = spec.Vector(f"leakage_{index}", state.start, state.steps)
                edges, stop = schedule(vector, spec.SETUP_SLEW, spec.LOADS[0])
                stop += LEAKAGE_HOLD_NS * 1e-9
                waves_name = f"state_{index}.txt"
                printed = session.send(commands(cell.inputs, state.start, edges, stop, corner.vdd,
                                                {output: spec.LOADS[0] for output in cell.outputs},
                                                waves_name, saved, max_step=LEAKAGE_MAX_STEP_NS))
                def figures(waves):
                    tail = LEAKAGE_TAIL_NS * 1e-9
                    current = integral(column(waves, "time"), column(waves, "i(vvdd)"), stop - tail, stop) / tail
                    return {"power": -current * corner.vdd * 1e12}

                finish_point(records, {"group": "leakage", "point": [index], "when": state.when}, printed,
                             folder / waves_name, figures)
        finally:
            session.close()
    return peak_memory_mb()


# RECORDS
def read_records(path, points, required=()):
    """The records of one group, checked: each expected point once, each with status ok, the required
    figures and numbers only."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise RecordError(f"{path}:{number}: not a record") from None
        if not isinstance(record, dict) or "point" not in record or "status" not in record:
            raise RecordError(f"{path}:{number}: a record needs a point and a status")
        if not isinstance(record["point"], list) or not all(isinstance(item, int) for item in record["point"]):
            raise RecordError(f"{path}:{number}: point {record['point']!r} is no list of indices")
        point = tuple(record["point"])
        if point in found:
            raise RecordError(f"{path}:{number}: point {list(point)} twice")
        if record["status"] != "ok":
            raise RecordError(f"{path}:{number}: point {list(point)} {record['status']}: {record.get('error', '')}")
        missing = [key for key in required if key not in record]
        if missing:
            raise RecordError(f"{path}:{number}: point {list(point)} has no {missing[0]}")
        check_numbers(record, f"{path}:{number}")
        found[point] = record
    missing = [list(point) for point in points if tuple(point) not in found]
    if missing:
        raise RecordError(f"{path}: no record for point {missing[0]} ({len(missing)} missing)")
    extra = [list(point) for point in found if point not in {tuple(point) for point in points}]
    if extra:
        raise RecordError(f"{path}: record for unknown point {extra[0]}")
    return found


def check_numbers(value, where):
    if isinstance(value, dict):
        for key, item in value.items():
            if key in ("group", "status", "error", "when", "point"):
                continue
            check_numbers(item, f"{where} {key}")
    elif isinstance(value, list):
        for item in value:
            check_numbers(item, where)
    else:
        try:
            finite(value, where)
        except MeasureError as error:
            raise RecordError(str(error)) from None


def points_of(vector):
    return [spec.CAPACITANCE_POINT] if vector.single else grid_points()


def grid_points():
    return [(slew, load) for slew in range(len(spec.SLEWS)) for load in range(len(spec.LOADS))]
