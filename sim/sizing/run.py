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
    crossing, read_waves, settle, value_at, window_max, window_mean, window_min, worst,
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

LIMITS = {"low": 0.10, "high": 0.90, "glitch": 0.10, "pushout": 0.30, "stall": 1e-6}

# DEVICE RULES
# Single finger, one diffusion row, 5 nm grid
WIDTH_RANGE = {"sg13_lv_pmos": (0.15, 1.0), "sg13_lv_nmos": (0.15, 0.74)}
LENGTH_RANGE = (0.13, 1.0)

# The later cells follow their own layout limits, matched by device name, first match wins:
# name pattern, width range per model, width grid, length range.
# MNF of gu_tgedcvsl_xor2 may be drawn as two fingers, so its width must halve onto the 5 nm grid.
NOMINAL = (0.13, 0.13)
WEAK = (0.13, 2.0)
CELL_RULES = {
    "gu_tgedcvsl_xor2": [
        (r"MNF", {"sg13_lv_nmos": (0.15, 1.5)}, 0.01, NOMINAL),
        (r"MT[NP]\d|MI[NP]\d", {"sg13_lv_nmos": (0.15, 0.5), "sg13_lv_pmos": (0.15, 0.6)}, 0.005, NOMINAL),
        (r"MW[PN]\d", {"sg13_lv_nmos": (0.15, 0.75), "sg13_lv_pmos": (0.15, 0.75)}, 0.005, WEAK),
        (r"M.*", {"sg13_lv_nmos": (0.15, 0.75), "sg13_lv_pmos": (0.15, 0.75)}, 0.005, NOMINAL),
    ],
    "gu_ac2p_x1": [
        (r"M[PN]K", WIDTH_RANGE, 0.005, WEAK),
        (r"M.*", WIDTH_RANGE, 0.005, NOMINAL),
    ],
}
CELL_RULES["gu_cd2_x1"] = CELL_RULES["gu_ac2p_x1"]

# Feedback devices that the bare variant disconnects, where they are not MW[PN]n, MPK and MNK. The keeper of
# gu_c2_x1 has two paths on each side, and each path's pair shares its open drain.
FEEDBACK = {"gu_c2_x1": r"M[PN]K(\d)"}

# Scratch schematics given on the command line, in place of a cell's own CDL
CDL_OVERRIDES = {}


def device_rule(cell, name, model):
    """Width range, width grid and length range that a device must meet."""
    if cell not in CELL_RULES:
        return WIDTH_RANGE[model], 0.005, LENGTH_RANGE
    for pattern, widths, grid, lengths in CELL_RULES[cell]:
        if re.fullmatch(pattern, name):
            if model not in widths:
                raise RunError(f"{cell}: no {model} rule for {name}")
            return widths[model], grid, lengths
    raise RunError(f"{cell}: no rule for {name}")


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
    path = CDL_OVERRIDES.get(cell, REPO / "cells" / cell / f"{cell}.cdl")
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
            widths, width_grid, lengths = device_rule(cell, words[0], words[5])
            for value, (least, most), grid, what in ((width, widths, width_grid, "w"), (length, lengths, 0.005, "l")):
                if not least - 1e-9 <= value <= most + 1e-9:
                    raise RunError(f"{path.name}:{number}: {what}={value}u outside {least} to {most}")
                if abs(value / grid - round(value / grid)) > 1e-6:
                    raise RunError(f"{path.name}:{number}: {what}={value}u off the {grid * 1000:.0f} nm grid")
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
            feedback = re.fullmatch(FEEDBACK.get(cell, r"MW[PN](\d)|M[PN]K()"), device["name"])
            sense = re.fullmatch(r"MS[PN]\d", device["name"])
            if feedback:
                drain = "open" + "".join(group for group in feedback.groups() if group)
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


# The TG gate needs its code before PRE rises, so every cycle is early: the last pair arrives at 0.3 ns,
# the other at 0.1 ns when the pairs are staggered. The cycles cover f and fn rising and falling with
# the A pair last (through the local inverters) and with the B pair last.
TG_CYCLES = [
    ((0, 0), "together"), ((0, 1), "together"), ((1, 0), "together"), ((1, 1), "together"),
    ((0, 1), "a last"), ((1, 1), "a last"), ((1, 0), "b last"), ((0, 0), "b last"),
]


