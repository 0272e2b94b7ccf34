from pathlib import Path

from gudrel.char import spec
from gudrel.char.groups import peak_memory_mb, point_waves, write_record
from gudrel.char.measure import MeasureError, finite, transition, value_at
from gudrel.char.simulate import CONSTRAINT_OPTIONS, START_NS, Edge, Session, deck, node, sources, transient

STEP_LIMIT = 12
SEED_WIDENINGS = 3


def trial_edges(kind, pin, offset, pre_slew, data_slew):
    """PRE rising and the data edge, offset ns apart: data first for a setup, PRE first for a hold."""
    pre_ramp = pre_slew / spec.SLEW_SHARE
    data_ramp = data_slew / spec.SLEW_SHARE
    lead = offset if kind == "setup" else -offset
    pre_middle = START_NS + 0.2 + max(pre_ramp / 2, data_ramp / 2 + lead)
    data_middle = pre_middle - lead
    stop = max(pre_middle + pre_ramp / 2, data_middle + data_ramp / 2) + spec.CONSTRAINT_SETTLE_NS
    level = 1 if kind == "setup" else 0
    window = (0, stop * 1e-9)
    edges = [Edge("PRE", 1, (pre_middle - pre_ramp / 2) * 1e-9, pre_ramp * 1e-9, window, 0),
             Edge(pin, level, (data_middle - data_ramp / 2) * 1e-9, data_ramp * 1e-9, window, 0)]
    return edges, pre_middle * 1e-9, stop * 1e-9


def start_levels(constraint, case):
    start = dict(case.code)
    start["PRE"] = 0
    if constraint.kind == "setup":
        start[constraint.pin] = 0
    return start


def judge(waves, case, suffix, pre_middle, stop, vdd):
    """(delay of the falling rail from PRE, glitch at the staying rail's inverter as a share of VDD)."""
    time = waves["time"]
    middle, _ = transition(time, waves[f"v({node(case.rail)}{suffix})"], vdd, "fall", pre_middle - 1e-9, stop)
    inverter = waves[f"v(inv_{node(case.stay)}{suffix})"]
    glitch = (max(inverter) - value_at(time, inverter, time[0])) / vdd
    return middle - pre_middle, glitch


def passes(trials, references):
    """A trial passes when every case keeps its delay within the push-out limit and its glitch near its
    reference's."""
    if len(trials) != len(references) or not trials:
        raise MeasureError("a trial needs one result for each reference")
    for (delay, glitch), (reference_delay, reference_glitch) in zip(trials, references):
        for value in (delay, glitch, reference_delay, reference_glitch):
            finite(value, "a trial's figure")
        if not (delay <= (1 + spec.PUSHOUT_LIMIT) * reference_delay and glitch <= reference_glitch + spec.GLITCH_MARGIN):
            return False
    return True


def search(probe, seed=None):
    """Least offset that passes, given probe(offset) -> bool with passing offsets above failing ones.

    The search runs between a floor and the reference's offset, which passes by definition. It returns
    (offset, bound), where bound is True when the floor itself passed, so the value is the floor and not a
    boundary. A seed from the neighbouring points narrows the first bracket. The search is limited by
    counts of trials only.
    """
    floor, ceiling = spec.CONSTRAINT_FLOOR_NS, spec.CONSTRAINT_REFERENCE_NS
    low, high = floor, ceiling
    passed = set()
    if seed is not None:
        seed = min(max(seed, floor), ceiling)
        span = spec.SEEDED_SPAN_NS
        for _ in range(SEED_WIDENINGS):
            near_high = min(ceiling, seed + span)
            if probe(near_high):
                high = near_high
                passed.add(high)
                break
            low = near_high
            span *= 3
        for _ in range(SEED_WIDENINGS):
            near_low = max(low, seed - span)
            if near_low >= high or near_low == floor:
                break
            if not probe(near_low):
                low = near_low
                break
            high = near_low
            passed.add(high)
            span *= 3
    if low == floor and probe(floor):
        return floor, True
    for _ in range(STEP_LIMIT):
        if high - low <= spec.RESOLUTION_NS:
            # The ceiling is the reference's own offset, but it still has to pass here as a trial.
            if high not in passed and not probe(high):
                raise MeasureError(f"no offset up to {high:.3f} ns passes")
            return high, False
        middle = (low + high) / 2
        if probe(middle):
            high = middle
            passed.add(high)
        else:
            low = middle
    raise MeasureError(f"bisection left {1e3 * (high - low):.1f} ps open")


