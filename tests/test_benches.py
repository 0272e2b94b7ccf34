import math
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

from benches import charge_sharing, contention, simulation
from benches.simulation import NS, BenchError, NoCrossing, Waves
from netlists import kit_inverter, schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.2

XOR_FEEDBACK = {"MWP1": "VDD", "MWN1": "VSS", "MWP2": "VDD", "MWN2": "VSS"}
C2_KEEPER = {"MPK1": "VDD", "MPK2": "VDD", "MNK1": "VSS", "MNK2": "VSS"}


# NETLISTS

def schematic_devices(cell):
    """(ports, [(name, drain, gate, source, bulk, model, sizes)]) from the cell's CDL."""
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            ports = words[2:]
        elif words and words[0][0] == "M":
            devices.append((words[0], *words[1:6], " ".join(words[6:])))
    return ports, devices


def extracted_style(cell, seed):
    """A netlist laid out as Magic writes it: devices renumbered and shuffled, some channels reversed,
    wiring capacitors, and a line continued. Returns the text and each X name's schematic device."""
    ports, devices = schematic_devices(cell)
    draw = random.Random(seed)
    order = draw.sample(devices, len(devices))
    lines, names = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}"], {}
    for number, (name, drain, gate, source, bulk, model, sizes) in enumerate(order):
        if draw.random() < 0.5:
            drain, source = source, drain
        names[f"X{number}"] = name
        lines.append(f"X{number} {drain} {gate} {source} {bulk} {model} {sizes.replace('m=1 ', '')} pre_layout=0")
    lines[-1], tail = lines[-1].rsplit(" ", 1)
    lines += [f"+ {tail}", f"Cw0 {ports[0]} VSS 1.2e-16", f".ends {cell}"]
    return "\n".join(lines) + "\n", names


def gates(text, cell):
    lines, start, stop, _ = simulation.subcircuit(text, cell)
    return {device.words[0]: device.gate for device in simulation.transistors(lines, start, stop)}


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("cell, held, expected", [
    ("gu_dcvsl_xor2", contention.DynamicXor.held, XOR_FEEDBACK),
    ("gu_c2_x1", contention.CElement.held, C2_KEEPER),
])
def test_twin_switches_off_only_the_feedback(cell, held, expected, seed):
    text, names = extracted_style(cell, seed)
    before, after = gates(text, cell), gates(simulation.cut_feedback(text, cell, held), cell)
    for device, gate in after.items():
        assert gate == expected.get(names[device], before[device]), names[device]
    assert sum(gate != before[device] for device, gate in after.items()) == len(expected)


def test_twin_keeps_every_other_line():
    text, names = extracted_style("gu_c2_x1", 4)
    cut = simulation.cut_feedback(text, "gu_c2_x1", contention.CElement.held)
    keeper = {number for number, name in names.items() if name in C2_KEEPER}
    unchanged = [line for line in simulation.logical_lines(text) if line.split(" ", 1)[0] not in keeper]
    assert len(unchanged) == len(simulation.logical_lines(text)) - len(C2_KEEPER)
    assert set(unchanged) <= set(cut.splitlines())


def drop_device(text, names, wanted):
    number = next(key for key, name in names.items() if name == wanted)
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{number} ")) + "\n"


@pytest.mark.parametrize("missing", ["MWN1", "MWP2"])
def test_twin_needs_both_feedback_devices(missing):
    text, names = extracted_style("gu_dcvsl_xor2", 5)
    with pytest.raises(BenchError, match="not a PMOS and an NMOS"):
        simulation.cut_feedback(drop_device(text, names, missing), "gu_dcvsl_xor2", contention.DynamicXor.held)


def test_twin_refuses_a_feedback_device_off_its_node():
    text, _ = extracted_style("gu_c2_x1", 6)
    with pytest.raises(BenchError, match="does not reach n1"):
        simulation.cut_feedback(text, "gu_c2_x1", {"Q": "n1"})


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".subckt gu_c2_x1", ".subckt gu_c2_x2"),
    lambda text: text + text,
    lambda text: text.replace(".ends gu_c2_x1", ""),
])
def test_twin_needs_one_whole_definition(edit):
    text, _ = extracted_style("gu_c2_x1", 7)
    with pytest.raises(BenchError):
        simulation.cut_feedback(edit(text), "gu_c2_x1", contention.CElement.held)


# WAVEFORM FILES

def write_waves(path, rows, names=("time", "v(a)")):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_read_waves(tmp_path):
    waves = simulation.read_waves(write_waves(tmp_path / "w.txt", [(0, 0.0), (1e-9, 0.6), (2e-9, 1.2)],
                                              ("time", "V(A)")))
    assert waves["v(a)"] == [0.0, 0.6, 1.2]
    assert waves.time == [0, 1e-9, 2e-9]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 0\n1e-9\n",
    "time v(a)\n0 0\n1e-9 0.5x\n",
    "time v(a)\n0 0\n1e-9 nan\n",
    "time v(a)\n0 0\n2e-9 1\n1e-9 1\n",
    "v(a) time\n0 0\n1e-9 1\n",
])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        simulation.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="no waveform file"):
        simulation.read_waves(tmp_path / "absent.txt")


