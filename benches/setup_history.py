import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.simulation import (NS, BenchError, check_supply, delay, figure, growth, point_from_environment, pwl,
                                run_ngspice, subcircuit, worst)
from gudrel import liberty
from gudrel.char.spec import CORNERS, SLEW_SHARE

CELLS = ("gu_tgedcvsl_xor2",)
LIBRARIES = Path(__file__).resolve().parents[1] / "lib"
PS = 1e-12

# The Liberty setup is read at the centre of its grid, PRE and data slew both 0.08 ns (20 to 80%)
SLEW = 0.08
RAMP = SLEW / SLEW_SHARE * NS
VARIABLES = ["related_pin_transition", "constrained_pin_transition"]

# The pass rule of the Liberty header, whose wording must still hold these parts
CRITERION = ("sg13g2_inv_1 and 1 fF", "2 ns of setup")
REFERENCE_SETUP = 2 * NS
RAIL_LOAD = "1f"
SETTLE = 0.6 * NS

PINS = ("A", "A_N")
OTHER_FIRST, PIN_FIRST = "other pair first", "pin pair first"
HISTORIES = (OTHER_FIRST, PIN_FIRST)

# History timing. The previous token's B pair arrives first, then its A pair, and PRE evaluates it.
FIRST = 0.5 * NS
SECOND = 1.0 * NS
PRE_RISE = 1.5 * NS
FIRST_SPACER = 2.5 * NS
SECOND_SPACER = 3.0 * NS
PRE_FALL = 3.5 * NS
NEW_B = 4.5 * NS
PRE_MIDDLE = 7.2 * NS  # 50% point of the final PRE edge
TRAN = "tran 1p {stop:.4f}n 0 5p"


# LIBERTY

def library_path(environment=None, folder=LIBRARIES):
    """The committed Liberty of the corner that signoff runs, which must be the characterised corner."""
    environment = os.environ if environment is None else environment
    name = environment.get("SIGNOFF_CORNER", "")
    if name not in CORNERS:
        raise BenchError(f"corner {name or '(unset)'} has no Liberty; the library is characterised at "
                         f"{', '.join(CORNERS)}")
    corner = CORNERS[name]
    try:
        vdd, temp = float(environment.get("SIGNOFF_VDD", "")), float(environment.get("SIGNOFF_TEMP", ""))
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    if not (math.isclose(vdd, corner.vdd, abs_tol=1e-6) and math.isclose(temp, corner.temp, abs_tol=1e-6)):
        raise BenchError(f"corner {name} runs at {vdd:g} V {temp:g} C, but {corner.library} is characterised at "
                         f"{corner.vdd:g} V {corner.temp:g} C")
    process = environment.get("SIGNOFF_PROCESS", corner.process)
    if process != corner.process:
        raise BenchError(f"corner {name} runs the {process} models, but {corner.library} is characterised with "
                         f"{corner.process}")
    path = Path(folder) / f"{corner.library}.lib"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def grid_index(values, wanted, what):
    found = [index for index, value in enumerate(values) if math.isclose(value, wanted, rel_tol=1e-9)]
    if len(found) != 1:
        raise BenchError(f"{what} {wanted:g} ns is no point of the index {values}")
    return found[0]


def setup_of(library, cell, pin):
    """Setup of pin to PRE rising in seconds, at PRE and data slew SLEW."""
    arcs = [group for group in library.child("cell", cell).child("pin", pin).children("timing")
            if group.value("related_pin") == "PRE" and group.value("timing_type") == "setup_rising"]
    if len(arcs) != 1:
        raise BenchError(f"{cell} {pin}: {len(arcs)} setup_rising arcs from PRE, not one")
    table = arcs[0].child("rise_constraint").table
    if table is None or table.variables != VARIABLES:
        raise BenchError(f"{cell} {pin}: the setup table is not indexed by {' and '.join(VARIABLES)}")
    rows, columns = table.indices
    position = (grid_index(rows, SLEW, "PRE slew"), grid_index(columns, SLEW, "data slew"))
    return table.entry(position) * NS


def library_setups(path, cell):
    """{pin: setup in seconds} of the A pair, from a Liberty file that states the pass rule in use."""
    try:
        library = liberty.read(path)
        if library.value("time_unit") != "1ns":
            raise BenchError(f"{path}: time_unit is {library.value('time_unit')}, not 1ns")
        comment = library.value("comment", "")
        missing = [part for part in CRITERION if part not in comment]
        if missing:
            raise BenchError(f"{path}: the setup criterion in its comment no longer names {', '.join(missing)}")
        return {pin: setup_of(library, cell, pin) for pin in PINS}
    except liberty.LibertyError as error:
        message = str(error)
        raise BenchError(message if message.startswith(str(path)) else f"{path}: {message}") from None


# RUNS

