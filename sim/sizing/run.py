#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (  # noqa: E402
    MeasureError, agree as agree_within, write_spiceinit, deck_measures as read_measures,
    crossing, read_waves, value_at, window_max, window_min, worst,
)

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
BUILD = REPO / "build" / "sizing"
NS = 1e-9
RAMP = 50e-12

# CORNERS
# name, model library, supply, temperature
CORNERS = [
    ("typ", "mos_tt", 1.20, 25),
    ("slow", "mos_ss", 1.08, 125),
    ("fast", "mos_ff", 1.32, -40),
] + [
    (skew, f"mos_{skew}", vdd, temp)
    for skew in ("sf", "fs") for vdd in (1.08, 1.32) for temp in (-40, 125)
]
HOLD_CORNERS = [
    ("typ", "mos_tt", 1.20, 125),
    ("slow", "mos_ss", 1.08, 125),
    ("fast", "mos_ff", 1.32, 125),
    ("sf", "mos_sf", 1.08, 125),
    ("sf", "mos_sf", 1.32, 125),
    ("fs", "mos_fs", 1.08, 125),
    ("fs", "mos_fs", 1.32, 125),
]

# Rail load beside the kit inverter, whose input takes 4.5 fC per edge at 1.2 V (3.75 fF)
DCVSL_LOADS = {"light": "1f", "wire": "5f", "fo4": "8f"}
C2_LOADS = {"light": "2f", "fo4": "12f"}

LIMITS = {"low": 0.10, "high": 0.90, "glitch": 0.10, "pushout": 0.30}

# DEVICE RULES
# Single finger, one diffusion row, 5 nm grid
WIDTH_RANGE = {"sg13_lv_pmos": (0.15, 1.0), "sg13_lv_nmos": (0.15, 0.74)}
LENGTH_RANGE = (0.13, 1.0)


class RunError(Exception):
    pass


# CDL TO SPICE

def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text)
    if not match:
        raise RunError(f"cannot read size {text!r}")
    value = float(match.group(1))
    return value * 1e-3 if match.group(2) == "n" else value


def read_cdl(cell):
    path = REPO / "cells" / cell / f"{cell}.cdl"
    if not path.is_file():
        raise RunError(f"no CDL for {cell}")
    devices, header = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            header = words
        elif words[0].upper() == ".ENDS":
            break
        elif words[0].upper().startswith("M"):
            if len(words) < 6 or words[5] not in WIDTH_RANGE:
                raise RunError(f"{path.name}:{number}: cannot read device line")
            params = dict(word.split("=", 1) for word in words[6:])
            if "w" not in params or "l" not in params or params.get("ng", "1") != "1":
                raise RunError(f"{path.name}:{number}: need w, l and ng=1")
            width, length = microns(params["w"]), microns(params["l"])
            low, high = WIDTH_RANGE[words[5]]
            for value, (least, most), what in ((width, (low, high), "w"), (length, LENGTH_RANGE, "l")):
                if not least - 1e-9 <= value <= most + 1e-9:
                    raise RunError(f"{path.name}:{number}: {what}={value}u outside {least} to {most}")
                if abs(value * 200 - round(value * 200)) > 1e-6:
                    raise RunError(f"{path.name}:{number}: {what}={value}u off the 5 nm grid")
            devices.append({"name": words[0], "nets": words[1:5], "model": words[5],
                            "w": width, "l": length})
        else:
            raise RunError(f"{path.name}:{number}: unexpected line")
    if header is None or header[1] != cell or not devices:
        raise RunError(f"{path.name}: no subcircuit {cell}")
    return header, devices


