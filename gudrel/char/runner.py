import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gudrel.char import spec
from gudrel.char.constraint import run_constraint, snake
from gudrel.char.groups import RecordError, points_of, read_records, run_leakage, run_vector


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    kind: str           # grid, leakage or constraint
    cell: str
    corner: str
    name: str
    folder: Path
    netlist: Path
    inverter: Path = None
    scale: float = 1.0
    program: str = "ngspice"

    def points(self, cell):
        if self.kind == "grid":
            return points_of(next(vector for vector in cell.vectors if vector.name == self.name))
        if self.kind == "leakage":
            return [(index,) for index in range(len(cell.leakage))]
        return list(snake())

    @property
    def required(self):
        return {"grid": ("arcs", "charges"), "leakage": ("when", "power"), "constraint": ("value", "bound")}[self.kind]

    @property
    def cost(self):
        return {"constraint": 3, "grid": 2, "leakage": 1}[self.kind]


def jobs_for(cells, corners, extracted, inverter, work, scale=1.0, program="ngspice"):
    jobs = []
    for corner in corners:
        for name in cells:
            cell = spec.cell(name)
            netlist = Path(extracted) / f"{name}.spice"
            base = Path(work) / corner / name
            for vector in cell.vectors:
                jobs.append(Job("grid", name, corner, vector.name, base / vector.name, netlist, scale=scale,
                                program=program))
            jobs.append(Job("leakage", name, corner, "leakage", base / "leakage", netlist, program=program))
            for constraint in cell.constraints:
                group = f"{constraint.kind}_{constraint.pin}"
                jobs.append(Job("constraint", name, corner, group, base / group, netlist, inverter=inverter,
                                program=program))
    return sorted(jobs, key=lambda job: -job.cost)


def run_job(job):
    cell = spec.cell(job.cell)
    corner = spec.CORNERS[job.corner]
    if job.kind == "grid":
        vector = next(vector for vector in cell.vectors if vector.name == job.name)
        return run_vector(cell, corner, job.netlist, vector, job.folder, job.scale, job.program)
    if job.kind == "leakage":
        return run_leakage(cell, corner, job.netlist, job.folder, job.program)
    constraint = next(item for item in cell.constraints if f"{item.kind}_{item.pin}" == job.name)
    return run_constraint(cell, corner, job.netlist, (job.inverter, "sg13g2_inv_1"), constraint, job.folder,
                          job.program)


def run(jobs, workers):
    """Run every job on a pool of workers and return (records by job, memory in MB, seconds).

    Every job's records are read back and checked, and every failure is gathered before the run fails.
    """
    started = time.monotonic()
    memory, errors = 0.0, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(run_job, job)) for job in jobs]
        for job, future in futures:
            try:
                memory = max(memory, future.result())
            except Exception as error:
                errors.append(f"{job.cell} {job.corner} {job.name}: {type(error).__name__}: {error}")
    records = {}
    for job in jobs:
        try:
            records[job] = read_records(job.folder / "records.jsonl", job.points(spec.cell(job.cell)), job.required)
        except RecordError as error:
            errors.append(f"{job.cell} {job.corner} {job.name}: {error}")
    if errors:
        raise CharacterisationError("\n".join(errors))
    return records, memory, time.monotonic() - started


def run_count(records):
    count = 0
    for job, found in records.items():
        for record in found.values():
            count += record.get("trials", 1)
    return count


# TABLES
def slowest(candidates):
    """The candidate with the greatest delay; each is (source, {"delay", "slew", "energy"})."""
    if not candidates:
        raise CharacterisationError("no side state shows this arc")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1]["delay"] > best[1]["delay"]:
            best = candidate
    return best


def greatest(values):
    if not values:
        raise CharacterisationError("no value to choose from")
    best = values[0]
    for value in values[1:]:
        if value > best:
            best = value
    return best


def mean(values):
    if not values:
        raise CharacterisationError("no value to average")
    return sum(values) / len(values)


def assemble(cell, corner, records):
    """Liberty's figures for one cell at one corner from its jobs' records."""
    mine = {job: found for job, found in records.items() if job.cell == cell.name and job.corner == corner}
    arcs = {}
    for arc in cell.arcs():
        key = f"{arc.pin}>{arc.output}>{arc.edge}"
        table = []
        for slew_index in range(len(spec.SLEWS)):
            row = []
            for load_index in range(len(spec.LOADS)):
                candidates = [(job.name, found[(slew_index, load_index)]["arcs"][key])
                              for job, found in mine.items()
                              if job.kind == "grid" and (slew_index, load_index) in found
                              and key in found[(slew_index, load_index)]["arcs"]]
                _, figures = slowest(candidates)
                row.append(figures)
            table.append(row)
        arcs[arc] = table
    charges = {}
    for job, found in mine.items():
        if job.kind == "grid":
            for name, values in found[spec.CAPACITANCE_POINT]["charges"].items():
                charges.setdefault(name, []).extend(values)
    capacitance = {}
    for pin in cell.inputs:
        rise, fall = charges.get(f"{pin}:rise", []), charges.get(f"{pin}:fall", [])
        if not rise or not fall:
            raise CharacterisationError(f"{cell.name}: no vector moves {pin} both ways")
        capacitance[pin] = (mean(rise), mean(fall))
    leakage = []
    for job, found in mine.items():
        if job.kind == "leakage":
            leakage = [(found[(index,)]["when"], found[(index,)]["power"]) for index in range(len(cell.leakage))]
    if len(leakage) != len(cell.leakage):
        raise CharacterisationError(f"{cell.name}: no leakage records")
    constraints = {}
    for constraint in cell.constraints:
        group = f"{constraint.kind}_{constraint.pin}"
        found = next(found for job, found in mine.items() if job.kind == "constraint" and job.name == group)
        constraints[(constraint.kind, constraint.pin)] = [
            [found[(pre, data)]["value"] for data in range(len(spec.CONSTRAINT_SLEWS))]
            for pre in range(len(spec.CONSTRAINT_SLEWS))]
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage, "constraints": constraints}