@dataclass(frozen=True)
class Run:
    pin: str
    code: tuple
    history: str
    kind: str  # reference or trial
    setup: float

    @property
    def previous(self):
        """The token evaluated before: the same code, or the code with its A bit flipped."""
        a, b = self.code
        return self.code if self.history == OTHER_FIRST else (1 - a, b)

    @property
    def pin_start(self):
        return PRE_MIDDLE - self.setup - RAMP / 2

    @property
    def stop(self):
        return max(PRE_MIDDLE, PRE_MIDDLE - self.setup) + RAMP / 2 + SETTLE

    def describe(self):
        return f"{self.pin}, code {self.code[0]}{self.code[1]}, {self.history}"


def codes_with(pin):
    return [(a, b) for a in (0, 1) for b in (0, 1) if (a == 1) == (pin == "A")]


def plan(setups):
    """A reference and a trial for every pin, code that holds it and history, in that order."""
    runs = []
    for pin, setup in setups.items():
        if not -1 * NS < setup <= REFERENCE_SETUP:
            raise BenchError(f"the setup of {pin}, {setup / PS:.1f} ps, is outside the bench's span of -1 to 2 ns")
    for pin in PINS:
        for code in codes_with(pin):
            for history in HISTORIES:
                runs += [Run(pin, code, history, "reference", REFERENCE_SETUP),
                         Run(pin, code, history, "trial", setups[pin])]
    return runs


def high_rails(code):
    a, b = code
    return ("a" if a else "a_n", "b" if b else "b_n")


def rails(code):
    """(falling, staying) output rail: Y falls on equal bits."""
    return ("y", "yn") if code[0] == code[1] else ("yn", "y")


def edges(run):
    """(time, level) edges of PRE and each input rail: the history, the new B pair, then the pin and PRE."""
    old_a, old_b = high_rails(run.previous)
    pin, new_b = high_rails(run.code)
    leaving = (old_b, old_a) if run.history == OTHER_FIRST else (old_a, old_b)
    found = {name: [] for name in ("pre", "a", "a_n", "b", "b_n")}
    found["pre"] += [(PRE_RISE, 1), (PRE_FALL, 0), (PRE_MIDDLE - RAMP / 2, 1, RAMP)]
    found[old_b].append((FIRST, 1))
    found[old_a].append((SECOND, 1))
    found[leaving[0]].append((FIRST_SPACER, 0))
    found[leaving[1]].append((SECOND_SPACER, 0))
    found[new_b].append((NEW_B, 1))
    found[pin].append((run.pin_start, 1, RAMP))
    return found


# DECK

def probe(node, index):
    return f"v(xrun_{index}.{node})" if node in ("f", "fn") else f"v({node}_{index})"


def copy_lines(cell, index, run):
    """One gate with its own sources, and a kit inverter and 1 fF on each rail."""
    suffix = f"_{index}"
    lines = [pwl(f"{name.upper()}{suffix}", f"{name}{suffix}", found) for name, found in edges(run).items()]
    lines.append(f"XRUN{suffix} pre{suffix} a{suffix} a_n{suffix} b{suffix} b_n{suffix} y{suffix} yn{suffix} "
                 f"vdd 0 {cell}")
    for rail in ("y", "yn"):
        lines += [f"XINV{rail.upper()}{suffix} {rail}_inv{suffix} {rail}{suffix} vdd 0 sg13g2_inv_1",
                  f"C{rail.upper()}{suffix} {rail}{suffix} 0 {RAIL_LOAD}"]
    return lines, [probe(node, index) for node in ("pre", "y", "yn", "y_inv", "yn_inv", "f", "fn")]


def deck(point, cell, runs):
    lines = [f"* {cell} setup of A and A_N to PRE after a previous token, Liberty setup against 2 ns",
             f'.include "{point.header}"', f'.include "{point.netlist}"', "VDD vdd 0 {vdd}"]
    saved = ["v(vdd)"]
    for index, run in enumerate(runs):
        more, probes = copy_lines(cell, index, run)
        lines += more
        saved += probes
    stop = max(run.stop for run in runs) + 0.1 * NS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              TRAN.format(stop=stop / NS), f"wrdata @WAVES@ {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_netlist(text, cell):
    """f and fn must be nets of the cell, or their probes would read nothing."""
    lines, start, stop, _ = subcircuit(text, cell)
    nodes = {word.lower() for line in lines[start + 1:stop] for word in line.split()[1:]}
    missing = [net for net in ("f", "fn") if net not in nodes]
    if missing:
        raise BenchError(f"{cell} has no net {' or '.join(missing)} in its netlist")


# MEASUREMENT

def check_history(waves, vdd, index, run):
    """The previous token must have been evaluated and both rails precharged again before the pin moves, or the
    run does not start from the state that it claims."""
    falling, _ = rails(run.previous)
    waves.crossing(probe(falling, index), 0.1 * vdd, "fall", PRE_RISE, FIRST_SPACER)
    for rail in ("y", "yn"):
        level = waves.at(probe(rail, index), min(run.pin_start, PRE_MIDDLE - RAMP / 2))
        if level < 0.9 * vdd:
            raise BenchError(f"{run.describe()}, {run.kind}: {rail} is at {level:.3f} V before the evaluate edge")