def tg_stimulus(vdd):
    edges = {rail: [] for rail in ("pre", "a", "a_n", "b", "b_n")}
    for index, (code, kind) in enumerate(TG_CYCLES):
        start = index * CYCLE
        edges["pre"] += [(start + 1.0 * NS, 1), (start + 3.5 * NS, 0)]
        arrive = {"a": start + 0.3 * NS, "b": start + 0.3 * NS}
        if kind != "together":
            arrive["b" if kind == "a last" else "a"] = start + 0.1 * NS
        a_rail = "a" if code[0] else "a_n"
        b_rail = "b" if code[1] else "b_n"
        edges[a_rail] += [(arrive["a"], 1), (start + 2.5 * NS, 0)]
        edges[b_rail] += [(arrive["b"], 1), (start + 2.8 * NS, 0)]
    lines = [pwl(rail.upper(), rail, edges[rail], vdd) for rail in edges]
    return "\n".join(lines), len(TG_CYCLES) * CYCLE


# Orders for gu_ac2p_x1 and gu_cd2_x1. Each order is a list of steps 1 ns apart, and a step switches some
# inputs and gives the output level after it. Every input starts low.
AC2P_ORDERS = [
    ("a then p", [({"a": 1}, 0), ({"p": 1}, 1), ({"a": 0}, 0), ({"p": 0}, 0)]),
    ("p then a", [({"p": 1}, 0), ({"a": 1}, 1), ({"p": 0}, 1), ({"a": 0}, 0)]),
    ("together", [({"a": 1, "p": 1}, 1), ({"a": 0, "p": 0}, 0)]),
]
# The last rail to fall is in turn each device of the PMOS stack, from MPB (third) to MPA (top)
CD2_ORDERS = [
    ("a_n then b", [({"a_n": 1}, 0), ({"b": 1}, 1), ({"a_n": 0}, 1), ({"b": 0}, 0)]),
    ("b_n then a", [({"b_n": 1}, 0), ({"a": 1}, 1), ({"b_n": 0}, 1), ({"a": 0}, 0)]),
    ("b then a_n", [({"b": 1}, 0), ({"a_n": 1}, 1), ({"b": 0}, 1), ({"a_n": 0}, 0)]),
    ("a then b_n", [({"a": 1}, 0), ({"b_n": 1}, 1), ({"a": 0}, 1), ({"b_n": 0}, 0)]),
    ("a and b", [({"a": 1, "b": 1}, 1), ({"a": 0, "b": 0}, 0)]),
    ("a_n and b_n", [({"a_n": 1, "b_n": 1}, 1), ({"a_n": 0, "b_n": 0}, 0)]),
]
STEP = 1 * NS


def order_steps(orders):
    """Every step of every order as (order, index, moment, changes, level before, level after)."""
    steps, moment = [], 0.5 * NS
    for name, order in orders:
        level = 0
        for index, (changes, after) in enumerate(order):
            steps.append((name, index, moment, changes, level, after))
            level = after
            moment += STEP
    return steps


def celement_stimulus(orders, pins, vdd):
    edges = {pin: [] for pin in pins}
    steps = order_steps(orders)
    for _, _, moment, changes, _, _ in steps:
        for pin, level in changes.items():
            edges[pin].append((moment, level))
    lines = [pwl(pin.upper(), pin, edges[pin], vdd) for pin in pins]
    return "\n".join(lines), steps[-1][2] + STEP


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

        if kind == "early":
            reference = pre_rise
        else:
            reference = max(crossing(time, waves[rail], half, "rise", start + 1.2 * NS)
                            for rail in (("v(a)" if code[0] else "v(a_n)"), ("v(b)" if code[1] else "v(b_n)")))
        failures += rail_cycle(result, waves, vdd, start, code, reference, pre_fall)
        cycles.append(result)
    return {"cycles": cycles, "failures": failures}