# NGSPICE LOGS AND RUNS

GOOD_LOG = "Circuit: x\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\nngspice-45 done\n"


def test_clean_log_passes():
    simulation.check_log(GOOD_LOG, 0)


@pytest.mark.parametrize("log, code", [
    (GOOD_LOG, 1),
    (GOOD_LOG + "Error: unknown subckt: x1 a b nosuch\n", 0),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 6.85e-08\n", 0),
    (GOOD_LOG + "tran simulation(s) aborted\n", 0),
    ("Circuit: x\nngspice-45 done\n", 0),
])
def test_failed_log_fails(log, code):
    with pytest.raises(BenchError):
        simulation.check_log(log, code)


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\nX1 a 0 nosuch_cell\n.control\ntran 1p 1n\nwrdata @WAVES@ v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(BenchError):
        simulation.run_ngspice(tmp_path, "broken", deck)


def test_run_without_waves_fails(tmp_path):
    deck = "* no output\nR1 a 0 1k\nV1 a 0 1\n.control\ntran 1p 10p\nquit\n.endc\n.end\n"
    with pytest.raises(BenchError, match="no waveform file"):
        simulation.run_ngspice(tmp_path, "quiet", deck)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not installed"):
        simulation.run_ngspice(tmp_path, "none", "* none\n.end\n")


# ENVIRONMENT

def environment(tmp_path, **changes):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* file\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_VDD": "1.2",
              "SIGNOFF_CORNER": "fs", "SIGNOFF_TEMP": "-40"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_point_from_environment(tmp_path):
    point = simulation.point_from_environment(environment(tmp_path))
    assert point.vdd == 1.2
    assert point.label == "fs at 1.2 V -40 C"


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_NETLIST": None}, {"SIGNOFF_HEADER": None}, {"SIGNOFF_VDD": "1.2V"}, {"SIGNOFF_VDD": "0.5"},
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
])
def test_point_needs_the_signoff_environment(tmp_path, changes):
    with pytest.raises(BenchError):
        simulation.point_from_environment(environment(tmp_path, **changes))


def test_mains_fail_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert charge_sharing.main() == 1
    assert contention.main(["gu_c2_x1"]) == 1
    assert contention.main(["gu_nosuch_x1"]) == 1
    assert capsys.readouterr().out == ""


# WAVEFORM MEASUREMENTS

def ramp():
    return Waves([0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS], {"v(a)": [0.0, 0.0, 1.2, 1.2, 0.0]})


def test_crossing_interpolates_both_edges():
    waves = ramp()
    assert waves.crossing("v(a)", 0.6, "rise", 0, 4 * NS) == pytest.approx(1.5 * NS)
    assert waves.crossing("v(a)", 0.3, "fall", 2 * NS, 4 * NS) == pytest.approx(3.75 * NS)


def test_crossing_just_inside_and_past_its_window():
    waves = ramp()
    assert waves.crossing("v(a)", 0.6, "rise", 0, 1.51 * NS) == pytest.approx(1.5 * NS)
    with pytest.raises(NoCrossing):
        waves.crossing("v(a)", 0.6, "rise", 0, 1.49 * NS)
    with pytest.raises(NoCrossing):
        waves.crossing("v(a)", 0.6, "fall", 0, 2 * NS)
    with pytest.raises(BenchError):
        waves.crossing("v(a)", 0.6, "rise", 0, 5 * NS)


def test_delay_and_growth_leave_no_value_where_a_crossing_is_missing():
    waves = ramp()
    assert simulation.delay(waves, "v(a)", 0.6, "rise", 1 * NS, 2 * NS) == pytest.approx(0.5 * NS)
    assert simulation.delay(waves, "v(a)", 0.6, "rise", 1 * NS, 1.4 * NS) is None
    assert simulation.growth(1.3, 1.0) == pytest.approx(30)
    assert simulation.growth(1.0, 1.3) == pytest.approx(-23.0769, rel=1e-4)
    assert math.isnan(simulation.growth(None, 1.0))
    assert math.isnan(simulation.growth(1.0, None))


def test_extremes_interpolate_the_window_ends():
    waves = ramp()
    assert waves.extremes("v(a)", 1.5 * NS, 3.5 * NS) == pytest.approx((0.6, 1.2))
    assert waves.extremes("v(a)", 1.25 * NS, 1.75 * NS) == pytest.approx((0.3, 0.9))
    assert waves.at("v(a)", 3.25 * NS) == pytest.approx(0.9)
    with pytest.raises(BenchError):
        waves.extremes("v(a)", 2 * NS, 2 * NS)
    with pytest.raises(BenchError):
        waves.at("v(b)", 1 * NS)


@pytest.mark.parametrize("offset, good", [(0.0, True), (1.1e-6, False), (-1.1e-6, False)])
def test_supply_must_be_the_corner(offset, good):
    waves = Waves([0.0, 1 * NS], {"v(vdd)": [VDD, VDD * (1 + offset)]})
    if good:
        simulation.check_supply(waves, VDD)
    else:
        with pytest.raises(BenchError):
            simulation.check_supply(waves, VDD)


