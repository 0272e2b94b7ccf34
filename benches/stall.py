import sys

from benches.simulation import NS, BenchError, check_supply, figure, point_from_environment, pwl, run_ngspice, worst

CELLS = ("gu_dcvsl_xor2", "gu_tgedcvsl_xor2")
CODES = [(a, b) for a in (0, 1) for b in (0, 1)]
ORDERS = ["A first", "B first"]

US = 1e-6
NA = 1e-9
START = 1 * NS
STALL = 100 * US
SETTLE = 10 * NS
SETTLED = 90 * US  # into each state, once the floating tree nodes have stopped recharging
TRAN = "tran 1n {stop:.4f}u 0 1u"


def cases():
    return [(code, order) for code in CODES for order in ORDERS]


def states(code, order):
    """(start, (pre, a, b)) of each stalled state, with a and b at None for spacer.

    The states follow the pipeline: the first pair valid, the code, PRE rising on it, the first pair back to
    spacer, both at spacer, PRE falling. The same pair moves first on the way in and out, so the four codes
    in both orders meet every partly valid state twice with PRE low and twice with PRE high.
    """
    first, second = ("a", "b") if order == "A first" else ("b", "a")
    sequence = [(0, {first}), (0, {first, second}), (1, {first, second}), (1, {second}), (1, set()), (0, set())]
    found = []
    for index, (pre, valid) in enumerate(sequence):
        state = (pre, code[0] if "a" in valid else None, code[1] if "b" in valid else None)
        found.append((START + index * STALL, state))
    return found


def rail_levels(state):
    """The level, 0 or 1, of each input rail in a state."""
    _, a, b = state
    return {"a": int(a == 1), "a_n": int(a == 0), "b": int(b == 1), "b_n": int(b == 0)}


def output_levels(code, state):
    """Both rails are high in precharge. With PRE high the rail of the evaluated code stays low."""
    if not state[0]:
        return {"y": 1, "yn": 1}
    return {"y": 1, "yn": 0} if code[0] ^ code[1] else {"y": 0, "yn": 1}


def describe(state):
    pre, a, b = state
    value = {None: "spacer", 0: "0", 1: "1"}
    return f"PRE {'high' if pre else 'low'}, A {value[a]}, B {value[b]}"


def stop_time(plan):
    return max(states(*case)[-1][0] for case in plan) + STALL


# DECK

def copy_lines(cell, index, code, order):
    """One gate with its own supply, shared by its input drivers, and an inverter load on each rail."""
    suffix = f"_{index}"
    schedule = states(code, order)
    pre_edges = [(moment, state[0]) for moment, state in schedule]
    lines = [f"VSUP{suffix} vdd{suffix} 0 {{vdd}}", pwl(f"PRE{suffix}", f"pre{suffix}", pre_edges)]

    # Each driver input is the complement of its rail
    for rail in ("a", "a_n", "b", "b_n"):
        edges = [(moment, 1 - rail_levels(state)[rail]) for moment, state in schedule]
        lines += [pwl(f"D{rail.upper()}{suffix}", f"d{rail}{suffix}", edges, start=1),
                  f"XDRV{rail.upper()}{suffix} {rail}{suffix} d{rail}{suffix} vdd{suffix} 0 sg13g2_inv_1"]

    lines += [f"XDUT{suffix} pre{suffix} a{suffix} a_n{suffix} b{suffix} b_n{suffix} y{suffix} yn{suffix} "
              f"vdd{suffix} 0 {cell}",
              f"XLOADY{suffix} yl{suffix} y{suffix} vdd 0 sg13g2_inv_1",
              f"XLOADYN{suffix} ynl{suffix} yn{suffix} vdd 0 sg13g2_inv_1"]
    nodes = ("vdd", "pre", "da", "da_n", "db", "db_n", "a", "a_n", "b", "b_n", "y", "yn")
    saved = [f"v({node}{suffix})" for node in nodes]
    return lines, saved + [f"i(vsup{suffix})"]


def deck(point, cell, plan):
    lines = [f"* {cell} stalled for {STALL / US:g} us in every state of the pipeline",
             f'.include "{point.header}"', f'.include "{point.netlist}"', "VDD vdd 0 {vdd}"]
    saved = ["v(vdd)"]
    for index, (code, order) in enumerate(plan):
        more, probes = copy_lines(cell, index, code, order)
        lines += more
        saved += probes

    # Gear integration, because trapezoidal steps of microseconds leave a decaying error of microamperes in
    # the supply currents after every edge, far above the leakage that this deck measures.
    lines += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
              TRAN.format(stop=stop_time(plan) / US), f"wrdata @WAVES@ {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def check_state(waves, vdd, index, state, start, stop):
    """PRE and the driver inputs must sit at the levels of the state, or the figures would name the wrong
    state. The rails themselves need only the right logic level, because a gate that fights its drivers
    pulls them off their levels, and that shows in the supply current."""
    levels = rail_levels(state)
    bounds = [(f"pre_{index}", state[0], 0.1)]
    bounds += [(f"d{rail}_{index}", 1 - level, 0.1) for rail, level in levels.items()]
    bounds += [(f"{rail}_{index}", level, 0.5) for rail, level in levels.items()]
    for node, level, margin in bounds:
        low, high = waves.extremes(f"v({node})", start, stop)
        if (low < (1 - margin) * vdd) if level else (high > margin * vdd):
            raise BenchError(f"{node} leaves its level in {describe(state)}, {start / US:.4f} to {stop / US:.4f} us")


def measure(waves, vdd, plan):
    """One record per copy and stalled state: the greatest distance of a rail from its level (% of VDD) from
    SETTLE after the state's edge to the next edge, and the greatest supply current of the gate and its
    drivers (nA) over the last part of the stall."""
    check_supply(waves, vdd)
    stop = stop_time(plan)
    records = []
    for index, (code, order) in enumerate(plan):
        check_supply(waves, vdd, f"v(vdd_{index})")
        schedule = states(code, order)
        ends = [moment for moment, _ in schedule[1:]] + [stop]
        for (moment, state), end in zip(schedule, ends):
            start = moment + SETTLE
            check_state(waves, vdd, index, state, start, end)
            distances = {}
            for rail, level in output_levels(code, state).items():
                low, high = waves.extremes(f"v({rail}_{index})", start, end)
                distances[rail] = max(abs(low - level * vdd), abs(high - level * vdd))
            rail = max(distances, key=distances.get)
            least, greatest = waves.extremes(f"i(vsup_{index})", moment + SETTLED, end)
            records.append({"case": f"code {code[0]}{code[1]}, {order}, {describe(state)}",
                            "rail": "Y" if rail == "y" else "Y_N",
                            "retention_pct": 100 * distances[rail] / vdd,
                            "stall_current_na": max(-least, greatest) / NA})
    return records


def main(arguments):
    try:
        if len(arguments) != 1 or arguments[0] not in CELLS:
            raise BenchError(f"name one cell of {', '.join(CELLS)}")
        cell, point, plan = arguments[0], point_from_environment(), cases()
        records = measure(run_ngspice(point.folder, "stall", deck(point, cell, plan)), point.vdd, plan)
        retention = worst(records, "retention_pct")
        figure("retention_pct", retention["retention_pct"],
               f"{point.label}, {retention['case']}, {retention['rail']}")
        current = worst(records, "stall_current_na")
        figure("stall_current_na", current["stall_current_na"], f"{point.label}, {current['case']}")
    except BenchError as error:
        print(f"stall: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
