import bisect
import os
import re
import shutil
from pathlib import Path

import pytest

from benches import setup_history
from benches.setup_history import OTHER_FIRST, PIN_FIRST, PRE_MIDDLE, RAMP, Run
from benches.simulation import NS, BenchError, Point, Waves, run_ngspice, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "setup_history"
EXTRACTED = ROOT / "build" / "extracted"
CELL = "gu_tgedcvsl_xor2"
VDD = 1.2
PS = 1e-12
SETUPS = {"A": 32.4 * PS, "A_N": 41.1 * PS}


# FIGURES

def result(delay_ps, glitch_pct, bound=False, stay_low=1.15):
    return {"delay": delay_ps * PS, "bound": bound, "glitch_pct": glitch_pct, "stay_low": stay_low, "f": 0.1,
            "fn": 0.1}


RUN = Run("A", (1, 1), PIN_FIRST, "trial", 32.4 * PS)


@pytest.mark.parametrize("trial, pushout_over, glitch_over", [
    (result(110.01, 6.01), True, True),
    (result(109.99, 5.99), False, False),
    (result(110.01, 5.99), True, False),
    (result(100.0, 6.01), False, True),
])
def test_figures_just_past_and_just_within_the_rule(trial, pushout_over, glitch_over):
    record = setup_history.compare(RUN, result(100.0, 1.0), trial, VDD)
    assert (record["pushout_pct"] > 10) == pushout_over
    assert (record["glitch_pct"] > 5) == glitch_over


@pytest.mark.parametrize("reference", [result(100.0, 1.0, bound=True), result(100.0, 1.0, stay_low=0.5)])
def test_reference_that_does_not_evaluate_fails(reference):
    with pytest.raises(BenchError, match="no reference"):
        setup_history.compare(RUN, reference, result(100.0, 1.0), VDD)


# SYNTHETIC WAVEFORMS
# A 5 ps grid holds every corner of these ramps, so the interpolated crossings are exact.

STEP = 5 * PS


def polyline(corners, grid):
    times, values = zip(*corners)
    found = []
    for moment in grid:
        index = bisect.bisect_right(times, moment)
        if index == 0 or index == len(times):
            found.append(values[0] if index == 0 else values[-1])
            continue
        before, after = times[index - 1], times[index]
        found.append(values[index - 1] + (values[index] - values[index - 1]) * (moment - before) / (after - before))
    return found


def synthetic(runs, delays, glitches, evaluated=True):
    """Waves of a deck: the previous token's rail falls while PRE is high, then in the final evaluate the
    falling rail crosses 50% delays[k] ps after PRE (never where None), and the staying rail's inverter peaks
    at glitches[k] % of VDD."""
    stop = max(run.stop for run in runs) + 0.1 * NS
    grid = [step * STEP for step in range(int(round(stop / STEP)) + 1)]
    columns = {"v(vdd)": [VDD] * len(grid)}
    for index, (run, value, glitch) in enumerate(zip(runs, delays, glitches)):
        falling, staying = setup_history.rails(run.code)
        old = setup_history.rails(run.previous)[0]
        pre = [(0, 0), (1.5 * NS, 0), (1.55 * NS, VDD), (3.5 * NS, VDD), (3.55 * NS, 0),
               (PRE_MIDDLE - RAMP / 2, 0), (PRE_MIDDLE + RAMP / 2, VDD)]
        history = [(0, VDD), (1.6 * NS, VDD), (1.65 * NS, 0), (3.6 * NS, 0), (3.65 * NS, VDD)]
        rails = {falling: [(0, VDD)], staying: [(0, VDD)]}
        if evaluated:
            rails[old] = history
        if value is not None:
            middle = PRE_MIDDLE + value * PS
            rails[falling] = rails[falling][:] + [(middle - 10 * PS, VDD), (middle + 10 * PS, 0)]
        peak = PRE_MIDDLE + 50 * PS
        inverter = [(0, 0), (peak - 20 * PS, 0), (peak, glitch / 100 * VDD), (peak + 20 * PS, 0)]
        for node, corners in (("pre", pre), ("y", rails["y"]), ("yn", rails["yn"]),
                              (f"{staying}_inv", inverter), (f"{falling}_inv", [(0, 0)]),
                              ("f", [(0, 0.1)]), ("fn", [(0, 0.2)])):
            columns[setup_history.probe(node, index)] = polyline(corners, grid)
    return Waves(grid, columns)


RUNS = setup_history.plan(SETUPS)