def spice_netlist(cell, variant):
    """Subcircuit for ngspice; variant 'bare' disconnects the staticizer or keeper."""
    header, devices = read_cdl(cell)
    lines = [" ".join(header)]
    for device in devices:
        drain, gate, source, bulk = device["nets"]
        if variant == "bare":
            # Rewire rather than delete, so mismatch draws stay on the same devices
            feedback = re.fullmatch(r"MW[PN](\d)|M[PN]K()", device["name"])
            sense = re.fullmatch(r"MS[PN]\d", device["name"])
            if feedback:
                drain = f"open{feedback.group(1) or ''}"
            elif sense:
                gate = "VSS"
        lines.append(f"X{device['name'][1:]} {drain} {gate} {source} {bulk} {device['model']} "
                     f"w={device['w']:.3f}u l={device['l']:.3f}u ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# STIMULUS

def pwl(name, node, edges, vdd, start=0.0):
    """Ramp source from a list of (time, level) edges, level 0 or 1."""
    points = [(0.0, start)]
    level = start
    for moment, target in sorted(edges):
        if target == level:
            continue
        points += [(moment, level), (moment + RAMP, target)]
        level = target
    text = " ".join(f"{moment * 1e9:.4f}n {value * vdd:.3f}" for moment, value in points)
    return f"V{name} {node} 0 PWL({text})"


# Each cycle is 5 ns: data at 0.3 ns (early) or 1.3 ns (late), PRE up at 1 ns,
# A pair to spacer at 2.5 ns, B pair at 2.8 ns, PRE down at 3.5 ns.
# The last two late codes join the staying rail to an A-level node that the cycle before
# discharged and spacer precharge left low, which is the worst charge sharing.
DCVSL_CYCLES = [
    ((0, 0), "early"), ((0, 1), "early"), ((1, 0), "early"), ((1, 1), "early"),
    ((1, 0), "late"), ((0, 0), "late"), ((1, 0), "late"), (None, "spacer"),
]
CYCLE = 5 * NS


def dcvsl_stimulus(vdd):
    edges = {rail: [] for rail in ("pre", "a", "a_n", "b", "b_n")}
    for index, (code, kind) in enumerate(DCVSL_CYCLES):
        start = index * CYCLE
        edges["pre"] += [(start + 1.0 * NS, 1), (start + 3.5 * NS, 0)]
        if code is None:
            continue
        arrive = start + (0.3 if kind == "early" else 1.3) * NS
        a_rail = "a" if code[0] else "a_n"
        b_rail = "b" if code[1] else "b_n"
        edges[a_rail] += [(arrive, 1), (start + 2.5 * NS, 0)]
        edges[b_rail] += [(arrive, 1), (start + 2.8 * NS, 0)]
    lines = [pwl(rail.upper(), rail, edges[rail], vdd) for rail in edges]
    return "\n".join(lines), len(DCVSL_CYCLES) * CYCLE


# C-element orders: (first input, last input) rising, then falling, 1 ns apart
C2_ORDERS = [("a", "b"), ("b", "a"), ("both", "both")]
C2_STEP = 1 * NS


def c2_stimulus(vdd):
    edges = {"a": [], "b": []}
    for index, (first, last) in enumerate(C2_ORDERS):
        start = index * 4 * C2_STEP
        for offset, level in ((0.5, 1), (2.5, 0)):
            if first == "both":
                edges["a"].append((start + (offset + 1) * C2_STEP, level))
                edges["b"].append((start + (offset + 1) * C2_STEP, level))
            else:
                edges[first].append((start + offset * C2_STEP, level))
                edges[last].append((start + (offset + 1) * C2_STEP, level))
    lines = [pwl(pin.upper(), pin, edges[pin], vdd) for pin in edges]
    return "\n".join(lines), len(C2_ORDERS) * 4 * C2_STEP + 0.5 * NS


# MEASUREMENT

def measure_dcvsl_eval(waves, vdd):
    time, half = waves["time"], vdd / 2
    inverter = {"v(y)": "v(yb)", "v(y_n)": "v(ynb)"}
    cycles, failures = [], []
    for index, (code, kind) in enumerate(DCVSL_CYCLES):
        start = index * CYCLE
        result = {"cycle": index, "code": "spacer" if code is None else f"{code[0]}{code[1]}", "kind": kind}
        pre_rise = crossing(time, waves["v(pre)"], half, "rise", start + 0.9 * NS)
        pre_fall = crossing(time, waves["v(pre)"], half, "fall", start + 3.4 * NS)
        if code is None:
            for rail in ("v(y)", "v(y_n)"):
                lowest = window_min(time, waves[rail], start + 1.0 * NS, start + 3.5 * NS) / vdd
                result[f"min_{rail[2:-1]}"] = lowest
                result[f"glitch_{rail[2:-1]}"] = window_max(
                    time, waves[inverter[rail]], start + 1.0 * NS, start + 3.5 * NS) / vdd
                if lowest < LIMITS["high"]:
                    failures.append(f"cycle {index} spacer: {rail} fell to {lowest:.2f} VDD")
                if result[f"glitch_{rail[2:-1]}"] > LIMITS["glitch"]:
                    failures.append(f"cycle {index} spacer: glitch on the inverter of {rail}")
            cycles.append(result)
            continue

        falls = "v(y_n)" if code[0] ^ code[1] else "v(y)"
        stays = "v(y)" if falls == "v(y_n)" else "v(y_n)"
        result["falls"] = falls[2:-1]
        if kind == "early":
            reference = pre_rise
        else:
            reference = max(crossing(time, waves[rail], half, "rise", start + 1.2 * NS)
                            for rail in (("v(a)" if code[0] else "v(a_n)"), ("v(b)" if code[1] else "v(b_n)")))
        result["delay"] = crossing(time, waves[falls], half, "fall", reference) - reference
        # Evaluation fails unless the rail passes 10% of VDD before the inputs leave
        result["to_low"] = crossing(time, waves[falls], LIMITS["low"] * vdd, "fall", reference,
                                    start + 2.5 * NS) - reference
        result["dip"] = 1 - window_min(time, waves[stays], start + 1.0 * NS, start + 2.5 * NS) / vdd
        result["glitch"] = window_max(time, waves[inverter[stays]], start + 1.0 * NS, start + 2.5 * NS) / vdd
        result["hold_low"] = window_max(time, waves[falls], start + 2.5 * NS, start + 3.5 * NS) / vdd
        result["hold_high"] = window_min(time, waves[stays], start + 2.5 * NS, start + 3.5 * NS) / vdd
        result["precharge"] = crossing(time, waves[falls], half, "rise", pre_fall) - pre_fall
        result["to_high"] = crossing(time, waves[falls], LIMITS["high"] * vdd, "rise", pre_fall,
                                     start + 4.95 * NS) - pre_fall
        result["end_low"] = min(value_at(time, waves[rail], start + 4.95 * NS)
                                for rail in ("v(y)", "v(y_n)")) / vdd
        name = f"cycle {index} {result['code']} {kind}"
        if result["glitch"] > LIMITS["glitch"]:
            failures.append(f"{name}: inverter glitch {result['glitch']:.2f} VDD")
        if result["hold_low"] > LIMITS["low"]:
            failures.append(f"{name}: {falls} not held low ({result['hold_low']:.2f} VDD)")
        if result["hold_high"] < LIMITS["high"]:
            failures.append(f"{name}: {stays} not held high ({result['hold_high']:.2f} VDD)")
        if result["end_low"] < LIMITS["high"]:
            failures.append(f"{name}: precharge left a rail at {result['end_low']:.2f} VDD")
        cycles.append(result)
    return {"cycles": cycles, "failures": failures}


def measure_dcvsl_hold(waves, vdd, tstop):
    time = waves["time"]
    start = 5 * NS
    states, failures = [], []
    for code in ("00", "01", "10", "11", "sp"):
        for rail, inverter in (("y", "yb"), ("yn", "ynb")):
            node = f"v(c{code}{rail})"
            if code == "sp":
                level = 1
            else:
                level = 0 if (rail == "yn") == (code[0] != code[1]) else 1
            for name, high in ((node, level), (f"v(c{code}{inverter})", 1 - level)):
                worst_value = (window_min if high else window_max)(time, waves[name], start, tstop) / vdd
                states.append({"node": name[2:-1], "level": high, "worst": worst_value,
                               "end": value_at(time, waves[name], tstop) / vdd})
                if (high and worst_value < LIMITS["high"]) or (not high and worst_value > LIMITS["low"]):
                    failures.append(f"{name} {'high' if high else 'low'} reached {worst_value:.3f} VDD")
    return {"states": states, "failures": failures}


def measure_c2_eval(waves, vdd):
    time, half = waves["time"], vdd / 2
    edges, failures = [], []
    for index, (first, last) in enumerate(C2_ORDERS):
        start = index * 4 * C2_STEP
        for offset, edge, before in ((1.5, "rise", 0), (3.5, "fall", 1)):
            name = f"{last} last {edge}"
            # Output must not move on the first input
            if first != "both":
                window_start, window_stop = start + (offset - 1) * C2_STEP, start + offset * C2_STEP
                moved = (window_max if before == 0 else window_min)(
                    time, waves["v(q)"], window_start, window_stop) / vdd
                if (before == 0 and moved > LIMITS["low"]) or (before == 1 and moved < LIMITS["high"]):
                    failures.append(f"{name}: Q moved to {moved:.2f} VDD on the first input")
            pins = ("a", "b") if last == "both" else (last,)
            trigger = max(crossing(time, waves[f"v({pin})"], half, edge, start + (offset - 0.1) * C2_STEP,
                                   start + (offset + 0.2) * C2_STEP) for pin in pins)
            delay = crossing(time, waves["v(q)"], half, edge, trigger) - trigger
            settled = value_at(time, waves["v(q)"], start + (offset + 0.9) * C2_STEP) / vdd
            if (edge == "rise" and settled < LIMITS["high"]) or (edge == "fall" and settled > LIMITS["low"]):
                failures.append(f"{name}: Q settled at {settled:.2f} VDD")
            edges.append({"order": name, "delay": delay, "settled": settled})
    return {"edges": edges, "failures": failures}


def measure_c2_hold(waves, vdd, tstop):
    time = waves["time"]
    start = 3 * NS
    states, failures = [], []
    for node, high in (("q1a", 1), ("q1b", 1), ("q0a", 0), ("q0b", 0)):
        for name, level in ((f"v({node})", high), (f"v(x{node}.qn)", 1 - high)):
            worst_value = (window_min if level else window_max)(time, waves[name], start, tstop) / vdd
            states.append({"node": name[2:-1], "level": level, "worst": worst_value,
                           "end": value_at(time, waves[name], tstop) / vdd})
            if (level and worst_value < LIMITS["high"]) or (not level and worst_value > LIMITS["low"]):
                failures.append(f"{name} {'high' if level else 'low'} reached {worst_value:.3f} VDD")
    return {"states": states, "failures": failures}


def twins(full, bare):
    """Measured cycles of a full run, each with the same cycle of its bare run."""
    reference = {cycle["cycle"]: cycle for cycle in bare["cycles"]}
    pairs = []
    for cycle in full["cycles"]:
        if "delay" not in cycle:
            continue
        twin = reference.get(cycle["cycle"])
        if twin is None or (twin["code"], twin["kind"]) != (cycle["code"], cycle["kind"]) or "delay" not in twin:
            raise MeasureError(f"{full['run']}: no bare twin for cycle {cycle['cycle']}")
        pairs.append((cycle, twin))
    return pairs


def pushouts(full, bare):
    """Growth of the evaluate and precharge delays of each measured cycle over its bare twin."""
    return [(cycle, {key: cycle[key] / twin[key] - 1 for key in ("delay", "precharge")})
            for cycle, twin in twins(full, bare)]


def c2_pushouts(full, bare):
    """Growth of each C-element delay over the same input order of the bare twin."""
    reference = {edge["order"]: edge["delay"] for edge in bare["edges"]}
    growth = {}
    for edge in full["edges"]:
        if edge["order"] not in reference:
            raise MeasureError(f"{full['run']}: no bare twin for {edge['order']}")
        growth[edge["order"]] = edge["delay"] / reference[edge["order"]] - 1
    return growth


def judge_contention(full, bare):
    """Fail a DCVSL run whose evaluate or precharge delay grows too much against its bare twin."""
    for cycle, growth in pushouts(full, bare):
        for key in ("delay", "precharge"):
            cycle[f"push_{key}"] = growth[key]
            if growth[key] > LIMITS["pushout"]:
                full["failures"].append(f"{cycle['code']} {cycle['kind']}: {key} grows {100 * growth[key]:.1f}%")
    full["status"] = "fail" if full["failures"] else "pass"


# CROSS-CHECKS
# Every deck measures some figures a second time with ngspice's own meas, from the same run.
# Levels are fractions of VDD. The level floor allows for the seven digits that meas prints.
TOLERANCE = {"time": (0.02, 1e-12), "level": (0.0, 2e-6), "push": (0.0, 0.002)}
DCVSL_EVAL_MEASURES = ("check_delay", "check_low", "check_precharge", "check_high",
                       "check_data", "check_dip", "check_glitch")
C2_EVAL_MEASURES = ("check_delay", "check_fall")


def deck_measures(log, names):
    return read_measures(log, names, RunError)


def agree(what, figure, second, kind):
    return agree_within(what, figure, second, TOLERANCE[kind], RunError)


def cross_check_dcvsl_eval(record, measures, vdd):
    """Cycle 0 and cycle 5 (code 00, early and late) against the deck's meas lines."""
    cycles = record["cycles"]
    if len(cycles) < 6 or [(cycles[index]["code"], cycles[index]["kind"]) for index in (0, 5)] != [
            ("00", "early"), ("00", "late")]:
        raise RunError("deck meas lines expect code 00 early in cycle 0 and late in cycle 5")
    first, late = cycles[0], cycles[5]
    return [agree("evaluate delay", first["delay"], measures["check_delay"], "time"),
            agree("time to 10%", first["to_low"], measures["check_low"], "time"),
            agree("precharge delay", first["precharge"], measures["check_precharge"], "time"),
            agree("time to 90%", first["to_high"], measures["check_high"], "time"),
            agree("data delay", late["delay"], measures["check_data"], "time"),
            agree("dip", late["dip"], 1 - measures["check_dip"] / vdd, "level"),
            agree("glitch", late["glitch"], measures["check_glitch"] / vdd, "level")]


def cross_check_c2_eval(record, measures):
    """Both output edges of the first input order (B last) against the deck's meas lines."""
    delays = {edge["order"]: edge["delay"] for edge in record["edges"]}
    if not {"b last rise", "b last fall"} <= set(delays):
        raise RunError("deck meas lines expect B last on the first rise and fall")
    return [agree("rise delay", delays["b last rise"], measures["check_delay"], "time"),
            agree("fall delay", delays["b last fall"], measures["check_fall"], "time")]


def cross_check_hold(record, log, vdd):
    """Worst level of every held node against the deck's meas lines, which name the level held."""
    names = []
    for state in record["states"]:
        names += [f"{'high' if state['level'] else 'low'}_{state['node']}", f"start_{state['node']}"]
    measures = deck_measures(log, names)
    checks = []
    for state in record["states"]:
        node = state["node"]
        if state["level"]:
            second = min(measures[f"high_{node}"], measures[f"start_{node}"])
        else:
            second = max(measures[f"low_{node}"], measures[f"start_{node}"])
        checks.append(agree(f"{node} worst level", state["worst"], second / vdd, "level"))
    return checks


def cross_check_pushout(full, bare):
    """Push-out of the first cycle or input order again, from each twin's own deck meas."""
    if "second" not in full or "second" not in bare:
        raise RunError(f"{full['run']}: push-out check needs the deck meas of both twins")
    if full["deck"] == "dcvsl_eval":
        growth = pushouts(full, bare)
        if not growth or growth[0][0]["cycle"] != 0:
            raise RunError(f"{full['run']}: no push-out for cycle 0")
        figures = [("evaluate push-out", growth[0][1]["delay"], "check_delay"),
                   ("precharge push-out", growth[0][1]["precharge"], "check_precharge")]
    else:
        growth = c2_pushouts(full, bare)
        if not {"b last rise", "b last fall"} <= set(growth):
            raise RunError(f"{full['run']}: no push-out for B last")
        figures = [("rise push-out", growth["b last rise"], "check_delay"),
                   ("fall push-out", growth["b last fall"], "check_fall")]
    return [agree(what, figure, full["second"][name] / bare["second"][name] - 1, "push")
            for what, figure, name in figures]


# RUNS

DECKS = {
    "dcvsl_eval": ("gu_dcvsl_xor2", DCVSL_LOADS),
    "dcvsl_hold": ("gu_dcvsl_xor2", DCVSL_LOADS),
    "c2_eval": ("gu_c2_x1", C2_LOADS),
    "c2_hold": ("gu_c2_x1", C2_LOADS),
}
HOLD_TIME = 100e-6


def run_name(run):
    corner = f"{run['corner']}-{run['vdd']:.2f}V-{run['temp']}C"
    seed = f"-seed{run['seed']}" if run["seed"] else ""
    return f"{run['deck']}-{corner}-{run['load']}-{run['variant']}{seed}"


def check_log(log):
    problems = []
    for line in log.splitlines():
        lowered = line.lower()
        if ("error" in lowered or "failed" in lowered or "abort" in lowered
                or "timestep too small" in lowered or "singular" in lowered):
            problems.append(line.strip())
    return problems


def execute(run):
    name = run_name(run)
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell, loads = DECKS[run["deck"]]
    vdd = run["vdd"]
    record = dict(run, run=name)
    try:
        write_spiceinit(folder, RunError)
        (folder / "cell.spice").write_text(spice_netlist(cell, run["variant"]))

        deck = (HERE / f"{run['deck']}.cir").read_text()
        library = run["lib"] + ("_mismatch" if run["seed"] else "")
        if run["deck"].endswith("_hold"):
            tstop = HOLD_TIME
            stimulus = ""
        elif run["deck"] == "dcvsl_eval":
            stimulus, tstop = dcvsl_stimulus(vdd)
        else:
            stimulus, tstop = c2_stimulus(vdd)
        # The mismatch models draw while the netlist is parsed, so the seed is a netlist option
        values = {"LIB": library, "SEED": str(run["seed"] or 1), "TEMP": str(run["temp"]), "VDD": f"{vdd:.3f}",
                  "HALF": f"{vdd / 2:.4f}", "STIMULUS": stimulus, "TSTOP": f"{tstop * 1e9:.3f}n",
                  "TMAX": "20n", "CRAIL": loads[run["load"]], "CLOAD": loads[run["load"]]}
        for key, value in values.items():
            deck = deck.replace(f"@{key}@", value)
        if "@" in deck:
            raise RunError(f"unfilled placeholder in {run['deck']}.cir")
        (folder / "deck.cir").write_text(deck)

        began = time.monotonic()
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            process = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                                     capture_output=True, text=True, timeout=1200)
        except FileNotFoundError:
            raise RunError("ngspice not found") from None
        record["seconds"] = round(time.monotonic() - began, 2)
        log = process.stdout + process.stderr
        (folder / "ngspice.out").write_text(log)
        if process.returncode != 0:
            raise RunError(f"ngspice exit {process.returncode}")
        problems = check_log(log)
        if problems:
            raise RunError("ngspice: " + problems[0])

        waves = read_waves(folder / "wave.txt")
        if run["deck"] == "dcvsl_eval":
            record.update(measure_dcvsl_eval(waves, vdd))
        elif run["deck"] == "c2_eval":
            record.update(measure_c2_eval(waves, vdd))
        elif run["deck"] == "dcvsl_hold":
            record.update(measure_dcvsl_hold(waves, vdd, tstop))
        else:
            record.update(measure_c2_hold(waves, vdd, tstop))

        if run["deck"] == "dcvsl_eval":
            record["second"] = deck_measures(log, DCVSL_EVAL_MEASURES)
            record["cross_checks"] = cross_check_dcvsl_eval(record, record["second"], vdd)
        elif run["deck"] == "c2_eval":
            record["second"] = deck_measures(log, C2_EVAL_MEASURES)
            record["cross_checks"] = cross_check_c2_eval(record, record["second"])
        else:
            record["cross_checks"] = cross_check_hold(record, log, vdd)
        record["status"] = "fail" if record["failures"] else "pass"
    except (RunError, MeasureError, OSError, subprocess.TimeoutExpired) as problem:
        record["status"] = "error"
        record["failures"] = [str(problem)]
    (folder / "result.json").write_text(json.dumps(record, indent=1))
    return record