@pytest.mark.parametrize("values", [[3.0, 7.0, 5.0], [7.0, 3.0, 5.0], [5.0, 3.0, 7.0]])
def test_worst_in_every_order(values):
    records = [{"x": value, "at": value} for value in values]
    assert simulation.worst(records, "x")["at"] == 7.0
    assert simulation.worst(records, "x", greatest=False)["at"] == 3.0


def test_worst_takes_a_missing_value_and_refuses_garbage():
    assert math.isnan(simulation.worst([{"x": 1.0}, {"x": math.nan}], "x")["x"])
    with pytest.raises(BenchError):
        simulation.worst([], "x")
    with pytest.raises(BenchError):
        simulation.worst([{"x": 1.0}, {"x": "1.0"}], "x")
    with pytest.raises(BenchError):
        simulation.worst([{"y": 1.0}], "x")


def test_figure_lines(capsys):
    simulation.figure("dip_pct", 12.345678, "fs at 1.08 V -40 C")
    simulation.figure("fall_pushout_pct", math.nan, "nowhere")
    assert capsys.readouterr().out.splitlines() == [
        "dip_pct = 12.3457", "# dip_pct from fs at 1.08 V -40 C", "fall_pushout_pct = nan", "# fall_pushout_pct from nowhere"]


# STIMULUS

def test_pwl_ramps_and_refuses_overlaps():
    line = simulation.pwl("A", "a", [(1 * NS, 1), (3 * NS, 0)])
    assert line == "VA a 0 PWL(0.0000n 0 1.0000n 0 1.0500n {vdd} 3.0000n {vdd} 3.0500n 0)"
    with pytest.raises(BenchError):
        simulation.pwl("A", "a", [(1 * NS, 1), (1.02 * NS, 0)])


def test_pwl_takes_an_edge_with_its_own_ramp():
    line = simulation.pwl("A", "a", [(1 * NS, 1, 0.2 * NS), (3 * NS, 0)])
    assert line == "VA a 0 PWL(0.0000n 0 1.0000n 0 1.2000n {vdd} 3.0000n {vdd} 3.0500n 0)"
    with pytest.raises(BenchError):
        simulation.pwl("A", "a", [(1 * NS, 1, 0.2 * NS), (1.1 * NS, 0)])
    with pytest.raises(BenchError):
        simulation.pwl("A", "a", [(1 * NS, 1, 0.0)])


def test_charge_sharing_covers_every_late_transition_in_every_order():
    plan = charge_sharing.cycles()
    steps = {(plan[index - 1][0], *step) for index, step in enumerate(plan) if index}
    codes = [(a, b) for a in (0, 1) for b in (0, 1)]
    assert steps == {(old, new, order, leaving) for old in codes for new in codes
                     for order in charge_sharing.ORDERS for leaving in charge_sharing.RETURNS}
    assert len(plan) == 1 + 16 * len(charge_sharing.ORDERS) * len(charge_sharing.RETURNS)
    assert ((1, 1), (0, 0), "together", "A first") in steps


def edges_of(line):
    """(time, level) pairs of a PWL source line."""
    words = re.search(r"PWL\((.*)\)", line)[1].split()
    return [(float(words[k][:-1]) * NS, words[k + 1]) for k in range(0, len(words), 2)]


def test_charge_sharing_set_up_orders_arrive_before_pre_rises():
    plan = charge_sharing.cycles(orders=charge_sharing.CELLS["gu_tgedcvsl_xor2"])
    assert {order for _, order, _ in plan} == {"together, set up", "A first, set up", "B first, set up"}
    sources = {line.split()[1]: edges_of(line) for line in charge_sharing.stimulus(plan)}
    for index, ((a, b), order, _) in enumerate(plan[1:], start=1):
        start = index * charge_sharing.CYCLE
        rises = [moment for rail in ("a" if a else "a_n", "b" if b else "b_n")
                 for (moment, level), (_, after) in zip(sources[rail], sources[rail][1:])
                 if level == "0" and after != "0" and start <= moment < start + charge_sharing.CYCLE]
        first, second = sorted(rises)
        assert second < start + charge_sharing.PRE_RISE
        assert first == pytest.approx(start + charge_sharing.FIRST_SET_UP)
        assert (second - first > 1e-12) == (order != "together, set up")


