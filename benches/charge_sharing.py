import sys

from benches.simulation import NS, BenchError, check_supply, figure, point_from_environment, pwl, run_ngspice, worst

CELL = "gu_dcvsl_xor2"

# Each rail drives a kit sg13g2_inv_1 and a wire, and each inverter output carries 5 fF
LOADS = {"light": "1f", "wire": "5f", "fo4": "8f"}
INVERTER_LOAD = "5f"

# Every ordered pair of codes appears once as (previous, next) in a de Bruijn sequence of order 2 over the
# four codes. Its last step, 11 then 00, gave the deepest dip on the first layout.
SEQUENCE = [(0, 0), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (1, 1), (0, 1), (0, 1),
            (1, 0), (0, 1), (1, 1), (1, 0), (1, 0), (1, 1), (1, 1), (0, 0)]

# The sequence runs once for each arrival order of the two pairs, all after PRE rises, and for each order
# in which they return to spacer before PRE falls. The pair that arrives first joins the staying rail to
# nodes that the previous code left low before the other pair completes the path to the foot, so the
# arrival order changes the dip.
ORDERS = ["together", "A first", "B first"]
RETURNS = ["A first", "B first"]

# gu_tgedcvsl_xor2 needs its code before PRE rises, so it plays the same orders set up in precharge. The
# staying rail then shares its charge with the tree nodes at the evaluate edge itself.
SET_UP_ORDERS = [f"{order}, set up" for order in ORDERS]
CELLS = {"gu_dcvsl_xor2": ORDERS, "gu_tgedcvsl_xor2": SET_UP_ORDERS}

# Cycle timing from the cycle start
CYCLE = 4 * NS
PRE_RISE = 0.8 * NS
FIRST = 1.1 * NS
SECOND = 1.4 * NS
FIRST_SET_UP = 0.2 * NS
SECOND_SET_UP = 0.5 * NS
FIRST_SPACER = 2.6 * NS
SECOND_SPACER = 2.9 * NS
PRE_FALL = 3.2 * NS
STEP = "50p"


def cycles(sequence=SEQUENCE, orders=ORDERS, returns=RETURNS):
    """(code, arrival order, return order) of each cycle: the sequence once per pair of orders, each pass
    starting where the last ended."""
    passes = [(order, leaving) for order in orders for leaving in returns]
    found = [(sequence[0], *passes[0])]
    for order, leaving in passes:
        found += [(code, order, leaving) for code in sequence[1:]]
    return found


def stimulus(plan):
    edges = {name: [] for name in ("pre", "a", "a_n", "b", "b_n")}
    for index, ((a, b), order, leaving) in enumerate(plan):
        start = index * CYCLE
        edges["pre"] += [(start + PRE_RISE, 1), (start + PRE_FALL, 0)]
        first, second = (FIRST_SET_UP, SECOND_SET_UP) if order.endswith(", set up") else (FIRST, SECOND)
        a_arrive = start + (second if order.startswith("B first") else first)
        b_arrive = start + (second if order.startswith("A first") else first)
        a_leave = start + (SECOND_SPACER if leaving == "B first" else FIRST_SPACER)
        b_leave = start + (SECOND_SPACER if leaving == "A first" else FIRST_SPACER)
        edges["a" if a else "a_n"] += [(a_arrive, 1), (a_leave, 0)]
        edges["b" if b else "b_n"] += [(b_arrive, 1), (b_leave, 0)]
    return [pwl(name.upper(), name, edges[name]) for name in edges]


