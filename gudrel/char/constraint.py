from pathlib import Path

from gudrel.char import spec
from gudrel.char.groups import peak_memory_mb, point_waves, write_record
from gudrel.char.measure import MeasureError, finite, transition, value_at
from gudrel.char.simulate import (CONSTRAINT_OPTIONS, MAX_STEP_NS, START_NS, Edge, Session, deck, inner_nodes, node,
                                  schedule, sources, transient)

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


def held_nodes(cell, netlist, suffixes):
    """Deck names of every net that a previous token leaves charged: each instance's inner nets and outputs."""
    inner = inner_nodes(netlist, cell.name)
    return {suffix: [f"xdut{suffix}.{net}" for net in inner] + [node(output) + suffix for output in cell.outputs]
            for suffix in suffixes}


def history_state(cell, corner, netlist, inverter, constraint, suffixes, held, folder, program="ngspice"):
    """Volts on every held net at the end of each case's history, one transient for each length of stall.

    A history ends 2 ns after its last edge, or that much and its stall, with the inputs where the trial
    starts them. Every instance runs its history in each transient, and is read in the one of its stall.
    """
    plans = []
    for case, suffix in zip(constraint.cases, suffixes):
        if case.history is None:
            raise MeasureError(f"{constraint.kind} {constraint.pin}: a case has no history")
        edges, end = schedule(case.history, spec.SETUP_SLEW, spec.CONSTRAINT_LOAD)
        finals = dict(case.history.start)
        for edge in edges:
            finals[edge.pin] = edge.level
        if finals != start_levels(constraint, case):
            raise MeasureError(f"{case.history.name} does not end where the trial starts")
        plans.append((case, suffix, edges, end))
    if len({end for _, _, _, end in plans}) != 1:
        raise MeasureError(f"{constraint.kind} {constraint.pin}: the histories end at different times")
    end = plans[0][3]

    session = Session(folder, deck(cell, corner, netlist, cell.outputs, spec.CONSTRAINT_LOAD, inverter=inverter,
                                   copies=suffixes, options=CONSTRAINT_OPTIONS), name="history", program=program)
    state = {}
    try:
        for number, stall in enumerate(sorted({case.stall for case in constraint.cases})):
            lines = []
            for case, suffix, edges, _ in plans:
                lines += sources(cell.inputs, case.history.start, edges, corner.vdd, suffix)
            names = [name for case, suffix, _, _ in plans if case.stall == stall for name in held[suffix]]
            waves_name = f"history_{number}.txt"
            # Past the last edge nothing moves but leakage, so a stall may take long steps.
            max_step = max(MAX_STEP_NS, stall / 200)
            printed = session.send(lines + transient(end + stall * 1e-9, waves_name, [f"v({name})" for name in names],
                                                     max_step))
            waves = point_waves(printed, folder / waves_name)
            for name in names:
                column = waves.get(f"v({name})")
                if column is None:
                    raise MeasureError(f"the history run wrote no v({name})")
                state[name] = float(finite(column[-1], f"v({name}) after the history"))
    finally:
        session.close()
    return state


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


def search(probe, seed=None, floor=None):
    """Least offset that passes, given probe(offset) -> bool with passing offsets above failing ones.

    The search runs between a floor and the reference's offset, which passes by definition. It returns
    (offset, bound), where bound is True when the floor itself passed, so the value is the floor and not a
    boundary. A seed from the neighbouring points narrows the first bracket. A caller that knows an offset
    to fail gives it as the floor. The search is limited by counts of trials only.
    """
    floor = spec.CONSTRAINT_FLOOR_NS if floor is None else floor
    ceiling = spec.CONSTRAINT_REFERENCE_NS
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


def least_for_all(holds, count, first, seed=None):
    """Least offset at which every instance holds, searched on a growing set of instances.

    holds(index, offset) -> bool judges one instance. The search runs on the instances of first, and every
    other instance is then tried at the value found. Any that fails there joins the set, and the search
    goes on above that value, so the result is the one a search over every instance gives. Returns
    (offset, bound, binding), where binding is the instance that failed at the highest offset below the
    value, or the whole set where none failed.
    """
    if not first or any(not 0 <= index < count for index in first):
        raise MeasureError(f"no instances {list(first)} among {count}")
    active, floor, failed_at = list(first), None, {}

    def probe(offset):
        for index in active:
            if not holds(index, offset):
                failed_at[offset] = index
                return False
        return True

    for _ in range(count):
        value, bound = search(probe, seed, floor)
        failing = [index for index in range(count) if index not in active and not holds(index, value)]
        if not failing:
            below = [offset for offset in failed_at if offset < value]
            return value, bound, [failed_at[max(below)]] if below else active
        active += failing
        floor = seed = value
    raise MeasureError("the set of instances did not close")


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