def snake():
    count = len(spec.CONSTRAINT_SLEWS)
    for row in range(count):
        columns = range(count) if row % 2 == 0 else reversed(range(count))
        for column in columns:
            yield row, column


def predict(values, row, column):
    """A seed for a point from the points already found: additive in the two slews where the rows allow."""
    for other in range(len(spec.CONSTRAINT_SLEWS)):
        if other != column and (row, other) in values and (row - 1, column) in values and (row - 1, other) in values:
            return values[(row - 1, column)] + values[(row, other)] - values[(row - 1, other)]
    for neighbour in ((row, column - 1), (row, column + 1), (row - 1, column)):
        if neighbour in values:
            return values[neighbour]
    return None


def run_constraint(cell, corner, netlist, inverter, constraint, folder, program="ngspice"):
    folder = Path(folder)
    suffixes = [f"_{index}" for index in range(len(constraint.cases))]
    session = Session(folder, deck(cell, corner, netlist, cell.outputs, spec.CONSTRAINT_LOAD, inverter=inverter,
                                   copies=suffixes, options=CONSTRAINT_OPTIONS), program=program)
    saved = ["v(pre_0)"]
    for case, suffix in zip(constraint.cases, suffixes):
        saved += [f"v({node(case.rail)}{suffix})", f"v(inv_{node(case.stay)}{suffix})"]
    count = [0]

    def simulate(offset, pre_slew, data_slew):
        edges, pre_middle, stop = trial_edges(constraint.kind, constraint.pin, offset, pre_slew, data_slew)
        name = f"trial_{count[0]}.txt"
        count[0] += 1
        lines = []
        for case, suffix in zip(constraint.cases, suffixes):
            lines += sources(cell.inputs, start_levels(constraint, case), edges, corner.vdd, suffix)
        waves = point_waves(session.send(lines + transient(stop, name, saved)), folder / name)
        return [judge(waves, case, suffix, pre_middle, stop, corner.vdd)
                for case, suffix in zip(constraint.cases, suffixes)]

    # The data edge of the reference run ends 2 ns before PRE moves, so only PRE's slew bears on it.
    values, references_by_slew = {}, {}
    with open(folder / "records.jsonl", "w") as records:
        try:
            for pre_index, data_index in snake():
                pre_slew, data_slew = spec.CONSTRAINT_SLEWS[pre_index], spec.CONSTRAINT_SLEWS[data_index]
                record = {"group": f"{constraint.kind}_{constraint.pin}", "point": [pre_index, data_index]}
                first = count[0]
                try:
                    if pre_index not in references_by_slew:
                        references_by_slew[pre_index] = simulate(spec.CONSTRAINT_REFERENCE_NS, pre_slew, data_slew)
                    references = references_by_slew[pre_index]

                    def probe(offset):
                        try:
                            return passes(simulate(offset, pre_slew, data_slew), references)
                        except MeasureError:
                            return False

                    value, bound = search(probe, predict(values, pre_index, data_index))
                    values[(pre_index, data_index)] = value
                    record.update(status="ok", value=value, bound=int(bound), trials=count[0] - first,
                                  reference_delay=[delay * 1e9 for delay, _ in references],
                                  reference_glitch=[glitch for _, glitch in references])
                except MeasureError as error:
                    record.update(status="failed", error=str(error))
                write_record(records, record)
        finally:
            session.close()
    return peak_memory_mb()