def deck(point, plan, cell=CELL):
    lines = [f"* {CELL} charge sharing with late data after every previous code, and the return to spacer",
             f'.include "{point.header}"', f'.include "{point.netlist}"',
             "VDD vdd 0 {vdd}", *stimulus(plan)]
    saved = ["v(vdd)", "v(pre)", "v(a)", "v(a_n)", "v(b)", "v(b_n)"]
    for load, capacitance in LOADS.items():
        y, y_n = f"y_{load}", f"yn_{load}"
        lines += [f"X{load} pre a a_n b b_n {y} {y_n} vdd 0 {cell}",
                  f"XINV{load}Y {y}_inv {y} vdd 0 sg13g2_inv_1",
                  f"XINV{load}YN {y_n}_inv {y_n} vdd 0 sg13g2_inv_1",
                  f"C{load}Y {y} 0 {capacitance}", f"C{load}YN {y_n} 0 {capacitance}",
                  f"C{load}YI {y}_inv 0 {INVERTER_LOAD}", f"C{load}YNI {y_n}_inv 0 {INVERTER_LOAD}"]
        saved += [f"v({node})" for node in (y, y_n, f"{y}_inv", f"{y_n}_inv")]
    stop = len(plan) * CYCLE + 0.5 * NS
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 10p {stop / NS:.3f}n 0 {STEP}",
              f"wrdata @WAVES@ {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_spacer_window(waves, vdd, code, start, stop):
    """PRE must stay high and both pairs must go from the code to spacer inside the window, or it is not the
    window that the spacer figures claim."""
    lowest, _ = waves.extremes("v(pre)", start, stop)
    if lowest < 0.9 * vdd:
        raise BenchError(f"PRE falls to {lowest:.4g} V between {start / NS:.3f} and {stop / NS:.3f} ns")
    high = ("a" if code[0] else "a_n", "b" if code[1] else "b_n")
    for rail in ("a", "a_n", "b", "b_n"):
        if rail in high and waves.at(f"v({rail})", start) < 0.9 * vdd:
            raise BenchError(f"{rail} is not high at the first spacer edge, {start / NS:.3f} ns")
        if waves.at(f"v({rail})", stop) > 0.1 * vdd:
            raise BenchError(f"{rail} is not at spacer when PRE falls, {stop / NS:.3f} ns")


def measure(waves, vdd, plan):
    """One record per load and code change: dip of the rail that stays high and glitch at its inverter
    while PRE is high, then droop of that rail and excursion of the low rail while the inputs go to spacer."""
    check_supply(waves, vdd)
    records = []
    for index in range(1, len(plan)):
        (previous, _, _), (code, order, leaving) = plan[index - 1], plan[index]
        start = index * CYCLE
        spacer, pre_fall = start + FIRST_SPACER, start + PRE_FALL
        check_spacer_window(waves, vdd, code, spacer, pre_fall)
        stays, falls = ("y", "yn") if code[0] ^ code[1] else ("yn", "y")
        for load in LOADS:
            # The other rail must fall, or the code was never evaluated and nothing here means anything
            waves.crossing(f"v({falls}_{load})", 0.1 * vdd, "fall", start + PRE_RISE, pre_fall)
            low, _ = waves.extremes(f"v({stays}_{load})", start + PRE_RISE, pre_fall)
            _, high = waves.extremes(f"v({stays}_{load}_inv)", start + PRE_RISE, pre_fall)
            held, _ = waves.extremes(f"v({stays}_{load})", spacer, pre_fall)
            least, greatest = waves.extremes(f"v({falls}_{load})", spacer, pre_fall)
            excursion = least if -least > greatest else greatest
            records.append({"cycle": index, "previous": "%d%d" % previous, "code": "%d%d" % code,
                            "order": order, "leaving": leaving, "load": load,
                            "rail": "Y" if stays == "y" else "Y_N", "low_rail": "Y" if falls == "y" else "Y_N",
                            "dip_pct": 100 * (1 - low / vdd), "glitch_pct": 100 * high / vdd,
                            "spacer_high_pct": 100 * (1 - held / vdd), "spacer_low_pct": 100 * abs(excursion) / vdd,
                            "low_side": "below VSS" if excursion < 0 else "above VSS"})
    return records


def where(record, label, key):
    rail = record["rail"]
    if key == "spacer_low_pct":
        rail = f"{record['low_rail']} {record['low_side']}"
    return (f"{label}, {record['previous']} to {record['code']} in cycle {record['cycle']} "
            f"({record['order']} in, {record['leaving']} to spacer), {rail} at the {record['load']} load")


def main(arguments=()):
    try:
        if len(arguments) > 1 or (arguments and arguments[0] not in CELLS):
            raise BenchError(f"name at most one cell of {', '.join(CELLS)}")
        cell = arguments[0] if arguments else CELL
        point, plan = point_from_environment(), cycles(orders=CELLS[cell])
        records = measure(run_ngspice(point.folder, "charge_sharing", deck(point, plan, cell)), point.vdd, plan)
        for key in ("glitch_pct", "dip_pct", "spacer_high_pct", "spacer_low_pct"):
            record = worst(records, key)
            figure(key, record[key], where(record, point.label, key))
    except BenchError as error:
        print(f"charge_sharing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
