import sys

from benches.simulation import (NS, BenchError, check_supply, figure, point_from_environment, pwl, run_ngspice,
                                subcircuit, worst)

US = 1e-6
START = 1 * NS
STALL = 100 * US
SETTLE = 10 * NS
KEEPER = "qn"
TRAN = "tran 1n {stop:.4f}u 0 1u"


# CELLS

class CElement:
    """gu_c2_x1: Q follows A and B where they agree and is held by the keeper where they differ."""

    cell = "gu_c2_x1"
    output = "Q"
    names = ("A", "B")
    walks = [("A first", [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]),
             ("B first", [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0)])]

    @staticmethod
    def rails(state):
        return {"a": state[0], "b": state[1]}

    @staticmethod
    def requests(state):
        return state

    @staticmethod
    def function(state):
        """The output level that the inputs force, or None where the keeper alone holds it."""
        a, b = state
        return a if a == b else None

    def describe(self, state):
        return ", ".join(f"{name} {value}" for name, value in zip(self.names, state))


class AsymmetricCElement(CElement):
    """gu_ac2p_x1: Q rises on A and P both high, falls on A low, and is held with A high and P low."""

    cell = "gu_ac2p_x1"
    names = ("A", "P")
    walks = [("P falls first", [(0, 0), (1, 0), (1, 1), (1, 0), (0, 0)])]

    @staticmethod
    def rails(state):
        return {"a": state[0], "p": state[1]}

    @staticmethod
    def function(state):
        a, p = state
        if not a:
            return 0
        return 1 if p else None


def completion_walk(code, order):
    """All spacer, the first bit valid, the code, the first bit back to spacer, all spacer again."""
    a_only, b_only = (code[0], None), (None, code[1])
    first, second = (a_only, b_only) if order == "A first" else (b_only, a_only)
    return [(None, None), first, code, second, (None, None)]


class Completion(CElement):
    """gu_cd2_x1: DONE rises with both bits valid, falls with both at spacer, and is held with one valid.
    A state is (a, b) with None for a bit at spacer."""

    cell = "gu_cd2_x1"
    output = "DONE"
    names = ("A", "B")
    walks = [(f"code {a}{b}, {order}", completion_walk((a, b), order))
             for a in (0, 1) for b in (0, 1) for order in ("A first", "B first")]

    @staticmethod
    def rails(state):
        a, b = state
        return {"a": int(a == 1), "a_n": int(a == 0), "b": int(b == 1), "b_n": int(b == 0)}

    @staticmethod
    def requests(state):
        return tuple(int(bit is not None) for bit in state)

    @staticmethod
    def function(state):
        valid = [bit is not None for bit in state]
        if all(valid):
            return 1
        return None if any(valid) else 0

    def describe(self, state):
        return ", ".join(f"{name} {'spacer' if value is None else value}" for name, value in zip(self.names, state))


PLANS = {plan.cell: plan for plan in (CElement(), AsymmetricCElement(), Completion())}


# WALK

def levels(plan, walk):
    """(level, held) of the output in each state of a walk, from the cell's function. A held state keeps the
    level that the state before it left.

    Each step must be a legal handshake move: exactly one request changes, and only from the output level to
    its complement, so no input withdraws before the output has answered it."""
    found, level, previous = [], None, None
    for state in walk:
        if previous is not None:
            moved = [(before, after) for before, after in zip(plan.requests(previous), plan.requests(state))
                     if before != after]
            if len(moved) != 1 or moved[0][0] != level:
                raise BenchError(f"{plan.cell}: {plan.describe(previous)} to {plan.describe(state)} with "
                                 f"{plan.output} at {level} is no handshake step")
        forced = plan.function(state)
        if forced is None and level is None:
            raise BenchError(f"{plan.cell}: the walk starts in a held state, {plan.describe(state)}")
        level = level if forced is None else forced
        found.append((level, forced is None))
        previous = state
    return found


def moments(walk):
    return [START + step * STALL for step in range(len(walk))]


def stop_time(plan):
    return START + max(len(walk) for _, walk in plan.walks) * STALL


def describe(plan, label, step, state, level, held):
    where = "on its keeper" if held else "driven"
    return (f"{label}, step {step + 1}, {plan.describe(state)}, {plan.output} {'high' if level else 'low'} "
            f"{where}")


# DECK

def keeper_probe(index):
    return f"v(xdut_{index}.{KEEPER})"


def check_netlist(plan, text):
    """The cell's ports must be the ones that the deck drives, and its keeper node must exist, or the probe
    would read another node or none."""
    lines, start, stop, ports = subcircuit(text, plan.cell)
    wanted = {rail.upper() for rail in plan.rails(plan.walks[0][1][0])} | {plan.output, "VDD", "VSS"}
    if {port.upper() for port in ports} != wanted or len(ports) != len(wanted):
        raise BenchError(f"{plan.cell} has ports {' '.join(ports)}, not {' '.join(sorted(wanted))}")
    nodes = {word.lower() for line in lines[start + 1:stop] for word in line.split()[1:]}
    if KEEPER not in nodes:
        raise BenchError(f"{plan.cell} has no node {KEEPER} in its netlist")
    return ports