def case_sessions(cell, corner, netlist, inverter, constraint, folder, program="ngspice"):
    """(sessions, suffixes): one ngspice for each case, whose operating point holds the nets that the
    case's history left charged at their volts, so that the trial's first edge finds them so."""
    suffixes = [f"_{index}" for index in range(len(constraint.cases))]
    held = held_nodes(cell, netlist, suffixes)
    state = history_state(cell, corner, netlist, inverter, constraint, suffixes, held, folder, program)
    sessions = []
    try:
        for suffix in suffixes:
            initial = {name: state[name] for name in held[suffix]}
            sessions.append(Session(folder, deck(cell, corner, netlist, cell.outputs, spec.CONSTRAINT_LOAD,
                                                 inverter=inverter, copies=(suffix,), options=CONSTRAINT_OPTIONS,
                                                 initial=initial), name=f"case{suffix}", program=program))
    except Exception:
        for session in sessions:
            session.close()
        raise
    return sessions, suffixes


def trial(session, cell, corner, constraint, case, suffix, offset, pre_slew, data_slew, waves):
    """(delay, glitch) of one case's instance with the pin offset ns from PRE's middle."""
    edges, pre_middle, stop = trial_edges(constraint.kind, constraint.pin, offset, pre_slew, data_slew)
    saved = [f"v(pre{suffix})", f"v({node(case.rail)}{suffix})", f"v(inv_{node(case.stay)}{suffix})"]
    lines = sources(cell.inputs, start_levels(constraint, case), edges, corner.vdd, suffix)
    found = point_waves(session.send(lines + transient(stop, Path(waves).name, saved)), waves)
    return judge(found, case, suffix, pre_middle, stop, corner.vdd)


def run_constraint(cell, corner, netlist, inverter, constraint, folder, program="ngspice"):
    folder = Path(folder)
    sessions, suffixes = case_sessions(cell, corner, netlist, inverter, constraint, folder, program)
    try:
        count = [0]

        def simulate(index, offset, pre_slew, data_slew):
            waves = folder / f"trial_{count[0]}.txt"
            count[0] += 1
            return trial(sessions[index], cell, corner, constraint, constraint.cases[index], suffixes[index], offset,
                         pre_slew, data_slew, waves)

        # The data edge of the reference run ends 2 ns before PRE moves, so only PRE's slew bears on it.
        values, references_by_slew, binding = {}, {}, [0]
        with open(folder / "records.jsonl", "w") as records:
            for pre_index, data_index in snake():
                pre_slew, data_slew = spec.CONSTRAINT_SLEWS[pre_index], spec.CONSTRAINT_SLEWS[data_index]
                record = {"group": f"{constraint.kind}_{constraint.pin}", "point": [pre_index, data_index]}
                first = count[0]
                try:
                    if pre_index not in references_by_slew:
                        references_by_slew[pre_index] = [
                            simulate(index, spec.CONSTRAINT_REFERENCE_NS, pre_slew, data_slew)
                            for index in range(len(suffixes))]
                    references = references_by_slew[pre_index]
                    outcomes = {}

                    def holds(index, offset):
                        if (index, offset) not in outcomes:
                            try:
                                result = simulate(index, offset, pre_slew, data_slew)
                                outcomes[(index, offset)] = passes([result], [references[index]])
                            except MeasureError:
                                outcomes[(index, offset)] = False
                        return outcomes[(index, offset)]

                    value, bound, binding = least_for_all(holds, len(suffixes), binding,
                                                          predict(values, pre_index, data_index))
                    values[(pre_index, data_index)] = value
                    record.update(status="ok", value=value, bound=int(bound), trials=count[0] - first,
                                  binding=binding,
                                  reference_delay=[delay * 1e9 for delay, _ in references],
                                  reference_glitch=[glitch for _, glitch in references])
                except MeasureError as error:
                    record.update(status="failed", error=str(error))
                write_record(records, record)
    finally:
        for session in sessions:
            session.close()
    return peak_memory_mb()