def rail_cycle(result, waves, vdd, start, code, reference, pre_fall):
    """Evaluate, hold and precharge figures of one cycle of a dual-rail gate, added to result.

    The cycle has PRE up at 1 ns, the A pair at spacer from 2.5 ns and PRE down at 3.5 ns into the cycle."""
    time, half = waves["time"], vdd / 2
    falls = "v(y_n)" if code[0] ^ code[1] else "v(y)"
    stays = "v(y)" if falls == "v(y_n)" else "v(y_n)"
    inverter = {"v(y)": "v(yb)", "v(y_n)": "v(ynb)"}
    result["falls"] = falls[2:-1]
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
    result["end_low"] = min(value_at(time, waves[rail], start + 4.95 * NS) for rail in inverter) / vdd
    name = f"cycle {result['cycle']} {result['code']} {result['kind']}"
    failures = []
    if result["glitch"] > LIMITS["glitch"]:
        failures.append(f"{name}: inverter glitch {result['glitch']:.2f} VDD")
    if result["hold_low"] > LIMITS["low"]:
        failures.append(f"{name}: {falls} not held low ({result['hold_low']:.2f} VDD)")
    if result["hold_high"] < LIMITS["high"]:
        failures.append(f"{name}: {stays} not held high ({result['hold_high']:.2f} VDD)")
    if result["end_low"] < LIMITS["high"]:
        failures.append(f"{name}: precharge left a rail at {result['end_low']:.2f} VDD")
    return failures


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


def measure_tg_eval(waves, vdd):
    time, half = waves["time"], vdd / 2
    cycles, failures = [], []
    for index, (code, kind) in enumerate(TG_CYCLES):
        start = index * CYCLE
        result = {"cycle": index, "code": f"{code[0]}{code[1]}", "kind": kind}
        pre_rise = crossing(time, waves["v(pre)"], half, "rise", start + 0.9 * NS)
        pre_fall = crossing(time, waves["v(pre)"], half, "fall", start + 3.4 * NS)
        failures += rail_cycle(result, waves, vdd, start, code, pre_rise, pre_fall)
        reference = "v(ry_n)" if code[0] ^ code[1] else "v(ry)"
        result["reference"] = crossing(time, waves[reference], half, "fall", pre_rise) - pre_rise

        # Transmission-gate outputs from the last data edge up to PRE rising, after which the tree kicks them
        rails = ("v(a)" if code[0] else "v(a_n)", "v(b)" if code[1] else "v(b_n)")
        last = max(crossing(time, waves[rail], half, "rise", start, start + 0.5 * NS) for rail in rails)
        for node, high in (("f", code[0] ^ code[1]), ("fn", 1 - (code[0] ^ code[1]))):
            level = (LIMITS["high"] if high else LIMITS["low"]) * vdd
            try:
                result[f"setup_{node}"] = settle(time, waves[f"v(xdut.{node})"], level, high, last, pre_rise)
            except MeasureError:
                result[f"setup_{node}"] = None
                failures.append(f"cycle {index} {result['code']} {kind}: {node} not settled when PRE rises")
        settled = [result[f"setup_{node}"] for node in ("f", "fn")]
        result["setup"] = None if None in settled else max(settled)
        cycles.append(result)
    return {"cycles": cycles, "failures": failures}


def measure_celement_eval(waves, vdd, orders, output, variant="full"):
    """Output delays and levels over every order.

    The keeper-less twin only gives reference delays. Its qn floats whenever neither stack conducts, and
    charge from the stack nodes can move it there, so an edge whose twin does not start with qn within
    10% of its rail gets no reference delay."""
    time, half = waves["time"], vdd / 2
    wave, inner = waves[f"v({output})"], waves["v(xdut.qn)"]
    edges, steady, failures = [], [], []
    for name, index, moment, changes, before, after in order_steps(orders):
        if after == before:
            # Output must not move
            moved = (window_max if after == 0 else window_min)(time, wave, moment, moment + STEP) / vdd
            steady.append({"order": name, "step": index + 1, "level": after, "worst": moved})
            if variant == "full" and ((after == 0 and moved > LIMITS["low"]) or (after == 1 and moved < LIMITS["high"])):
                failures.append(f"{name} step {index + 1}: {output} moved to {moved:.2f} VDD")
            continue
        edge = "rise" if after else "fall"
        trigger = max(crossing(time, waves[f"v({pin})"], half, "rise" if level else "fall",
                               moment - 0.1 * STEP, moment + 0.2 * STEP) for pin, level in changes.items())
        start = value_at(time, inner, trigger) / vdd
        result = {"order": f"{name} {edge}", "start": start}
        if variant != "full" and (start < LIMITS["high"] if after else start > LIMITS["low"]):
            result["delay"] = None
        else:
            result["delay"] = crossing(time, wave, half, edge, trigger, moment + STEP) - trigger
        result["settled"] = value_at(time, wave, moment + 0.9 * STEP) / vdd
        if variant == "full" and ((after and result["settled"] < LIMITS["high"])
                                  or (not after and result["settled"] > LIMITS["low"])):
            failures.append(f"{name} {edge}: {output} settled at {result['settled']:.2f} VDD")
        edges.append(result)
    return {"edges": edges, "steady": steady, "failures": failures}