def measure_run(waves, vdd, index, run, glitch_start):
    """Delay of the falling rail from PRE (50% to 50%), glitch at the staying rail's inverter (% of VDD) from
    glitch_start, the staying rail's lowest level, and f and fn as the pin starts to move."""
    check_history(waves, vdd, index, run)
    falling, staying = rails(run.code)
    half = vdd / 2
    trigger = waves.crossing(probe("pre", index), half, "rise", PRE_MIDDLE - RAMP, run.stop)
    value = delay(waves, probe(falling, index), half, "fall", trigger, run.stop)
    inverter = probe(f"{staying}_inv", index)
    _, peak = waves.extremes(inverter, glitch_start, run.stop)
    lowest, _ = waves.extremes(probe(staying, index), glitch_start, run.stop)
    return {"delay": run.stop - trigger if value is None else value, "bound": value is None,
            "glitch_pct": 100 * (peak - waves.at(inverter, glitch_start)) / vdd, "stay_low": lowest,
            "f": waves.at(probe("f", index), run.pin_start), "fn": waves.at(probe("fn", index), run.pin_start)}


def compare(run, reference, trial, vdd):
    """One record per pin, code and history: growth of the trial's delay over the reference's (%), and the
    trial's glitch above the reference's (% of VDD)."""
    if reference["bound"] or reference["stay_low"] < vdd / 2:
        raise BenchError(f"{run.describe()}: the reference does not evaluate its code, so it is no reference")
    return {"case": run.describe(), "pin": run.pin, "setup": run.setup, "falling": rails(run.code)[0],
            "reference": reference, "trial": trial,
            "pushout_pct": growth(trial["delay"], reference["delay"]),
            "glitch_pct": trial["glitch_pct"] - reference["glitch_pct"]}


def measure(waves, vdd, runs):
    check_supply(waves, vdd)
    glitch_start = min(run.pin_start for run in runs) - 0.05 * NS
    results = [measure_run(waves, vdd, index, run, glitch_start) for index, run in enumerate(runs)]
    records = []
    for index in range(0, len(runs), 2):
        reference, trial = runs[index], runs[index + 1]
        if (reference.kind, trial.kind) != ("reference", "trial") or reference.code != trial.code \
                or reference.history != trial.history:
            raise BenchError(f"run {index} and {index + 1} are no reference and trial of one case")
        records.append(compare(trial, results[index], results[index + 1], vdd))
    return records


def name(rail):
    return "Y" if rail == "y" else "Y_N"


def line(record, vdd):
    """A comment line for the reader, with the trial's state of f and fn and both runs' figures."""
    trial, reference = record["trial"], record["reference"]
    falling, staying = name(record["falling"]), name("yn" if record["falling"] == "y" else "y")
    text = (f"# {record['case']}: setup {record['setup'] / PS:.1f} ps, f {trial['f']:.3f} V fn {trial['fn']:.3f} V "
            f"as {record['pin']} rises, {falling} {trial['delay'] / PS:.1f} ps against {reference['delay'] / PS:.1f} ps "
            f"({record['pushout_pct']:+.1f}%), glitch {trial['glitch_pct']:.2f}% against "
            f"{reference['glitch_pct']:.2f}% of VDD, {staying} down to {trial['stay_low']:.3f} V against "
            f"{reference['stay_low']:.3f} V")
    if trial["bound"]:
        text += f", {falling} never crosses 50% and its delay is the window's end, a lower bound"
    if trial["stay_low"] < vdd / 2:
        text += f", {staying} falls through 50% as well"
    return text


def main(arguments):
    try:
        if len(arguments) != 1 or arguments[0] not in CELLS:
            raise BenchError(f"name one cell of {', '.join(CELLS)}")
        cell, point = arguments[0], point_from_environment()
        setups = library_setups(library_path(), cell)
        check_netlist(point.netlist.read_text(), cell)
        runs = plan(setups)
        records = measure(run_ngspice(point.folder, "setup_history", deck(point, cell, runs)), point.vdd, runs)
        for pin in PINS:
            print(f"# setup of {pin} to PRE rising in the Liberty: {setups[pin] / PS:.2f} ps")
        for record in records:
            print(line(record, point.vdd))
        for key in ("pushout_pct", "glitch_pct"):
            record = worst(records, key)
            bound = key == "pushout_pct" and record["trial"]["bound"]
            figure(key, record[key], f"{point.label}, {record['case']}"
                                     f"{' (a lower bound, the falling rail never crosses 50%)' if bound else ''}")
    except BenchError as error:
        print(f"setup_history: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