def figures(pushouts, glitches):
    """Delays and glitches of all 16 runs that give these push-outs (%) and glitches (% of VDD) per case."""
    delays, peaks = [], []
    for pushout, glitch in zip(pushouts, glitches):
        delays += [100, 100 + pushout]
        peaks += [1.0, 1.0 + glitch]
    return delays, peaks


@pytest.mark.parametrize("worst_case, other_case", [(1, 5), (5, 1)])
def test_measure_takes_the_worst_case_in_either_order(worst_case, other_case):
    pushouts, glitches = [5] * 8, [1.0] * 8
    pushouts[worst_case], pushouts[other_case] = 40, 30
    glitches[worst_case], glitches[other_case] = 3.0, 2.0
    records = setup_history.measure(synthetic(RUNS, *figures(pushouts, glitches)), VDD, RUNS)
    assert len(records) == 8
    for key, value in (("pushout_pct", 40), ("glitch_pct", 3.0)):
        chosen = worst(records, key)
        assert chosen["case"] == RUNS[2 * worst_case].describe()
        assert chosen[key] == pytest.approx(value, abs=1e-6)
    assert records[other_case]["pushout_pct"] == pytest.approx(30, abs=1e-6)


def test_trial_that_never_falls_counts_the_window_end():
    delays, peaks = figures([5] * 8, [0] * 8)
    delays[7] = None
    records = setup_history.measure(synthetic(RUNS, delays, peaks), VDD, RUNS)
    record = worst(records, "pushout_pct")
    assert record["trial"]["bound"] and record["case"] == RUNS[6].describe()
    assert record["trial"]["delay"] == pytest.approx(RUNS[7].stop - PRE_MIDDLE, abs=0.1 * PS)
    assert record["pushout_pct"] > 10
    assert "a lower bound" in setup_history.line(record, VDD)


def test_reference_that_never_falls_fails():
    delays, peaks = figures([5] * 8, [0] * 8)
    delays[4] = None
    with pytest.raises(BenchError, match="no reference"):
        setup_history.measure(synthetic(RUNS, delays, peaks), VDD, RUNS)


def test_history_that_never_evaluates_fails():
    with pytest.raises(BenchError, match="does not fall"):
        setup_history.measure(synthetic(RUNS, *figures([5] * 8, [0] * 8), evaluated=False), VDD, RUNS)


# LIBERTY

def environment(corner="typ", vdd="1.2", temp="25"):
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}


def test_setups_at_the_centre_of_the_grid():
    path = setup_history.library_path(environment(), CASES)
    assert setup_history.library_setups(path, CELL) == pytest.approx({"A": 32.4 * PS, "A_N": 41.1 * PS})


def test_committed_liberty_of_each_corner_is_found():
    assert setup_history.library_path(environment()).name == "gudrel_typ_1p20V_25C.lib"
    assert setup_history.library_path(environment("slow", "1.08", "125")).name == "gudrel_slow_1p08V_125C.lib"


@pytest.mark.parametrize("values", [environment("ff", "1.32", "-40"), environment("nokit"), environment(vdd="1.08"),
                                    environment(temp="125"), environment(temp="hot"),
                                    {**environment(), "SIGNOFF_PROCESS": "ss"}])
def test_corner_without_its_liberty_fails(values):
    with pytest.raises(BenchError):
        setup_history.library_path(values, CASES)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        setup_history.library_path(environment(), tmp_path)


def garbled(tmp_path, old, new, count=1):
    text = (CASES / "gudrel_typ_1p20V_25C.lib").read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("pin (A_N)", "pin (B_N)"),
    ("timing_type : setup_rising", "timing_type : setup_falling"),
    ('"0.021, 0.0324, 0.023"', '"0.021, 0.0324"'),
    ('"0.021, 0.0324, 0.023"', '"0.021, 0.03x4, 0.023"'),
    ('index_1 ("0.01, 0.08, 0.5")', 'index_1 ("0.01, 0.1, 0.5")'),
    ("variable_1 : related_pin_transition", "variable_1 : constrained_pin_transition"),
    ("2 ns of setup", "5 ns of setup"),
    ('time_unit : "1ns"', 'time_unit : "1ps"'),
    ("cell (gu_tgedcvsl_xor2)", "cell (gu_dcvsl_xor2)"),
    ("  }\n}\n", "  }\n"),
])
def test_garbled_liberty_fails(tmp_path, old, new):
    with pytest.raises(BenchError):
        setup_history.library_setups(garbled(tmp_path, old, new), CELL)


def test_second_setup_arc_fails(tmp_path):
    path = garbled(tmp_path, "timing_type : hold_rising", "timing_type : setup_rising")
    with pytest.raises(BenchError, match="2 setup_rising arcs"):
        setup_history.library_setups(path, CELL)


