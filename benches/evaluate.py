import math
import sys

from benches.charge_sharing import SEQUENCE
from benches.simulation import (NS, BenchError, check_supply, delay, figure, point_from_environment, pwl, run_ngspice,
                                worst)

# Short names of the figures, in the order of the ratio
CELLS = {"gu_dcvsl_xor2": "dcvsl", "gu_tgedcvsl_xor2": "tgedcvsl"}

# The kit's FO4 load on each rail, about 12 fF with the inverter's input
RAIL_LOAD = "8f"
INVERTER_LOAD = "5f"

# Cycle timing from the cycle start. The code is set up 1 ns before PRE rises, because the TG-EDCVSL gate
# needs a settled code at the evaluate edge, and it returns to spacer with PRE still high as in the pipeline.
CYCLE = 4 * NS
ARRIVE = 0.2 * NS
PRE_RISE = 1.2 * NS
SPACER = 2.6 * NS
PRE_FALL = 3.2 * NS
TRAN = "tran 5p {stop:.3f}n 0 10p"


def stimulus(sequence):
    edges = {name: [] for name in ("pre", "a", "a_n", "b", "b_n")}
    for index, (a, b) in enumerate(sequence):
        start = index * CYCLE
        edges["pre"] += [(start + PRE_RISE, 1), (start + PRE_FALL, 0)]
        for rail in ("a" if a else "a_n", "b" if b else "b_n"):
            edges[rail] += [(start + ARRIVE, 1), (start + SPACER, 0)]
    return [pwl(name.upper(), name, edges[name]) for name in edges]


def deck(point, cells, sequence=SEQUENCE):
    lines = [f"* evaluate delay of {' and '.join(cells)} at the kit FO4 load, code set up before PRE rises",
             f'.include "{point.header}"', f'.include "{point.netlist}"',
             "VDD vdd 0 {vdd}", *stimulus(sequence)]
    saved = ["v(vdd)", "v(pre)"]
    for cell in cells:
        short = CELLS[cell]
        y, y_n = f"y_{short}", f"yn_{short}"
        lines.append(f"X{short} pre a a_n b b_n {y} {y_n} vdd 0 {cell}")
        for rail in (y, y_n):
            lines += [f"XINV{rail} {rail}_inv {rail} vdd 0 sg13g2_inv_1",
                      f"C{rail} {rail} 0 {RAIL_LOAD}", f"C{rail}_inv {rail}_inv 0 {INVERTER_LOAD}"]
        saved += [f"v({y})", f"v({y_n})"]
    stop = len(sequence) * CYCLE
    lines += [".control", "set wr_singlescale", "set wr_vecnames", TRAN.format(stop=stop / NS),
              f"wrdata @WAVES@ {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(waves, vdd, cells, sequence=SEQUENCE):
    """Delay from PRE rising to the falling rail, both at 50%, for every cycle but the first, which has no
    previous code. A rail that never falls before the inputs leave has no delay."""
    check_supply(waves, vdd)
    half, records = vdd / 2, []
    for index in range(1, len(sequence)):
        (a, b), start = sequence[index], index * CYCLE
        trigger = waves.crossing("v(pre)", half, "rise", start + PRE_RISE - 0.1 * NS, start + SPACER)
        rail = "yn" if a ^ b else "y"
        for cell in cells:
            value = delay(waves, f"v({rail}_{CELLS[cell]})", half, "fall", trigger, start + SPACER)
            records.append({"cell": cell, "case": f"{a}{b} after {sequence[index - 1][0]}{sequence[index - 1][1]} "
                                                  f"in cycle {index}, {'Y_N' if a ^ b else 'Y'}",
                            "delay_ps": math.nan if value is None else value / 1e-12})
    return records


def summary(records, cells):
    """(name, value, where) of each figure: worst and mean per cell, and the ratio of the worst delays."""
    found, worsts = [], {}
    for cell in cells:
        chosen = [record for record in records if record["cell"] == cell]
        slowest = worst(chosen, "delay_ps")
        worsts[cell] = slowest["delay_ps"]
        found += [(f"{CELLS[cell]}_worst_ps", slowest["delay_ps"], f"{cell}, {slowest['case']}"),
                  (f"{CELLS[cell]}_mean_ps", sum(record["delay_ps"] for record in chosen) / len(chosen),
                   f"{cell}, {len(chosen)} cycles")]
    if len(cells) == 2:
        first, second = cells
        found.append((f"{CELLS[first]}_over_{CELLS[second]}", worsts[first] / worsts[second],
                      f"worst of {first} over worst of {second}"))
    return found


def main(arguments):
    try:
        cells = [cell for cell in CELLS if cell in arguments]
        if not cells or len(cells) != len(arguments):
            raise BenchError(f"name one or both cells of {', '.join(CELLS)}")
        point = point_from_environment()
        records = measure(run_ngspice(point.folder, "evaluate", deck(point, cells)), point.vdd, cells)
        for name, value, where in summary(records, cells):
            figure(name, value, f"{point.label}, {where}")
    except BenchError as error:
        print(f"evaluate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