# PLANS

def corner_runs(deck, corners, loads, variants, seeds=(None,)):
    return [{"deck": deck, "corner": corner, "lib": lib, "vdd": vdd, "temp": temp,
             "load": load, "variant": variant, "seed": seed}
            for corner, lib, vdd, temp in corners for load in loads
            for variant in variants for seed in seeds]


# Worst nominal cases: the weak PMOS against the tree on sf, the weak NMOS against precharge on fs
CONTENTION_EVALUATE = [("sf", "mos_sf", 1.08, -40), ("sf", "mos_sf", 1.08, 125)]
CONTENTION_PRECHARGE = [("fs", "mos_fs", 1.08, -40), ("fs", "mos_fs", 1.08, 125)]
SEEDS = tuple(range(1, 21))

PLANS = {
    "dcvsl": lambda: corner_runs("dcvsl_eval", CORNERS, DCVSL_LOADS, ("full", "bare")),
    "c2": lambda: corner_runs("c2_eval", CORNERS, C2_LOADS, ("full", "bare")),
    "hold": lambda: (corner_runs("dcvsl_hold", HOLD_CORNERS, ["wire"], ["full"])
                     + corner_runs("c2_hold", HOLD_CORNERS, ["light"], ["full"])),
    "mismatch": lambda: (corner_runs("dcvsl_eval", CONTENTION_EVALUATE, ["light"], ("full", "bare"), SEEDS)
                         + corner_runs("dcvsl_eval", CONTENTION_PRECHARGE, ["fo4"], ("full", "bare"), SEEDS)
                         + corner_runs("c2_eval", CONTENTION_EVALUATE[:1] + CONTENTION_PRECHARGE[:1],
                                       ["light"], ("full", "bare"), SEEDS[:10])),
}


