#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(REPO / "sim" / "sizing"))
from measure import (  # noqa: E402
    MeasureError, agree as agree_within, write_spiceinit, deck_measures as read_measures,
    crossing, read_waves, value_at, window_min, worst,
)

BUILD = REPO / "build" / "extracted_delay"
EXTRACTED = REPO / "build" / "extracted"
COMMAND = "make data-delay"
NS = 1e-9

# CORNER, LOAD AND INPUT EDGE
VDD = 1.20
LOAD = 11.5e-15
SLEW = 60e-12  # 20 to 80%
RAMP = SLEW / 0.6  # 0 to 100%, so 100 ps

LIMITS = {"low": 0.10, "high": 0.90, "logic": 0.50}
TOLERANCE = {"time": (0.02, 1e-12), "energy": (0.01, 0.0)}

# Deck node of every port, matched by name because the kit cell's netlist lists X first
CELLS = {
    "gu_dcvsl_xor2": {"PRE": "pre", "A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "Y": "y", "Y_N": "y_n",
                      "VDD": "vgu", "VSS": "0"},
    "sg13g2_xor2_1": {"A": "ka", "B": "kb", "X": "x", "VDD": "vkit", "VSS": "0"},
}
COLUMNS = ("v(pre)", "v(a)", "v(a_n)", "v(b)", "v(b_n)", "v(y)", "v(y_n)", "i(vgu)",
           "v(ka)", "v(kb)", "v(x)", "i(vkit)")
SECOND = ("check_gu_delay", "check_gu_charge", "check_kit_delay", "check_kit_charge")

# SCHEDULE
# Both cells run 5 ns cycles after one lead-in cycle. Within a gu_dcvsl_xor2 cycle PRE rises at 0.5 ns,
# the first pair arrives at 1 ns and the last at 2 ns, both pairs return to spacer at 3.3 ns and PRE falls
# at 3.8 ns. The kit cell's input steps at 1 ns into its cycle.
CYCLE = 5 * NS
LEAD_IN = CYCLE
PRE_RISE, FIRST, LAST, SPACER, PRE_FALL = 0.5 * NS, 1.0 * NS, 2.0 * NS, 3.3 * NS, 3.8 * NS
KIT_EDGE = 1.0 * NS

VECTORS = [((a, b), last) for last in ("a", "b") for a, b in ((0, 0), (0, 1), (1, 0), (1, 1))]
# The lead-in repeats the last vector, so the first measured cycle has the history of a repeated loop
LEAD_VECTOR = VECTORS[-1]

# A closed walk from A=B=0 through every single-input arc once, with X toggling on every step
KIT_STEPS = [("a", 1), ("b", 1), ("a", 0), ("b", 0), ("b", 1), ("a", 1), ("b", 0), ("a", 0)]
# The run goes on past the last window, whose end is otherwise the final sample
TSTOP = LEAD_IN + max(len(VECTORS), len(KIT_STEPS)) * CYCLE + 0.5 * NS

BEGIN = "<!-- data-delay begin -->"
END = "<!-- data-delay end -->"


class RunError(Exception):
    pass


# STIMULUS

def rail(pair, level):
    """Input rail of pair a or b that rises for the given level."""
    return pair if level else f"{pair}_n"


def falling_rail(code):
    return "y_n" if code[0] ^ code[1] else "y"


def gu_edges():
    edges = {node: [] for node in ("pre", "a", "a_n", "b", "b_n")}
    for index, ((a, b), last) in enumerate([LEAD_VECTOR] + VECTORS):
        start = index * CYCLE
        first = "b" if last == "a" else "a"
        levels = {"a": a, "b": b}
        edges["pre"] += [(start + PRE_RISE, 1), (start + PRE_FALL, 0)]
        edges[rail(first, levels[first])] += [(start + FIRST, 1), (start + SPACER, 0)]
        edges[rail(last, levels[last])] += [(start + LAST, 1), (start + SPACER, 0)]
    return edges


def kit_edges():
    edges = {"ka": [], "kb": []}
    for index, (pin, level) in enumerate(KIT_STEPS):
        edges[f"k{pin}"].append((LEAD_IN + index * CYCLE + KIT_EDGE, level))
    return edges