def copy_lines(plan, ports, index, walk):
    """One cell with its inputs driven by kit inverters and its output loading one."""
    suffix = f"_{index}"
    schedule = list(zip(moments(walk), walk))
    lines, saved = [], []

    # Each driver input is the complement of its rail
    for rail, first in plan.rails(walk[0]).items():
        edges = [(moment, 1 - plan.rails(state)[rail]) for moment, state in schedule]
        lines += [pwl(f"D{rail.upper()}{suffix}", f"d{rail}{suffix}", edges, start=1 - first),
                  f"XDRV{rail.upper()}{suffix} {rail}{suffix} d{rail}{suffix} vdd 0 sg13g2_inv_1"]
        saved += [f"v(d{rail}{suffix})", f"v({rail}{suffix})"]

    output = plan.output.lower()
    nodes = {"VDD": "vdd", "VSS": "0"}
    nodes.update({port.upper(): f"{port.lower()}{suffix}" for port in ports if port.upper() not in nodes})
    lines += [f"XDUT{suffix} {' '.join(nodes[port.upper()] for port in ports)} {plan.cell}",
              f"XLOAD{suffix} {output}l{suffix} {output}{suffix} vdd 0 sg13g2_inv_1"]
    return lines, saved + [f"v({output}{suffix})", keeper_probe(index)]


def deck(point, plan, ports):
    lines = [f"* {plan.cell} held for {STALL / US:g} us in every state of a handshake walk",
             f'.include "{point.header}"', f'.include "{point.netlist}"', "VDD vdd 0 {vdd}"]
    saved = ["v(vdd)"]
    for index, (_, walk) in enumerate(plan.walks):
        more, probes = copy_lines(plan, ports, index, walk)
        lines += more
        saved += probes

    # Gear integration, because trapezoidal steps that grow towards 1 us leave the held nodes ringing after
    # every edge.
    lines += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
              TRAN.format(stop=stop_time(plan) / US), f"wrdata @WAVES@ {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def check_inputs(plan, waves, vdd, index, state, previous, moment, start, stop):
    """Each rail that changes must cross half VDD within the settling time, and every driver input and rail
    must sit at the level of the state, or the figures would name the wrong state."""
    rails = plan.rails(state)
    if previous is not None:
        for rail, level in rails.items():
            if level != plan.rails(previous)[rail]:
                waves.crossing(f"v({rail}_{index})", vdd / 2, "rise" if level else "fall", moment, start)
    bounds = [(f"d{rail}_{index}", 1 - level, 0.1) for rail, level in rails.items()]
    bounds += [(f"{rail}_{index}", level, 0.5) for rail, level in rails.items()]
    for node, level, margin in bounds:
        low, high = waves.extremes(f"v({node})", start, stop)
        if (low < (1 - margin) * vdd) if level else (high > margin * vdd):
            raise BenchError(f"{node} leaves its level in {plan.describe(state)}, "
                             f"{start / US:.4f} to {stop / US:.4f} us")


def distance(waves, name, level, vdd, start, stop):
    """Greatest distance of a node from a supply level over a window, in % of VDD."""
    low, high = waves.extremes(name, start, stop)
    return 100 * max(abs(low - level * vdd), abs(high - level * vdd)) / vdd


def measure(plan, waves, vdd):
    """One record per copy and state: the greatest distance of the output and of the keeper node from their
    levels (% of VDD), from SETTLE after the state's edge to the next edge."""
    check_supply(waves, vdd)
    stop = stop_time(plan)
    records = []
    for index, (label, walk) in enumerate(plan.walks):
        starts = moments(walk)
        ends = starts[1:] + [stop]
        previous = None
        for step, (state, (level, held), moment, end) in enumerate(zip(walk, levels(plan, walk), starts, ends)):
            start = moment + SETTLE
            check_inputs(plan, waves, vdd, index, state, previous, moment, start, end)
            records.append({"case": describe(plan, label, step, state, level, held), "held": held,
                            "hold_pct": distance(waves, f"v({plan.output.lower()}_{index})", level, vdd, start, end),
                            "hold_qn_pct": distance(waves, keeper_probe(index), 1 - level, vdd, start, end)})
            previous = state
    return records


def run(plan, point):
    ports = check_netlist(plan, point.netlist.read_text())
    waves = run_ngspice(point.folder, "hold", deck(point, plan, ports))
    return measure(plan, waves, point.vdd)


def main(arguments):
    try:
        if len(arguments) != 1 or arguments[0] not in PLANS:
            raise BenchError(f"name one cell of {', '.join(PLANS)}")
        plan, point = PLANS[arguments[0]], point_from_environment()
        records = run(plan, point)
        for key in ("hold_pct", "hold_qn_pct"):
            record = worst(records, key)
            figure(key, record[key], f"{point.label}, {record['case']}")
    except BenchError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