@pytest.mark.parametrize("arguments", [["gu_nosuch_x1"], ["gu_dcvsl_xor2", "gu_tgedcvsl_xor2"]])
def test_charge_sharing_refuses_other_cells(arguments, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert charge_sharing.main(arguments) == 1


def test_charge_sharing_data_arrive_after_pre_and_leave_before_it_in_the_stated_orders():
    plan = charge_sharing.cycles()
    sources = {line.split()[1]: edges_of(line) for line in charge_sharing.stimulus(plan)}
    for index, ((a, b), order, leaving) in enumerate(plan):
        start = index * charge_sharing.CYCLE
        inside = {rail: [moment for moment, level in sources[rail] if start < moment < start + charge_sharing.CYCLE]
                  for rail in ("pre", "a" if a else "a_n", "b" if b else "b_n")}
        pre, (a_rise, _, a_fall, _), (b_rise, _, b_fall, _) = inside.values()
        assert min(a_rise, b_rise) > pre[1], index
        assert {"together": a_rise == b_rise, "A first": a_rise < b_rise, "B first": b_rise < a_rise}[order]
        assert {"A first": a_fall < b_fall, "B first": b_fall < a_fall}[leaving]
        assert min(a_fall, b_fall) == pytest.approx(start + charge_sharing.FIRST_SPACER)
        assert max(a_fall, b_fall) + simulation.RAMP < pre[2], index


# CHARGE SHARING MEASUREMENT

OFFSETS = (0.0, 1.0, 1.2, 1.4, 2.0, 2.6, 2.8, 3.0, 3.2, 3.5)  # ns into each cycle


def rails(plan, dips, glitches, fallen=0.0, droops=None, pushes=None):
    """Waveforms of the stimulus and every load. In cycle k the data arrive at 1.2 ns, the staying rail dips
    by dips[k] at 1.4 ns and its inverter rises by glitches[k]; the inputs leave from 2.6 to 2.8 ns, the
    staying rail droops by droops[k] at 2.8 ns and the low rail, otherwise at fallen, moves by pushes[k][0]
    at 2.8 ns and pushes[k][1] at 3.0 ns; PRE is high from 1.0 to 3.2 ns. All in shares of VDD."""
    droops = droops or [0.0] * len(plan)
    pushes = pushes or [(0.0, 0.0)] * len(plan)
    times, columns = [], {}
    for index, ((a, b), _, _) in enumerate(plan):
        start = index * charge_sharing.CYCLE
        stays, falls = ("y", "yn") if a ^ b else ("yn", "y")
        high = {"a" if a else "a_n", "b" if b else "b_n"}
        for offset in OFFSETS:
            evaluated = 1.2 <= offset <= 3.2
            shares = {"vdd": 1.0, "pre": float(1.0 <= offset <= 3.2)}
            shares |= {rail: float(rail in high and 1.2 <= offset <= 2.6) for rail in ("a", "a_n", "b", "b_n")}
            stay = 1.0 - {1.4: dips[index], 2.8: droops[index]}.get(offset, 0.0)
            fall = fallen + {2.8: pushes[index][0], 3.0: pushes[index][1]}.get(offset, 0.0) if evaluated else 1.0
            for load in charge_sharing.LOADS:
                shares |= {f"{stays}_{load}": stay, f"{stays}_{load}_inv": glitches[index] if offset == 1.4 else 0.0,
                           f"{falls}_{load}": fall, f"{falls}_{load}_inv": float(evaluated)}
            times.append(start + offset * NS)
            for name, share in shares.items():
                columns.setdefault(f"v({name})", []).append(share * VDD)
    return Waves(times, columns)


PLAN = [((0, 0), "together", "A first"), ((1, 1), "together", "A first"), ((0, 0), "B first", "B first")]


@pytest.mark.parametrize("dips, glitches, cycle", [
    ([0, 0.05, 0.07], [0, 0.02, 0.01], 2),
    ([0, 0.07, 0.05], [0, 0.01, 0.02], 1),
])
def test_charge_sharing_takes_the_worst_cycle_and_the_staying_rail(dips, glitches, cycle):
    records = charge_sharing.measure(rails(PLAN, dips, glitches), VDD, PLAN)
    assert len(records) == 2 * len(charge_sharing.LOADS)
    worst_dip = simulation.worst(records, "dip_pct")
    assert (worst_dip["cycle"], worst_dip["dip_pct"]) == (cycle, pytest.approx(100 * max(dips)))
    assert worst_dip["rail"] == "Y_N" and worst_dip["order"] == PLAN[cycle][1]
    assert simulation.worst(records, "glitch_pct")["glitch_pct"] == pytest.approx(100 * max(glitches))
    assert worst_dip["previous"] == {1: "00", 2: "11"}[cycle]


@pytest.mark.parametrize("fallen, good", [(0.099, True), (0.101, False)])
def test_charge_sharing_needs_the_other_rail_to_fall(fallen, good):
    waves = rails(PLAN, [0, 0.05, 0.05], [0, 0.01, 0.01], fallen)
    if good:
        charge_sharing.measure(waves, VDD, PLAN)
    else:
        with pytest.raises(BenchError):
            charge_sharing.measure(waves, VDD, PLAN)


# RETURN TO SPACER

def spacer_records(droops, pushes, plan=PLAN):
    quiet = [0.0] * len(plan)
    return charge_sharing.measure(rails(plan, quiet, quiet, droops=droops, pushes=pushes), VDD, plan)


@pytest.mark.parametrize("share", [0.099, 0.101])
def test_spacer_figures_at_the_bound(share):
    """Both figures read a move of share of VDD, on either side of the 10% row."""
    for droops, pushes, key in (([0, share, 0], None, "spacer_high_pct"),
                                (None, [(0, 0), (-share, 0), (0, 0)], "spacer_low_pct"),
                                (None, [(0, 0), (0, 0), (0, share)], "spacer_low_pct")):
        record = simulation.worst(spacer_records(droops, pushes), key)
        assert record[key] == pytest.approx(100 * share)
        assert (record[key] > 10) == (share > 0.1)


def test_spacer_window_leaves_out_the_evaluation():
    records = charge_sharing.measure(rails(PLAN, [0, 0.2, 0.2], [0, 0, 0]), VDD, PLAN)
    assert max(record["spacer_high_pct"] for record in records) == pytest.approx(0)
    assert max(record["dip_pct"] for record in records) == pytest.approx(20)


@pytest.mark.parametrize("droops, cycle", [([0, 0.03, 0.05], 2), ([0, 0.05, 0.03], 1)])
def test_spacer_droop_takes_the_worst_cycle(droops, cycle):
    record = simulation.worst(spacer_records(droops, None), "spacer_high_pct")
    assert (record["cycle"], record["spacer_high_pct"]) == (cycle, pytest.approx(100 * max(droops)))
    assert record["rail"] == "Y_N" and record["leaving"] == PLAN[cycle][2]


@pytest.mark.parametrize("pushes, cycle, share, side", [
    ([(0, 0), (-0.04, 0), (0.03, 0)], 1, 0.04, "below VSS"),
    ([(0, 0), (0.03, 0), (-0.04, 0)], 2, 0.04, "below VSS"),
    ([(0, 0), (-0.03, 0), (0.04, 0)], 2, 0.04, "above VSS"),
    ([(0, 0), (0.04, 0), (-0.03, 0)], 1, 0.04, "above VSS"),
    ([(0, 0), (0.02, -0.05), (0, 0)], 1, 0.05, "below VSS"),
    ([(0, 0), (-0.05, 0.02), (0, 0)], 1, 0.05, "below VSS"),
    ([(0, 0), (0.05, -0.02), (0, 0)], 1, 0.05, "above VSS"),
    ([(0, 0), (-0.02, 0.05), (0, 0)], 1, 0.05, "above VSS"),
])
def test_spacer_excursion_takes_the_larger_side(pushes, cycle, share, side):
    record = simulation.worst(spacer_records(None, pushes), "spacer_low_pct")
    assert (record["cycle"], record["spacer_low_pct"]) == (cycle, pytest.approx(100 * share))
    assert (record["rail"], record["low_rail"], record["low_side"]) == ("Y_N", "Y", side)


def test_spacer_names_the_case():
    record = simulation.worst(spacer_records(None, [(0, 0), (0, 0), (-0.04, 0)]), "spacer_low_pct")
    assert charge_sharing.where(record, "typ", "spacer_low_pct") == (
        "typ, 11 to 00 in cycle 2 (B first in, B first to spacer), Y below VSS at the light load")
    assert charge_sharing.where(record, "typ", "spacer_high_pct").endswith("), Y_N at the light load")


def without(waves, name):
    return Waves(waves.time, {key: column for key, column in waves.columns.items() if key != name})


def shifted(waves, name, start, stop, share):
    """waves with name set to share of VDD at every sample from start to stop."""
    column = [share * VDD if start <= moment <= stop else value for moment, value in zip(waves.time, waves[name])]
    return Waves(waves.time, waves.columns | {name: column})


CYCLE_2 = 2 * charge_sharing.CYCLE


@pytest.mark.parametrize("edit", [
    lambda waves: without(waves, "v(pre)"),
    lambda waves: without(waves, "v(b_n)"),
    lambda waves: without(waves, "v(yn_wire)"),
    lambda waves: Waves(waves.time[:-3], {key: column[:-3] for key, column in waves.columns.items()}),
    lambda waves: shifted(waves, "v(pre)", CYCLE_2 + 3.0 * NS, CYCLE_2 + 3.0 * NS, 0.89),
    lambda waves: shifted(waves, "v(a_n)", CYCLE_2 + 2.8 * NS, CYCLE_2 + 3.2 * NS, 0.11),
    lambda waves: shifted(waves, "v(b_n)", CYCLE_2 + 2.6 * NS, CYCLE_2 + 2.6 * NS, 0.89),
])
def test_spacer_refuses_missing_or_wrong_waves(edit):
    waves = rails(PLAN, [0, 0.05, 0.05], [0, 0.01, 0.01])
    with pytest.raises(BenchError):
        charge_sharing.measure(edit(waves), VDD, PLAN)


@pytest.mark.parametrize("edit", [
    lambda waves: shifted(waves, "v(pre)", CYCLE_2 + 3.0 * NS, CYCLE_2 + 3.0 * NS, 0.91),
    lambda waves: shifted(waves, "v(a_n)", CYCLE_2 + 2.8 * NS, CYCLE_2 + 3.2 * NS, 0.09),
    lambda waves: shifted(waves, "v(b_n)", CYCLE_2 + 2.6 * NS, CYCLE_2 + 2.6 * NS, 0.91),
])
def test_spacer_window_checks_pass_just_inside(edit):
    charge_sharing.measure(edit(rails(PLAN, [0, 0.05, 0.05], [0, 0.01, 0.01])), VDD, PLAN)


def test_spacer_figures_from_a_garbled_file_fail(tmp_path):
    waves = rails(PLAN, [0, 0.05, 0.05], [0, 0.01, 0.01])
    names = ["time", *waves.columns]
    rows = [[moment, *(column[index] for column in waves.columns.values())] for index, moment in enumerate(waves.time)]
    path = write_waves(tmp_path / "good.txt", rows, names)
    charge_sharing.measure(simulation.read_waves(path), VDD, PLAN)
    rows[20][3] = "1.2e"
    with pytest.raises(BenchError):
        charge_sharing.measure(simulation.read_waves(write_waves(tmp_path / "bad.txt", rows, names)), VDD, PLAN)


# CONTENTION COMPARISON

def test_compare_pairs_cases_and_reports_growth():
    plan = contention.CElement()
    full = [{"case": "x", "edge": "fall", "fall": 1.3e-10}, {"case": "y", "edge": "rise", "rise": 1.0e-10}]
    twin = [{"case": "y", "edge": "rise", "rise": 1.25e-10}, {"case": "x", "edge": "fall", "fall": 1.0e-10}]
    results = {result["case"]: result for result in contention.compare(plan, full, twin)}
    assert results["x"]["fall_pushout_pct"] == pytest.approx(30)
    assert results["y"]["rise_pushout_pct"] == pytest.approx(-20)
    with pytest.raises(BenchError):
        contention.compare(plan, full, twin[:1])
    with pytest.raises(BenchError):
        contention.compare(plan, full, twin + twin[:1])


def test_xor_pushouts_carry_a_missing_delay_as_no_value():
    growth = contention.DynamicXor.pushouts({"evaluate": None, "precharge": 1.1e-10},
                                            {"evaluate": 1e-10, "precharge": 1e-10})
    assert math.isnan(growth["evaluate_pushout_pct"])
    assert growth["precharge_pushout_pct"] == pytest.approx(10)


# EVALUATE DELAY AT THE WIRE LOAD

def sampled(corners, stop):
    """Waves on the union of the corner times of each named wave, given as (time, share of VDD) corners."""
    grid = sorted({0.0, stop} | {moment for points in corners.values() for moment, _ in points})
    columns = {}
    for name, points in corners.items():
        points = [(0.0, points[0][1]), *points, (stop, points[-1][1])]
        wave = Waves([moment for moment, _ in points], {"v": [share * VDD for _, share in points]})
        columns[name] = [wave.at("v", moment) for moment in grid]
    return Waves(grid, columns)


def xor_waves(delays, never=()):
    """Waves for DynamicXor.measure. The falling rail at each load crosses 50% delays[(cycle, load)] after
    its trigger (100 ps unless given) and is back 50 ps after PRE falls; the loads in never stay high."""
    plan = contention.DynamicXor()
    corners = {"v(vdd)": [(NS, 1)], "v(pre)": []}
    for index, ((a, b), kind) in enumerate(plan.codes):
        start = index * plan.cycle
        corners["v(pre)"] += [(start + moment * NS, level)
                              for moment, level in ((1.0, 0), (1.05, 1), (3.2, 1), (3.25, 0))]
        arrive = start + (0.3 if kind == "early" else 1.3) * NS
        for rail, leave in (("a" if a else "a_n", 2.5), ("b" if b else "b_n", 2.8)):
            corners.setdefault(f"v({rail})", []).extend(
                [(arrive, 0), (arrive + 0.05 * NS, 1), (start + leave * NS, 1), (start + (leave + 0.05) * NS, 0)])
        trigger = start + 1.025 * NS if kind == "early" else arrive + 0.025 * NS
        falls, stays = ("yn", "y") if a ^ b else ("y", "yn")
        for load in contention.LOADS:
            corners.setdefault(f"v({stays}_{load})", []).append((start + 0.5 * NS, 1))
            middle = trigger + delays.get((index, load), 100e-12)
            corners.setdefault(f"v({falls}_{load})", []).extend(
                [(start + 0.5 * NS, 1)] if (index, load) in never else
                [(middle - 10e-12, 1), (middle + 10e-12, 0), (start + 3.25 * NS, 0), (start + 3.3 * NS, 1)])
    return sampled(corners, plan.stop)


def wire_worst(waves):
    records = contention.DynamicXor().measure(waves, VDD)
    chosen = [record for record in records if "evaluate_wire_ps" in record]
    assert [record["case"] for record in chosen] == [f"{a}{b} early in cycle {2 * a + b}, {'Y_N' if a ^ b else 'Y'} "
                                                      f"at the wire load" for a in (0, 1) for b in (0, 1)]
    return simulation.worst(chosen, "evaluate_wire_ps", contention.DynamicXor.figures["evaluate_wire_ps"])


@pytest.mark.parametrize("delays, cycle", [
    ({(1, "wire"): 150e-12, (2, "wire"): 180e-12}, 2),
    ({(1, "wire"): 180e-12, (2, "wire"): 150e-12}, 1),
])
def test_evaluate_wire_takes_the_slowest_early_code(delays, cycle):
    # Slower cases at other loads and with late data must not count
    delays = delays | {(3, "fo4"): 400e-12, (5, "wire"): 300e-12}
    record = wire_worst(xor_waves(delays))
    assert record["evaluate_wire_ps"] == pytest.approx(180, abs=0.1)
    assert f"in cycle {cycle}," in record["case"]


def test_evaluate_wire_has_no_value_where_the_rail_never_falls():
    assert math.isnan(wire_worst(xor_waves({(1, "wire"): 180e-12}, never=[(2, "wire")]))["evaluate_wire_ps"])


@pytest.mark.parametrize("name", ["v(pre)", "v(y_wire)", "v(yn_wire)"])
def test_evaluate_wire_refuses_missing_waves(name):
    with pytest.raises(BenchError):
        contention.DynamicXor().measure(without(xor_waves({}), name), VDD)


def test_transmission_gate_plan_sets_every_code_up_before_pre():
    plan = contention.TransmissionGateXor()
    assert [code for code, _ in plan.codes] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert {kind for _, kind in plan.codes} == {"early"}
    assert plan.early < plan.pre_rise < plan.a_spacer
    assert plan.stop == pytest.approx(4 * plan.cycle + 1.2 * NS)
    assert contention.PLANS["gu_tgedcvsl_xor2"].cell == "gu_tgedcvsl_xor2"


def pwl_edges(line):
    """(time in ns, level) pairs of a PWL line written by simulation.pwl at a supply of 1."""
    words = line.split("PWL(")[1].rstrip(")").split()
    return [(float(words[index].rstrip("n")), 0 if words[index + 1] == "0" else 1) for index in range(0, len(words), 2)]


@pytest.mark.parametrize("plan, expected", [
    # each case: the moments at which the output's trigger inputs switch, then the rise and fall triggers
    (contention.AsymmetricCElement(), [((("p",), 1.5), (("a",), 3.5)), ((("a",), 1.5), (("a",), 2.5)),
                                       ((("a", "p"), 1.5), (("a",), 3.5))]),
    (contention.Completion(), [((("b_n",), 1.5), (("b_n",), 3.5)), ((("a_n",), 1.5), (("a_n",), 3.5)),
                               ((("a", "b"), 1.5), (("a", "b"), 3.5)), ((("a_n", "b_n"), 1.5), (("a_n", "b_n"), 3.5))]),
])
def test_handshake_triggers_are_the_switching_edges(plan, expected):
    assert [(rise, fall) for _, _, rise, fall in plan.cases] == expected
    lines = {line.split()[0][1:].lower(): pwl_edges(line.replace("{vdd}", "1")) for line in plan.stimulus()}
    assert set(lines) == set(plan.inputs)
    for index, (label, moments, (rise_pins, rise_at), (fall_pins, fall_at)) in enumerate(plan.cases):
        start = index * plan.span / NS
        for pin in rise_pins:
            assert (pytest.approx(start + rise_at), 0) in lines[pin]
        for pin in fall_pins:
            assert (pytest.approx(start + fall_at), 1) in lines[pin]

        # no input rises after the rise trigger, and with the C-element fall every input is down by then
        assert max(rise for rise, _ in moments.values()) == rise_at
        if not isinstance(plan, contention.AsymmetricCElement):
            assert max(fall for _, fall in moments.values()) == fall_at


@pytest.mark.parametrize("cell", ["gu_ac2p_x1", "gu_cd2_x1"])
def test_handshake_keeper_cut_reaches_its_node(cell):
    text = schematic_netlist(cell)
    plan = contention.PLANS[cell]
    cut = simulation.cut_feedback(text, cell, plan.held)
    before = {words[0]: words for words in map(str.split, text.splitlines()) if words and words[0][0] == "X"}
    after = {words[0]: words for words in map(str.split, cut.splitlines()) if words and words[0][0] == "X"}
    changed = {name: words[2].upper() for name, words in after.items() if words != before[name]}
    assert changed == {"XMPK": "VDD", "XMNK": "VSS"}


# The gated keeper of gu_cd2_x1 keeps its input devices in the twin, so only the DONE-gated pair is cut.
def test_completion_twin_keeps_the_input_gated_keeper_devices():
    cut = simulation.cut_feedback(schematic_netlist("gu_cd2_x1"), "gu_cd2_x1", contention.PLANS["gu_cd2_x1"].held)
    gates = {words[0]: words[2] for words in map(str.split, cut.splitlines()) if words and words[0][0] == "X"}
    assert {gates[f"XM{kind}K{pin}"] for kind in "NP" for pin in ("A", "AN", "B", "BN")} == {"A", "A_N", "B", "B_N"}
    assert (gates["XMPKA"], gates["XMNKBN"]) == ("A", "B_N")


# AGAINST A SECOND SIMULATION
# The bench runs on the schematic with the kit's inverter here, since extraction comes later in CI.

@pytest.fixture
def kit_point(tmp_path, monkeypatch):
    """A folder set up as signoff sets up a command bench, at tt 1.2 V 25 C."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    (tmp_path / "header.spice").write_text(f".lib {models}/models/cornerMOSlv.lib mos_tt\n"
                                           ".option seed=1\n.temp 25\n.param vdd=1.2\n")
    (tmp_path / ".spiceinit").write_text((models / ".spiceinit").read_text() + "\nset num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return simulation.Point(tmp_path, tmp_path / "cells.spice", tmp_path / "header.spice", VDD, "typ")


def second_run(point, deck, netlist, half=VDD / 2):
    folder = point.folder / "second"
    folder.mkdir()
    (folder / "cells.spice").write_text(netlist)
    text = (CASES / deck).read_text().replace("@HEADER@", str(point.header))
    text = text.replace("@NETLIST@", str(folder / "cells.spice")).replace("@HALF@", f"{half:.4f}")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    simulation.check_log(done.stdout + done.stderr, done.returncode)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def test_case_3_dip_agrees_with_a_second_simulation(kit_point):
    kit_point.netlist.write_text(schematic_netlist("gu_dcvsl_xor2") + kit_inverter())
    plan = charge_sharing.cycles([(1, 1), (0, 0)], ["together"])
    waves = simulation.run_ngspice(kit_point.folder, "bench", charge_sharing.deck(kit_point, plan))
    record = next(record for record in charge_sharing.measure(waves, VDD, plan) if record["load"] == "wire")
    assert (record["previous"], record["code"], record["rail"]) == ("11", "00", "Y_N")

    second = second_run(kit_point, "case3_dip.sp", kit_point.netlist.read_text())
    assert record["dip_pct"] == pytest.approx(100 * (1 - second["rail_low"] / VDD), abs=0.3)
    assert record["glitch_pct"] == pytest.approx(100 * second["inverter_high"] / VDD, abs=0.02)
    assert record["dip_pct"] > 3


def test_c2_fall_pushout_agrees_with_a_second_simulation(kit_point):
    kit_point.netlist.write_text(schematic_netlist("gu_c2_x1") + kit_inverter())
    results = contention.run(contention.CElement(), kit_point)
    bench = next(result for result in results if result["case"] == "a last, Q fall, order 1, at the light load")

    twin = schematic_netlist("gu_c2_x1", keeper_cut=C2_KEEPER)
    second = second_run(kit_point, "c2_pushout.sp", kit_point.netlist.read_text() + twin)
    expected = 100 * (second["full_fall"] / second["twin_fall"] - 1)
    assert bench["fall_pushout_pct"] == pytest.approx(expected, abs=1.0)
    assert bench["fall"] == pytest.approx(second["full_fall"], rel=0.02)
    assert expected > 10


def with_coupling(netlist, first, second, capacitance):
    """A wiring capacitor added inside the cell, as the first layout had between an input and a rail."""
    return netlist.replace(".ENDS", f"CCOUPLING {first} {second} {capacitance}\n.ENDS", 1)


def test_spacer_figures_agree_with_a_second_simulation(kit_point):
    netlist = with_coupling(schematic_netlist("gu_dcvsl_xor2"), "B", "Y_N", "1.28f") + kit_inverter()
    kit_point.netlist.write_text(netlist)
    plan = charge_sharing.cycles([(0, 0), (1, 1), (0, 1)], ["together"], ["A first"])
    waves = simulation.run_ngspice(kit_point.folder, "bench", charge_sharing.deck(kit_point, plan))
    records = {record["code"]: record for record in charge_sharing.measure(waves, VDD, plan)
               if record["load"] == "wire"}
    held, low = records["11"], records["01"]
    assert (held["rail"], low["low_rail"], low["low_side"]) == ("Y_N", "Y_N", "below VSS")

    second = second_run(kit_point, "spacer_coupling.sp", netlist)
    assert held["spacer_high_pct"] == pytest.approx(100 * (1 - second["held_low"] / VDD), abs=0.2)
    assert low["spacer_low_pct"] == pytest.approx(-100 * second["low_least"] / VDD, abs=0.2)
    assert -second["low_least"] > second["low_greatest"]
    assert held["spacer_high_pct"] > 3 and low["spacer_low_pct"] > 3


def test_evaluate_wire_agrees_with_a_second_simulation(kit_point):
    kit_point.netlist.write_text(schematic_netlist("gu_dcvsl_xor2") + kit_inverter())
    results = contention.run(contention.DynamicXor(), kit_point)
    chosen = [result for result in results if "evaluate_wire_ps" in result]
    bench = next(result for result in chosen if result["case"] == "00 early in cycle 0, Y at the wire load")
    assert simulation.worst(chosen, "evaluate_wire_ps")["evaluate_wire_ps"] >= bench["evaluate_wire_ps"]

    second = second_run(kit_point, "evaluate_wire.sp", kit_point.netlist.read_text())
    assert bench["evaluate_wire_ps"] == pytest.approx(second["evaluate"] / 1e-12, rel=0.02)