def measure_hold(waves, vdd, tstop, start, nodes):
    """Worst level of each node from start to the end of the run; nodes are (name, level held)."""
    time = waves["time"]
    states, failures = [], []
    for node, level in nodes:
        wave = waves[f"v({node})"]
        worst_value = (window_min if level else window_max)(time, wave, start, tstop) / vdd
        states.append({"node": node, "level": level, "worst": worst_value,
                       "end": value_at(time, wave, tstop) / vdd})
        if (level and worst_value < LIMITS["high"]) or (not level and worst_value > LIMITS["low"]):
            failures.append(f"{node} {'high' if level else 'low'} reached {worst_value:.3f} VDD")
    return {"states": states, "failures": failures}


# TG stall: one instance per code with the A pair first to spacer (a00 to a11) and with the B pair
# first (b00 to b11). Each instance and its four input inverters draw from their own supply.
TG_STALL = [f"{first}{a}{b}" for first in "ab" for a in "01" for b in "01"]
STALL_WINDOWS = {"one pair": (45e-6, 49.5e-6), "both pairs": (95e-6, 100e-6)}


def tg_hold_nodes():
    nodes = []
    for stage in TG_STALL:
        low = "yn" if stage[1] != stage[2] else "y"
        for rail, inverter in (("y", "yb"), ("yn", "ynb")):
            level = 0 if rail == low else 1
            nodes += [(f"{stage}{rail}", level), (f"x{stage}.{inverter}", 1 - level)]
    return nodes


def measure_tg_hold(waves, vdd, tstop):
    record = measure_hold(waves, vdd, tstop, 5 * NS, tg_hold_nodes())
    record["stall"] = []
    for stage in TG_STALL:
        for state, (start, stop) in STALL_WINDOWS.items():
            current = -window_mean(waves["time"], waves[f"i(v{stage})"], start, stop)
            record["stall"].append({"stage": stage, "state": state, "current": current})
            if current > LIMITS["stall"]:
                record["failures"].append(f"{stage} with {state} at spacer draws {current * 1e9:.1f} nA")
    return record


AC2P_HOLD_NODES = [("q1", 1), ("xq1.qn", 0), ("q0", 0), ("xq0.qn", 1)]
CD2_HOLD_NODES = [(f"d{level}{case}", level) for level in (1, 0) for case in "abcd"] + [
    (f"xd{level}{case}.qn", 1 - level) for level in (1, 0) for case in "abcd"]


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


def edge_pushouts(full, bare):
    """Growth of each output delay over its keeper-less twin, or None where the twin has no reference."""
    reference = {edge["order"]: edge["delay"] for edge in bare["edges"]}
    growth = {}
    for edge in full["edges"]:
        if edge["order"] not in reference:
            raise MeasureError(f"{full['run']}: no bare twin for {edge['order']}")
        twin = reference[edge["order"]]
        growth[edge["order"]] = None if twin is None else edge["delay"] / twin - 1
    return growth


def judge_edge_pushout(full, bare):
    """Fail a C-element run whose output edge grows too much against its keeper-less twin."""
    growth = edge_pushouts(full, bare)
    for edge in full["edges"]:
        edge["push"] = growth[edge["order"]]
        if edge["push"] is not None and edge["push"] > LIMITS["pushout"]:
            full["failures"].append(f"{edge['order']}: delay grows {100 * edge['push']:.1f}%")
    full["status"] = "fail" if full["failures"] else "pass"