# REPORT

def corner_label(record):
    return f"{record['corner']} {record['vdd']:.2f} V {record['temp']} C"


def pair_up(records, deck):
    """Full and bare runs of one deck, keyed by corner, load and seed."""
    pairs = {}
    for record in records:
        if record["deck"] == deck and record["status"] != "error":
            key = (corner_label(record), record["load"], record["seed"])
            pairs.setdefault(key, {})[record["variant"]] = record
    return pairs


def dcvsl_table(records):
    rows = ["| Corner | Load | Evaluate (ps) | Data (ps) | To 10% (ps) | Dip (%) | Glitch (%) "
            "| Precharge (ps) | To 90% (ps) | Push-out eval (%) | Push-out precharge (%) | Status |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, load, seed), pair in pair_up(records, "dcvsl_eval").items():
        full = pair.get("full")
        if not full or seed:
            continue
        measured = [cycle for cycle in full["cycles"] if "delay" in cycle]
        early = [cycle for cycle in measured if cycle["kind"] == "early"]
        spacer = [cycle for cycle in full["cycles"] if cycle["kind"] == "spacer"]
        dip = max([cycle["dip"] for cycle in measured]
                  + [1 - cycle[f"min_{rail}"] for cycle in spacer for rail in ("y", "y_n")])
        glitch = max([cycle["glitch"] for cycle in measured]
                     + [cycle[f"glitch_{rail}"] for cycle in spacer for rail in ("y", "y_n")])
        pushes = ["-", "-"]
        if "bare" in pair:
            growth = [values for _, values in pushouts(full, pair["bare"])]
            for slot, key in enumerate(("delay", "precharge")):
                pushes[slot] = f"{100 * max(values[key] for values in growth):.1f}"
        rows.append(
            f"| {corner} | {load} | {max(c['delay'] for c in early) * 1e12:.0f} "
            f"| {max(c['delay'] for c in measured if c['kind'] == 'late') * 1e12:.0f} "
            f"| {max(c['to_low'] for c in measured) * 1e12:.0f} | {100 * dip:.1f} | {100 * glitch:.1f} "
            f"| {max(c['precharge'] for c in measured) * 1e12:.0f} | {max(c['to_high'] for c in measured) * 1e12:.0f} "
            f"| {pushes[0]} | {pushes[1]} | {full['status']} |")
    return rows


def c2_table(records):
    rows = ["| Corner | Load | Rise (ps) | Fall (ps) | Push-out rise (%) | Push-out fall (%) | Status |",
            "|---|---|---|---|---|---|---|"]
    for (corner, load, seed), pair in pair_up(records, "c2_eval").items():
        full = pair.get("full")
        if not full or seed:
            continue
        figures = []
        for edge in ("rise", "fall"):
            edges = [e for e in full["edges"] if e["order"].endswith(edge)]
            figures.append(f"{max(e['delay'] for e in edges) * 1e12:.0f}")
        growth = c2_pushouts(full, pair["bare"]) if "bare" in pair else {}
        for edge in ("rise", "fall"):
            values = [value for order, value in growth.items() if order.endswith(edge)]
            figures.append(f"{100 * max(values):.1f}" if values else "-")
        rows.append(f"| {corner} | {load} | {' | '.join(figures)} | {full['status']} |")
    return rows


def hold_table(records):
    rows = ["| Deck | Corner | Worst low node (% VDD) | Worst high node (% VDD) | Status |",
            "|---|---|---|---|---|"]
    for record in records:
        if not record["deck"].endswith("_hold") or record["status"] == "error":
            continue
        low = worst([state for state in record["states"] if state["level"] == 0], "worst")
        high = worst([state for state in record["states"] if state["level"] == 1], "worst", greatest=False)
        rows.append(f"| {record['deck']} | {corner_label(record)} | {low['node']} {100 * low['worst']:.3f} "
                    f"| {high['node']} {100 * high['worst']:.2f} | {record['status']} |")
    return rows


def mismatch_table(records):
    rows = ["| Deck | Corner | Load | Seeds | Slowest (ps) | Worst push-out (%) | Worst precharge push-out (%) "
            "| Worst to 10% (ps) | Failed |", "|---|---|---|---|---|---|---|---|---|"]
    for deck, key in (("dcvsl_eval", "cycles"), ("c2_eval", "edges")):
        groups = {}
        for (corner, load, seed), pair in pair_up(records, deck).items():
            if seed and "full" in pair:
                groups.setdefault((corner, load), []).append(pair)
        for (corner, load), pairs in groups.items():
            slowest, pushes, precharge, low, failed = [], [], [], [], 0
            for pair in pairs:
                failed += pair["full"]["status"] != "pass"
                measured = [item for item in pair["full"][key] if "delay" in item]
                slowest += [item["delay"] for item in measured]
                low += [item["to_low"] for item in measured if "to_low" in item]
                if "bare" not in pair:
                    continue
                if key == "cycles":
                    growth = [values for _, values in pushouts(pair["full"], pair["bare"])]
                    pushes += [values["delay"] for values in growth]
                    precharge += [values["precharge"] for values in growth]
                else:
                    pushes += list(c2_pushouts(pair["full"], pair["bare"]).values())
            figures = [f"{max(slowest) * 1e12:.0f}",
                       f"{100 * max(pushes):.1f}" if pushes else "-",
                       f"{100 * max(precharge):.1f}" if precharge else "-",
                       f"{max(low) * 1e12:.0f}" if low else "-"]
            rows.append(f"| {deck} | {corner} | {load} | {len(pairs)} | {' | '.join(figures)} | {failed} |")
    return rows


def report(records):
    for title, table in (("DCVSL evaluate", dcvsl_table), ("C-element", c2_table),
                         ("Retention", hold_table), ("Mismatch", mismatch_table)):
        rows = table(records)
        if len(rows) > 2:
            print(f"\n{title}\n" + "\n".join(rows))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plans", nargs="*", help=f"any of {', '.join(sorted(PLANS))}")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--report", nargs="*", metavar="RESULTS", help="print tables from result files")
    arguments = parser.parse_args()

    if arguments.report is not None:
        records = []
        for path in arguments.report:
            records += json.loads(Path(path).read_text())
        report(records)
        return 0
    if not arguments.plans or not set(arguments.plans) <= set(PLANS):
        parser.error(f"name plans from {', '.join(sorted(PLANS))}, or --report")

    runs = [run for plan in arguments.plans for run in PLANS[plan]()]
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = list(pool.map(execute, runs))
    for deck in ("dcvsl_eval", "c2_eval"):
        for pair in pair_up(records, deck).values():
            if "full" not in pair or "bare" not in pair:
                continue
            full = pair["full"]
            try:
                if deck == "dcvsl_eval":
                    judge_contention(full, pair["bare"])
                full["cross_checks"] += cross_check_pushout(full, pair["bare"])
            except (MeasureError, RunError) as problem:
                full["status"] = "error"
                full["failures"].append(str(problem))
            (BUILD / full["run"] / "result.json").write_text(json.dumps(full, indent=1))
    BUILD.mkdir(parents=True, exist_ok=True)
    summary = BUILD / f"results-{'-'.join(arguments.plans)}.json"
    summary.write_text(json.dumps(records, indent=1))

    errors = [record for record in records if record["status"] == "error"]
    fails = [record for record in records if record["status"] == "fail"]
    for record in errors + fails:
        print(f"{record['status'].upper()} {record['run']}: {'; '.join(record['failures'][:3])}")
    report(records)
    print(f"{len(records)} runs, {len(fails)} failed, {len(errors)} errors, "
          f"{time.monotonic() - began:.0f} s wall, results in {summary.relative_to(REPO)}")
    return 1 if errors or fails else 0


if __name__ == "__main__":
    sys.exit(main())