def ramp_points(node, edges):
    """Straight ramps of RAMP from 0 to 100% of VDD, starting low, as (time, level) corners."""
    points, level = [(0.0, 0)], 0
    for moment, target in sorted(edges):
        if target == level or moment < points[-1][0]:
            raise RunError(f"{node}: edge at {moment * 1e9:.3f} ns repeats a level or overlaps a ramp")
        points += [(moment, level), (moment + RAMP, target)]
        level = target
    return points


def pwl(node, edges):
    text = " ".join(f"{moment * 1e9:.4f}n {value * VDD:.3f}" for moment, value in ramp_points(node, edges))
    return f"V{node.upper()} {node} 0 PWL({text})"


def stimulus():
    return "\n".join(pwl(node, edges) for node, edges in {**gu_edges(), **kit_edges()}.items())


# NETLISTS

def subckt_ports(path, cell):
    """Ports of the one subcircuit in an extracted netlist, in its own order."""
    if not path.is_file():
        raise RunError(f"no extracted netlist {path}")
    headers = [line.split() for line in path.read_text().splitlines()
               if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    if len(headers) != 1 or len(headers[0]) < 2 or headers[0][1] != cell:
        raise RunError(f"{path.name}: expected one subcircuit {cell}")
    ports = headers[0][2:]
    if sorted(ports) != sorted(CELLS[cell]):
        raise RunError(f"{path.name}: ports {' '.join(ports)} are not {' '.join(sorted(CELLS[cell]))}")
    return ports


def instance(cell, ports):
    return f"X{cell} {' '.join(CELLS[cell][port] for port in ports)} {cell}"


# WAVEFORM MEASUREMENTS

def supply_energy(time, current, start, stop):
    """Energy drawn from an ideal VDD source from start to stop. ngspice's current is negative while it delivers."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"energy window {start:.4g} to {stop:.4g} outside the run")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(-VDD * np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments)))


def load_energy():
    """Energy that one charge of the load draws from the supply (C V^2)."""
    return LOAD * VDD ** 2


def measure_gu(waves):
    time, half = waves["time"], VDD / 2
    cycles, failures = [], []
    for index, ((a, b), last) in enumerate(VECTORS):
        start = LEAD_IN + index * CYCLE
        falls = falling_rail((a, b))
        stays = "y" if falls == "y_n" else "y_n"
        edge = rail(last, a if last == "a" else b)
        name = f"{a}{b} {last.upper()} last"
        record = {"vector": f"{a}{b}", "last": last.upper(), "falls": falls.upper()}

        trigger = crossing(time, waves[f"v({edge})"], half, "rise", start + LAST, start + SPACER)
        record["waited"] = value_at(time, waves[f"v({falls})"], trigger) / VDD
        record["delay"] = crossing(time, waves[f"v({falls})"], half, "fall", trigger, start + SPACER) - trigger
        record["lowest"] = window_min(time, waves[f"v({falls})"], trigger, start + SPACER) / VDD
        record["dip"] = 1 - window_min(time, waves[f"v({stays})"], start, start + PRE_FALL) / VDD
        record["ends"] = min(value_at(time, waves[f"v({node})"], moment)
                             for node in ("y", "y_n") for moment in (start, start + CYCLE)) / VDD
        record["energy"] = supply_energy(time, waves["i(vgu)"], start, start + CYCLE)

        if record["waited"] < LIMITS["high"]:
            failures.append(f"{name}: {falls.upper()} at {record['waited']:.2f} VDD before the last input")
        if record["lowest"] > LIMITS["low"]:
            failures.append(f"{name}: {falls.upper()} only reached {record['lowest']:.2f} VDD before spacer")
        if 1 - record["dip"] < LIMITS["logic"]:
            failures.append(f"{name}: {stays.upper()} fell to {1 - record['dip']:.2f} VDD")
        if record["ends"] < LIMITS["high"]:
            failures.append(f"{name}: a rail is at {record['ends']:.2f} VDD at a cycle end")
        if record["energy"] < load_energy():
            failures.append(f"{name}: cycle energy {record['energy'] * 1e15:.2f} fJ is below the load's C V^2")
        cycles.append(record)
    return {"cycles": cycles, "failures": failures}


def measure_kit(waves):
    time, half = waves["time"], VDD / 2
    levels = {"a": 0, "b": 0}
    arcs, pairs, failures = [], [], []
    for index, (pin, level) in enumerate(KIT_STEPS):
        start = LEAD_IN + index * CYCLE
        side = "b" if pin == "a" else "a"
        before = levels["a"] ^ levels["b"]
        levels[pin] = level
        after = levels["a"] ^ levels["b"]
        name = f"{pin.upper()} {'rise' if level else 'fall'} with {side.upper()}={levels[side]}"
        record = {"arc": name, "x": "rise" if after else "fall"}

        trigger = crossing(time, waves[f"v(k{pin})"], half, "rise" if level else "fall",
                           start + KIT_EDGE, start + CYCLE)
        record["old"] = value_at(time, waves["v(x)"], trigger) / VDD
        record["delay"] = crossing(time, waves["v(x)"], half, record["x"], trigger, start + CYCLE) - trigger
        record["settled"] = value_at(time, waves["v(x)"], start + CYCLE) / VDD

        for key, target in (("old", before), ("settled", after)):
            if abs(record[key] - target) > LIMITS["low"]:
                failures.append(f"{name}: X at {record[key]:.2f} VDD, not {target} ({key})")
        arcs.append(record)

    for pair in range(len(KIT_STEPS) // 2):
        start = LEAD_IN + 2 * pair * CYCLE
        record = {"pair": f"{arcs[2 * pair]['arc']}, then {arcs[2 * pair + 1]['arc']}",
                  "energy": supply_energy(time, waves["i(vkit)"], start, start + 2 * CYCLE)}
        if {arcs[2 * pair]["x"], arcs[2 * pair + 1]["x"]} != {"rise", "fall"}:
            failures.append(f"pair {pair}: X does not rise once and fall once")
        if record["energy"] < load_energy():
            failures.append(f"pair {pair}: energy {record['energy'] * 1e15:.2f} fJ is below the load's C V^2")
        pairs.append(record)
    return {"arcs": arcs, "pairs": pairs, "failures": failures}


def summarize(gu, kit):
    slowest = worst(gu["cycles"], "delay")
    kit_slowest = worst(kit["arcs"], "delay")
    if not kit_slowest["delay"] > 0:
        raise MeasureError("kit cell's worst delay is not positive")
    return {"gu_worst": slowest, "kit_worst": kit_slowest, "ratio": slowest["delay"] / kit_slowest["delay"],
            "gu_energy": worst(gu["cycles"], "energy"), "kit_energy": worst(kit["pairs"], "energy")}


# SECOND MEASUREMENTS
# The deck measures one delay and one energy of each cell again with ngspice's meas, in the same run.

def deck_measures(log, names=SECOND):
    return read_measures(log, names, RunError)


def agree(what, figure, second, kind):
    return agree_within(what, figure, second, TOLERANCE[kind], RunError)


def cross_check(gu, kit, measures):
    first, arc, pair = gu["cycles"][0], kit["arcs"][0], kit["pairs"][0]
    if (first["vector"], first["last"], arc["arc"]) != ("00", "A", "A rise with B=0"):
        raise RunError("deck meas lines expect 00 with A last and A rising with B=0 first")
    return [agree("gu_dcvsl_xor2 data delay, 00 A last", first["delay"], measures["check_gu_delay"], "time"),
            agree("gu_dcvsl_xor2 cycle energy, 00 A last", first["energy"],
                  -VDD * measures["check_gu_charge"], "energy"),
            agree(f"sg13g2_xor2_1 delay, {arc['arc']}", arc["delay"], measures["check_kit_delay"], "time"),
            agree(f"sg13g2_xor2_1 pair energy, {pair['pair']}", pair["energy"],
                  -VDD * measures["check_kit_charge"], "energy")]


# RUN

def check_log(log):
    return [line.strip() for line in log.splitlines()
            if re.search(r"error|failed|abort|timestep too small|singular", line, re.IGNORECASE)]


def check_columns(waves):
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise MeasureError(f"waveform file lacks {', '.join(missing)}")


def write_deck(folder):
    """Copy both netlists into the run folder and fill the deck. Returns the netlists' digests."""
    digests, instances = {}, []
    for cell in CELLS:
        source = EXTRACTED / f"{cell}.spice"
        ports = subckt_ports(source, cell)
        shutil.copyfile(source, folder / source.name)
        digests[cell] = hashlib.sha256((folder / source.name).read_bytes()).hexdigest()
        instances.append(instance(cell, ports))
    values = {"VDD": f"{VDD:.3f}", "HALF": f"{VDD / 2:.4f}", "LOAD": f"{LOAD * 1e15:g}f",
              "STIMULUS": stimulus(), "INSTANCES": "\n".join(instances), "TSTOP": f"{TSTOP * 1e9:.3f}n"}
    deck = (HERE / "data_delay.cir").read_text()
    for key, value in values.items():
        deck = deck.replace(f"@{key}@", value)
    if "@" in deck:
        raise RunError("unfilled placeholder in data_delay.cir")
    (folder / "deck.cir").write_text(deck)
    return digests


def simulate(folder):
    write_spiceinit(folder, RunError)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                                 capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice not found") from None
    log = process.stdout + process.stderr
    (folder / "ngspice.out").write_text(log)
    if process.returncode != 0:
        raise RunError(f"ngspice exit {process.returncode}")
    problems = check_log(log)
    if problems:
        raise RunError("ngspice: " + problems[0])
    version = re.search(r"ngspice-(\S+)", log)
    return log, version.group(1) if version else "unknown"


def measure(folder, log):
    waves = read_waves(folder / "wave.txt")
    check_columns(waves)
    gu, kit = measure_gu(waves), measure_kit(waves)
    failures = gu["failures"] + kit["failures"]
    if failures:
        raise RunError("; ".join(failures))
    return {"gu": gu, "kit": kit, "summary": summarize(gu, kit),
            "cross_checks": cross_check(gu, kit, deck_measures(log))}


# REPORT

def figure_lines(result):
    summary = result["summary"]
    lines = [f"gu_dcvsl_xor2 {c['vector']} {c['last']} last, {c['falls']} falls: data delay "
             f"{c['delay'] * 1e12:.1f} ps, cycle energy {c['energy'] * 1e15:.2f} fJ" for c in result["gu"]["cycles"]]
    lines += [f"sg13g2_xor2_1 {a['arc']}, X {a['x']}: delay {a['delay'] * 1e12:.1f} ps" for a in result["kit"]["arcs"]]
    lines += [f"sg13g2_xor2_1 pair {p['pair']}: energy {p['energy'] * 1e15:.2f} fJ" for p in result["kit"]["pairs"]]
    lines += [f"gu_dcvsl_xor2 worst data delay {summary['gu_worst']['delay'] * 1e12:.1f} ps "
              f"({summary['gu_worst']['vector']} {summary['gu_worst']['last']} last)",
              f"sg13g2_xor2_1 worst delay {summary['kit_worst']['delay'] * 1e12:.1f} ps ({summary['kit_worst']['arc']})",
              f"ratio of worst delays (gu_dcvsl_xor2 / sg13g2_xor2_1) {summary['ratio']:.2f}",
              f"gu_dcvsl_xor2 largest cycle energy {summary['gu_energy']['energy'] * 1e15:.2f} fJ "
              f"({summary['gu_energy']['vector']} {summary['gu_energy']['last']} last)",
              f"sg13g2_xor2_1 largest pair energy {summary['kit_energy']['energy'] * 1e15:.2f} fJ "
              f"({summary['kit_energy']['pair']})",
              f"load C V^2 {load_energy() * 1e15:.2f} fJ"]
    lines += [f"second measurement {check['figure']}: runner {check['runner']:.6g}, meas {check['deck']:.6g}"
              for check in result["cross_checks"]]
    return lines


def note_block(result):
    summary = result["summary"]
    gu_worst, kit_worst = summary["gu_worst"], summary["kit_worst"]
    gu_energy, kit_energy = summary["gu_energy"], summary["kit_energy"]
    digests = ", ".join(f"{cell}.spice {digest[:12]}" for cell, digest in result["netlists"].items())
    lines = [f"These figures were made by `{COMMAND}` in `build/extracted_delay/`, one ngspice-{result['ngspice']} "
             f"run of {result['seconds']:.0f} s on netlists with SHA-256 prefixes {digests}.",
             "",
             "| Cell | Worst delay (ps) | Worst case | Largest energy (fJ) | Energy window |",
             "|---|---|---|---|---|",
             f"| gu_dcvsl_xor2 | {gu_worst['delay'] * 1e12:.1f} | {gu_worst['vector']}, {gu_worst['last']} last "
             f"| {gu_energy['energy'] * 1e15:.2f} | one cycle, {gu_energy['vector']} with {gu_energy['last']} last |",
             f"| sg13g2_xor2_1 | {kit_worst['delay'] * 1e12:.1f} | {kit_worst['arc']} "
             f"| {kit_energy['energy'] * 1e15:.2f} | one X pair, {kit_energy['pair']} |",
             "",
             f"The ratio of the worst delays (gu_dcvsl_xor2 / sg13g2_xor2_1) is {summary['ratio']:.2f}. "
             f"The load's C V^2 is {load_energy() * 1e15:.2f} fJ.",
             "",
             "| A B | Last pair | Falling rail | Data delay (ps) | Dip (% VDD) | Cycle energy (fJ) |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {c['vector'][0]} {c['vector'][1]} | {c['last']} | {c['falls']} | {c['delay'] * 1e12:.1f} "
              f"| {100 * c['dip']:.1f} | {c['energy'] * 1e15:.2f} |" for c in result["gu"]["cycles"]]
    lines += ["", "| Input edge | X | Delay (ps) |", "|---|---|---|"]
    lines += [f"| {a['arc']} | {a['x']} | {a['delay'] * 1e12:.1f} |" for a in result["kit"]["arcs"]]
    lines += ["", "| Kit transition pair | Energy (fJ) |", "|---|---|"]
    lines += [f"| {p['pair']} | {p['energy'] * 1e15:.2f} |" for p in result["kit"]["pairs"]]
    lines += ["", "| Second measurement | Runner | ngspice meas |", "|---|---|---|"]
    for check in result["cross_checks"]:
        scale, unit = (1e12, "ps") if "delay" in check["figure"] else (1e15, "fJ")
        lines.append(f"| {check['figure']} | {check['runner'] * scale:.2f} {unit} | {check['deck'] * scale:.2f} {unit} |")
    return "\n".join(lines)


def rewrite_note(path, block):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RunError(f"{path.name} needs one {BEGIN} line before one {END} line")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    path.write_text(f"{head}{BEGIN}\n{block}\n{END}{tail}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--note", type=Path, help="note whose marked results block is rewritten")
    arguments = parser.parse_args()

    # Only this runner's own files are cleared, so the extraction logs beside them stay
    BUILD.mkdir(parents=True, exist_ok=True)
    for name in ("deck.cir", "wave.txt", "ngspice.out", "result.json", ".spiceinit",
                 *(f"{cell}.spice" for cell in CELLS)):
        (BUILD / name).unlink(missing_ok=True)
    print(f"run folder {BUILD.relative_to(REPO)}")

    began = time.monotonic()
    result = {"command": COMMAND, "folder": str(BUILD.relative_to(REPO))}
    try:
        result["netlists"] = write_deck(BUILD)
        log, result["ngspice"] = simulate(BUILD)
        result["seconds"] = time.monotonic() - began
        result.update(measure(BUILD, log))
    except (RunError, MeasureError, OSError) as problem:
        result["status"] = "error"
        result["error"] = str(problem)
        (BUILD / "result.json").write_text(json.dumps(result, indent=1))
        print(f"ERROR {problem}", file=sys.stderr)
        return 1
    result["status"] = "pass"
    (BUILD / "result.json").write_text(json.dumps(result, indent=1))
    for line in figure_lines(result):
        print(line)
    if arguments.note:
        try:
            rewrite_note(arguments.note, note_block(result))
        except (RunError, OSError) as problem:
            print(f"ERROR {problem}", file=sys.stderr)
            return 1
        print(f"rewrote the results block of {arguments.note}")
    print(f"{result['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