# CROSS-CHECKS
# Every deck measures some figures a second time with ngspice's own meas, from the same run.
# Levels are fractions of VDD. The level floor allows for the seven digits that meas prints.
TOLERANCE = {"time": (0.02, 1e-12), "level": (0.0, 2e-6), "push": (0.0, 0.002), "current": (0.02, 1e-12)}
DCVSL_EVAL_MEASURES = ("check_delay", "check_low", "check_precharge", "check_high",
                       "check_data", "check_dip", "check_glitch")
C2_EVAL_MEASURES = ("check_delay", "check_fall")
CELEMENT_EVAL_MEASURES = ("check_delay", "check_fall", "check_settled", "check_held")
TG_EVAL_MEASURES = ("check_delay", "check_low", "check_precharge", "check_high", "check_reference",
                    "check_setup_f", "check_setup_fn", "check_dip", "check_glitch")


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


def cross_check_tg_eval(record, measures, vdd):
    """Cycle 0 (code 00) and cycle 1 (code 01, f rising) against the deck's meas lines."""
    cycles = record["cycles"]
    if len(cycles) < 2 or [(cycles[index]["code"], cycles[index]["kind"]) for index in (0, 1)] != [
            ("00", "together"), ("01", "together")]:
        raise RunError("deck meas lines expect codes 00 and 01 together in cycles 0 and 1")
    first, second = cycles[0], cycles[1]
    return [agree("evaluate delay", first["delay"], measures["check_delay"], "time"),
            agree("time to 10%", first["to_low"], measures["check_low"], "time"),
            agree("precharge delay", first["precharge"], measures["check_precharge"], "time"),
            agree("time to 90%", first["to_high"], measures["check_high"], "time"),
            agree("reference delay", first["reference"], measures["check_reference"], "time"),
            agree("f setup", second["setup_f"], measures["check_setup_f"], "time"),
            agree("fn setup", second["setup_fn"], measures["check_setup_fn"], "time"),
            agree("dip", second["dip"], 1 - measures["check_dip"] / vdd, "level"),
            agree("glitch", second["glitch"], measures["check_glitch"] / vdd, "level")]


def cross_check_celement(record, measures, orders, vdd):
    """Both output edges, the level after the rise and the last held step of the first order against the
    deck's meas lines."""
    edges = {edge["order"]: edge for edge in record["edges"]}
    first = orders[0][0]
    held = [item for item in record["steady"] if item["order"] == first]
    if not {f"{first} rise", f"{first} fall"} <= set(edges) or not held:
        raise RunError(f"deck meas lines expect the order {first} first")
    return [agree("rise delay", edges[f"{first} rise"]["delay"], measures["check_delay"], "time"),
            agree("fall delay", edges[f"{first} fall"]["delay"], measures["check_fall"], "time"),
            agree("level after the rise", edges[f"{first} rise"]["settled"], measures["check_settled"] / vdd, "level"),
            agree(f"held level, step {held[-1]['step']}", held[-1]["worst"], measures["check_held"] / vdd, "level")]


def cross_check_stall(record, log):
    """Stall current of every instance and state against the deck's meas lines."""
    names = {"one pair": "one", "both pairs": "both"}
    measures = deck_measures(log, [f"stall_{names[item['state']]}_{item['stage']}" for item in record["stall"]])
    return [agree(f"{item['stage']} {item['state']} current", item["current"],
                  -measures[f"stall_{names[item['state']]}_{item['stage']}"], "current")
            for item in record["stall"]]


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
    if full["deck"] in ("dcvsl_eval", "tg_eval"):
        growth = pushouts(full, bare)
        if not growth or growth[0][0]["cycle"] != 0:
            raise RunError(f"{full['run']}: no push-out for cycle 0")
        figures = [("evaluate push-out", growth[0][1]["delay"], "check_delay"),
                   ("precharge push-out", growth[0][1]["precharge"], "check_precharge")]
    else:
        first = CELEMENTS[full["deck"]][0][0][0] if full["deck"] in CELEMENTS else "b last"
        growth = edge_pushouts(full, bare) if full["deck"] in CELEMENTS else c2_pushouts(full, bare)
        if not {f"{first} rise", f"{first} fall"} <= {order for order, value in growth.items() if value is not None}:
            raise RunError(f"{full['run']}: no push-out for {first}")
        figures = [("rise push-out", growth[f"{first} rise"], "check_delay"),
                   ("fall push-out", growth[f"{first} fall"], "check_fall")]
    return [agree(what, figure, full["second"][name] / bare["second"][name] - 1, "push")
            for what, figure, name in figures]