# STIMULUS

def transitions(run):
    """(start, length, node, level) of every edge of the run's sources, read back from the PWL text."""
    lines, _ = setup_history.copy_lines(CELL, 0, run)
    found = []
    for line in lines:
        if not line.startswith("V"):
            continue
        node = line.split()[1].removesuffix("_0")
        words = re.search(r"PWL\((.*)\)", line)[1].split()
        points = [(float(words[k][:-1]) * NS, VDD if words[k + 1] == "{vdd}" else 0.0)
                  for k in range(0, len(words), 2)]
        found += [(start, end - start, node, int(after > 0)) for (start, before), (end, after)
                  in zip(points, points[1:]) if before != after]
    return sorted(found)


def expected(code, history):
    """The edges in order: the previous token, its two pairs back to spacer, PRE low, the new B pair, then the
    pin and PRE."""
    a, b = code
    pin, other = ("a", "a_n") if a else ("a_n", "a")
    rail_b = "b" if b else "b_n"
    old_a = pin if history == OTHER_FIRST else other
    leaving = (rail_b, old_a) if history == OTHER_FIRST else (old_a, rail_b)
    return [(rail_b, 1), (old_a, 1), ("pre", 1), (leaving[0], 0), (leaving[1], 0), ("pre", 0), (rail_b, 1),
            (pin, 1), ("pre", 1)]


@pytest.mark.parametrize("number", range(len(RUNS)))
def test_history_edges_in_order_and_spacing(number):
    run = RUNS[number]
    edges = transitions(run)
    assert [(node, level) for _, _, node, level in edges] == expected(run.code, run.history)
    history, (pin, pre) = edges[:7], edges[7:]
    for (start, length, node, _), (after, _, _, _) in zip(history, history[1:] + [pin]):
        assert after - start >= (1.0 if node == "pre" else 0.5) * NS - 0.1 * PS
    assert all(length == pytest.approx(50 * PS, abs=0.1 * PS) for _, length, _, _ in history)
    assert pin[1] == pytest.approx(0.08 / 0.6 * NS, abs=0.1 * PS) and pre[1] == pytest.approx(pin[1], abs=0.1 * PS)
    assert (pre[0] + pre[1] / 2) - (pin[0] + pin[1] / 2) == pytest.approx(run.setup, abs=0.1 * PS)
    assert pre[0] + pre[1] / 2 == pytest.approx(PRE_MIDDLE, abs=0.1 * PS)


def test_plan_holds_every_pin_code_and_history_twice():
    cases = {(run.pin, run.code, run.history) for run in RUNS}
    assert len(RUNS) == 16 and len(cases) == 8
    assert {run.code for run in RUNS if run.pin == "A"} == {(1, 0), (1, 1)}
    assert {run.code for run in RUNS if run.pin == "A_N"} == {(0, 0), (0, 1)}
    assert [run.kind for run in RUNS] == ["reference", "trial"] * 8
    assert {run.setup for run in RUNS if run.kind == "trial"} == set(SETUPS.values())
    assert {run.setup for run in RUNS if run.kind == "reference"} == {2 * NS}


@pytest.mark.parametrize("setup", [2.001 * NS, -1.0 * NS])
def test_setup_outside_the_bench_span_fails(setup):
    with pytest.raises(BenchError, match="outside"):
        setup_history.plan({"A": 30 * PS, "A_N": setup})


def test_main_fails_outside_signoff_and_for_other_cells(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert setup_history.main([CELL]) == 1
    assert setup_history.main(["gu_dcvsl_xor2"]) == 1
    assert capsys.readouterr().out == ""


# ONE SHORT SIMULATION

def test_pin_pair_first_leaves_f_at_the_opposite_code(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not installed"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((EXTRACTED / f"{cell}.spice").read_text() for cell in (CELL, "sg13g2_inv_1")))
    point = Point(tmp_path, netlist, header, VDD, "typ")

    runs = [Run("A", (1, 1), PIN_FIRST, "reference", 2 * NS), Run("A", (1, 1), PIN_FIRST, "trial", 32.4 * PS)]
    record, = setup_history.measure(run_ngspice(tmp_path, "short", setup_history.deck(point, CELL, runs)), VDD, runs)
    assert record["trial"]["f"] > 0.9 * VDD and record["trial"]["fn"] < 0.3 * VDD
    assert record["reference"]["f"] > 0.9 * VDD
    assert 50 * PS < record["reference"]["delay"] < record["trial"]["delay"]