# RUNS

DECKS = {
    "dcvsl_eval": ("gu_dcvsl_xor2", DCVSL_LOADS),
    "dcvsl_hold": ("gu_dcvsl_xor2", DCVSL_LOADS),
    "c2_eval": ("gu_c2_x1", C2_LOADS),
    "c2_hold": ("gu_c2_x1", C2_LOADS),
    "tg_eval": ("gu_tgedcvsl_xor2", DCVSL_LOADS),
    "tg_hold": ("gu_tgedcvsl_xor2", DCVSL_LOADS),
    "ac2p_eval": ("gu_ac2p_x1", C2_LOADS),
    "ac2p_hold": ("gu_ac2p_x1", C2_LOADS),
    "cd2_eval": ("gu_cd2_x1", C2_LOADS),
    "cd2_hold": ("gu_cd2_x1", C2_LOADS),
}
# gu_dcvsl_xor2 runs beside gu_tgedcvsl_xor2 on the same inputs, always with its staticizers
REFERENCES = {"tg_eval": "gu_dcvsl_xor2"}
# orders, inputs, output
CELEMENTS = {
    "ac2p_eval": (AC2P_ORDERS, ("a", "p"), "q"),
    "cd2_eval": (CD2_ORDERS, ("a", "a_n", "b", "b_n"), "done"),
}
HOLD_TIME = 100e-6
HOLD_NODES = {"ac2p_hold": AC2P_HOLD_NODES, "cd2_hold": CD2_HOLD_NODES}

# Appended to every run folder, for runs on a scratch CDL
TAG = ""


def run_name(run):
    corner = f"{run['corner']}-{run['vdd']:.2f}V-{run['temp']}C"
    seed = f"-seed{run['seed']}" if run["seed"] else ""
    tag = f"-{TAG}" if TAG else ""
    return f"{run['deck']}-{corner}-{run['load']}-{run['variant']}{seed}{tag}"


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
        netlist = spice_netlist(cell, run["variant"])
        if run["deck"] in REFERENCES:
            netlist += spice_netlist(REFERENCES[run["deck"]], "full")
        (folder / "cell.spice").write_text(netlist)

        deck = (HERE / f"{run['deck']}.cir").read_text()
        library = run["lib"] + ("_mismatch" if run["seed"] else "")
        if run["deck"].endswith("_hold"):
            tstop = HOLD_TIME
            stimulus = ""
        elif run["deck"] == "dcvsl_eval":
            stimulus, tstop = dcvsl_stimulus(vdd)
        elif run["deck"] == "tg_eval":
            stimulus, tstop = tg_stimulus(vdd)
        elif run["deck"] in CELEMENTS:
            orders, pins, _ = CELEMENTS[run["deck"]]
            stimulus, tstop = celement_stimulus(orders, pins, vdd)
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
        elif run["deck"] == "tg_eval":
            record.update(measure_tg_eval(waves, vdd))
        elif run["deck"] in CELEMENTS:
            orders, _, output = CELEMENTS[run["deck"]]
            record.update(measure_celement_eval(waves, vdd, orders, output, run["variant"]))
        elif run["deck"] == "dcvsl_hold":
            record.update(measure_dcvsl_hold(waves, vdd, tstop))
        elif run["deck"] == "tg_hold":
            record.update(measure_tg_hold(waves, vdd, tstop))
        elif run["deck"] in HOLD_NODES:
            record.update(measure_hold(waves, vdd, tstop, 3 * NS, HOLD_NODES[run["deck"]]))
        else:
            record.update(measure_c2_hold(waves, vdd, tstop))

        if run["deck"] == "dcvsl_eval":
            record["second"] = deck_measures(log, DCVSL_EVAL_MEASURES)
            record["cross_checks"] = cross_check_dcvsl_eval(record, record["second"], vdd)
        elif run["deck"] == "c2_eval":
            record["second"] = deck_measures(log, C2_EVAL_MEASURES)
            record["cross_checks"] = cross_check_c2_eval(record, record["second"])
        elif run["deck"] == "tg_eval":
            record["second"] = deck_measures(log, TG_EVAL_MEASURES)
            record["cross_checks"] = cross_check_tg_eval(record, record["second"], vdd)
        elif run["deck"] in CELEMENTS:
            record["second"] = deck_measures(log, CELEMENT_EVAL_MEASURES)
            record["cross_checks"] = cross_check_celement(record, record["second"], CELEMENTS[run["deck"]][0], vdd)
        else:
            record["cross_checks"] = cross_check_hold(record, log, vdd)
            if run["deck"] == "tg_hold":
                record["cross_checks"] += cross_check_stall(record, log)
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
    "tg": lambda: (corner_runs("tg_eval", CORNERS, DCVSL_LOADS, ("full", "bare"))
                   + corner_runs("tg_hold", HOLD_CORNERS, ["wire"], ["full"])),
    "stall": lambda: corner_runs("tg_hold", HOLD_CORNERS, ["wire"], ["full"]),
    "ac2p": lambda: (corner_runs("ac2p_eval", CORNERS, C2_LOADS, ("full", "bare"))
                     + corner_runs("ac2p_hold", HOLD_CORNERS, ["light"], ["full"])),
    "cd2": lambda: (corner_runs("cd2_eval", CORNERS, C2_LOADS, ("full", "bare"))
                    + corner_runs("cd2_hold", HOLD_CORNERS, ["light"], ["full"])),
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


def tg_table(records):
    rows = ["| Corner | Load | Evaluate (ps) | DCVSL (ps) | Spread (%) | Setup (ps) | To 10% (ps) | Dip (%) "
            "| Glitch (%) | Precharge (ps) | To 90% (ps) | Push-out eval (%) | Push-out precharge (%) | Status |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, load, seed), pair in pair_up(records, "tg_eval").items():
        full = pair.get("full")
        if not full or seed:
            continue
        cycles = full["cycles"]
        delays = [cycle["delay"] for cycle in cycles]
        pushes = ["-", "-"]
        if "bare" in pair:
            growth = [values for _, values in pushouts(full, pair["bare"])]
            for slot, key in enumerate(("delay", "precharge")):
                pushes[slot] = f"{100 * max(values[key] for values in growth):.1f}"
        figures = [max(delays) * 1e12, max(cycle["reference"] for cycle in cycles) * 1e12,
                   100 * (max(delays) - min(delays)) / (sum(delays) / len(delays)),
                   max(cycle["setup"] if cycle["setup"] is not None else math.inf for cycle in cycles) * 1e12,
                   max(cycle["to_low"] for cycle in cycles) * 1e12]
        rows.append(
            f"| {corner} | {load} | {figures[0]:.0f} | {figures[1]:.0f} | {figures[2]:.1f} | {figures[3]:.0f} "
            f"| {figures[4]:.0f} | {100 * max(c['dip'] for c in cycles):.1f} "
            f"| {100 * max(c['glitch'] for c in cycles):.1f} | {max(c['precharge'] for c in cycles) * 1e12:.0f} "
            f"| {max(c['to_high'] for c in cycles) * 1e12:.0f} | {pushes[0]} | {pushes[1]} | {full['status']} |")
    return rows


def celement_table(records, deck):
    rows = ["| Corner | Load | Rise (ps) | Fall (ps) | Push-out rise (%) | Push-out fall (%) | No twin "
            "| Lowest after rise (% VDD) | Highest after fall (% VDD) | Lowest held high (% VDD) "
            "| Highest held low (% VDD) | Status |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, load, seed), pair in pair_up(records, deck).items():
        full = pair.get("full")
        if not full or seed:
            continue
        figures = []
        for edge in ("rise", "fall"):
            edges = [e for e in full["edges"] if e["order"].endswith(edge)]
            figures.append(f"{max(e['delay'] for e in edges) * 1e12:.0f}")
        growth = edge_pushouts(full, pair["bare"]) if "bare" in pair else {}
        for edge in ("rise", "fall"):
            values = [value for order, value in growth.items() if order.endswith(edge) and value is not None]
            figures.append(f"{100 * max(values):.1f}" if values else "-")
        figures.append(", ".join(order for order, value in growth.items() if value is None) or "none")
        figures.append(f"{100 * min(e['settled'] for e in full['edges'] if e['order'].endswith('rise')):.1f}")
        figures.append(f"{100 * max(e['settled'] for e in full['edges'] if e['order'].endswith('fall')):.1f}")
        figures.append(f"{100 * min(item['worst'] for item in full['steady'] if item['level'] == 1):.1f}")
        figures.append(f"{100 * max(item['worst'] for item in full['steady'] if item['level'] == 0):.1f}")
        rows.append(f"| {corner} | {load} | {' | '.join(figures)} | {full['status']} |")
    return rows


def stall_table(records):
    rows = ["| Corner | One pair at spacer (nA) | Both pairs at spacer (nA) | Status |", "|---|---|---|---|"]
    for record in records:
        if record["deck"] != "tg_hold" or record["status"] == "error":
            continue
        figures = []
        for state in STALL_WINDOWS:
            most = worst([item for item in record["stall"] if item["state"] == state], "current")
            figures.append(f"{most['stage']} {most['current'] * 1e9:.1f}")
        rows.append(f"| {corner_label(record)} | {' | '.join(figures)} | {record['status']} |")
    return rows


def report(records):
    for title, table in (("DCVSL evaluate", dcvsl_table), ("C-element", c2_table),
                         ("TG evaluate", tg_table),
                         ("Asymmetric C-element", lambda items: celement_table(items, "ac2p_eval")),
                         ("Completion detector", lambda items: celement_table(items, "cd2_eval")),
                         ("Retention", hold_table), ("Stall current", stall_table), ("Mismatch", mismatch_table)):
        rows = table(records)
        if len(rows) > 2:
            print(f"\n{title}\n" + "\n".join(rows))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plans", nargs="*", help=f"any of {', '.join(sorted(PLANS))}")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--report", nargs="*", metavar="RESULTS", help="print tables from result files")
    parser.add_argument("--cdl", action="append", default=[], metavar="CELL=PATH",
                        help="simulate a scratch schematic in place of the cell's own; needs --tag")
    parser.add_argument("--tag", default="", help="suffix of every run folder and of the results file")
    arguments = parser.parse_args()

    global TAG
    known = {cell for cell, _ in DECKS.values()}
    overrides = {}
    for item in arguments.cdl:
        cell, _, path = item.partition("=")
        if cell not in known or not path:
            parser.error(f"--cdl needs CELL=PATH with a known cell, not {item!r}")
        overrides[cell] = Path(path).resolve()
    if arguments.cdl and not re.fullmatch(r"[a-z0-9_]+", arguments.tag):
        parser.error("--cdl needs a --tag of lower-case letters, digits and underscores")
    CDL_OVERRIDES.update(overrides)
    TAG = arguments.tag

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
    for deck in ("dcvsl_eval", "c2_eval", "tg_eval", *CELEMENTS):
        for pair in pair_up(records, deck).values():
            if "full" not in pair or "bare" not in pair:
                continue
            full = pair["full"]
            try:
                if deck in ("dcvsl_eval", "tg_eval"):
                    judge_contention(full, pair["bare"])
                elif deck in CELEMENTS:
                    judge_edge_pushout(full, pair["bare"])
                full["cross_checks"] += cross_check_pushout(full, pair["bare"])
            except (MeasureError, RunError) as problem:
                full["status"] = "error"
                full["failures"].append(str(problem))
            (BUILD / full["run"] / "result.json").write_text(json.dumps(full, indent=1))
    BUILD.mkdir(parents=True, exist_ok=True)
    summary = BUILD / f"results-{'-'.join(arguments.plans)}{'-' + TAG if TAG else ''}.json"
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
