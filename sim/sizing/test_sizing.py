import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402
from measure import MeasureError, crossing, read_waves, window_max, window_min, worst  # noqa: E402

NS = 1e-9


# CROSSINGS AND WINDOWS

def ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    wave = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    return time, wave


def test_crossing_interpolates_both_edges():
    time, wave = ramp()
    assert crossing(time, wave, 0.6, "rise", 0) == pytest.approx(1.5 * NS)
    assert crossing(time, wave, 0.3, "fall", 2 * NS) == pytest.approx(3.75 * NS)


def test_crossing_missing_or_outside_window_fails():
    time, wave = ramp()
    with pytest.raises(MeasureError):
        crossing(time, wave, 1.3, "rise", 0)
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.6, "fall", 0, before=3.4 * NS)
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.6, "up", 0)


def test_window_ends_are_interpolated():
    time, wave = ramp()
    assert window_max(time, wave, 0, 1.5 * NS) == pytest.approx(0.6)
    assert window_min(time, wave, 2.5 * NS, 3.5 * NS) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        window_max(time, wave, 0, 5 * NS)


# WAVEFORM FILES

def test_read_waves(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(y) v(y_n)\n 0 1.2 1.2\n 1e-9 0.1 1.2\n 2e-9 0.0 1.2\n")
    waves = read_waves(path)
    assert list(waves) == ["time", "v(y)", "v(y_n)"]
    assert waves["v(y)"][1] == pytest.approx(0.1)


@pytest.mark.parametrize("text", [
    "",
    " time v(y)\n 0 1.2\n 1e-9 oops\n",
    " time v(y)\n 0 1.2\n 1e-9\n",
    " time v(y)\n 0 1.2\n 0 1.1\n",
    " time v(y)\n 0 1.2\n 1e-9 nan\n",
])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_waves(tmp_path / "none.txt")


# WORST CASE

@pytest.mark.parametrize("values", [(0.12, 0.19), (0.19, 0.12)])
def test_worst_in_both_orders(values):
    records = [{"run": str(index), "push": value} for index, value in enumerate(values)]
    assert worst(records, "push")["push"] == 0.19
    assert worst(records, "push", greatest=False)["push"] == 0.12


def test_worst_needs_numbers():
    with pytest.raises(MeasureError):
        worst([{"run": "a", "push": 0.1}, {"run": "b"}], "push")
    with pytest.raises(MeasureError):
        worst([], "push")


# RETENTION LIMIT

def hold_waves(low_peak):
    time = np.array([0.0, 3.0 * NS, 50e-6, 100e-6])
    waves = {"time": time}
    for node in ("q1a", "q1b", "q0a", "q0b"):
        high = node.startswith("q1")
        steady = np.full(4, 1.2 if high else 0.0)
        waves[f"v({node})"] = steady
        waves[f"v(x{node}.qn)"] = 1.2 - steady
    waves["v(q0a)"] = np.array([0.0, 0.0, low_peak, 0.0])
    return waves


def test_retention_just_inside_and_past_limit():
    assert run.measure_c2_hold(hold_waves(0.119), 1.2, 100e-6)["failures"] == []
    failures = run.measure_c2_hold(hold_waves(0.121), 1.2, 100e-6)["failures"]
    assert len(failures) == 1 and "q0a" in failures[0]


# DEVICE RULES IN THE CDL

def write_cell(root, line):
    folder = root / "cells" / "gu_test"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gu_test.cdl").write_text(f".SUBCKT gu_test A Y VDD VSS\n{line}\n.ENDS\n")


@pytest.mark.parametrize("line, good", [
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1", True),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.745u l=0.13u ng=1", False),
    ("MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1", True),
    ("MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.005u l=0.13u ng=1", False),
    ("MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.145u l=0.13u ng=1", False),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.005u ng=1", False),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.152u l=0.13u ng=1", False),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=2", False),
    ("MN1 Y A VSS VSS nokit_nmos m=1 w=0.5u l=0.13u ng=1", False),
    ("MN1 Y A VSS sg13_lv_nmos w=0.5u", False),
])
def test_device_rules(tmp_path, monkeypatch, line, good):
    monkeypatch.setattr(run, "REPO", tmp_path)
    write_cell(tmp_path, line)
    if good:
        assert len(run.read_cdl("gu_test")[1]) == 1
    else:
        with pytest.raises(run.RunError):
            run.read_cdl("gu_test")


def test_missing_cdl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "REPO", tmp_path)
    with pytest.raises(run.RunError):
        run.read_cdl("gu_test")


@pytest.mark.parametrize("cell, count", [("gu_c2_x1", 8), ("gu_dcvsl_xor2", 21)])
def test_cell_cdls_meet_the_rules(cell, count):
    assert len(run.read_cdl(cell)[1]) == count


def test_bare_variant_keeps_cross_coupled_keepers():
    netlist = run.spice_netlist("gu_dcvsl_xor2", "bare")
    assert "XPK1 Y Y_N VDD VDD" in netlist
    assert "XWP1 open1 ys VDD VDD" in netlist
    assert "XSN2 yns VSS VSS VSS" in netlist
    assert "XPK open qn" not in netlist
    assert "XPK open Q VDD VDD" in run.spice_netlist("gu_c2_x1", "bare")


# CONTENTION LIMIT

def contention_pair(evaluate, precharge):
    full = {"run": "full", "failures": [], "cycles": [
        {"cycle": 0, "code": "10", "kind": "late", "delay": 100e-12, "precharge": 50e-12},
        {"cycle": 1, "code": "01", "kind": "early", "delay": 100e-12 * (1 + evaluate),
         "precharge": 50e-12 * (1 + precharge)},
        {"cycle": 2, "code": "spacer", "kind": "spacer"}]}
    bare = {"run": "bare", "failures": [], "cycles": [
        {"cycle": 0, "code": "10", "kind": "late", "delay": 100e-12, "precharge": 50e-12},
        {"cycle": 1, "code": "01", "kind": "early", "delay": 100e-12, "precharge": 50e-12},
        {"cycle": 2, "code": "spacer", "kind": "spacer"}]}
    return full, bare


@pytest.mark.parametrize("evaluate, precharge, fails", [
    (0.29, 0.0, False), (0.31, 0.0, True), (0.0, 0.31, True), (0.31, 0.29, True),
])
def test_contention_limit(evaluate, precharge, fails):
    full, bare = contention_pair(evaluate, precharge)
    run.judge_contention(full, bare)
    assert (full["status"] == "fail") == fails


def test_contention_needs_every_bare_cycle():
    full, bare = contention_pair(0.1, 0.1)
    del bare["cycles"][1]
    with pytest.raises(MeasureError):
        run.judge_contention(full, bare)


def test_contention_pairs_repeated_codes_by_cycle():
    full, bare = contention_pair(0.0, 0.0)
    for record, delay in ((full, 131e-12), (bare, 100e-12)):
        record["cycles"].append({"cycle": 3, "code": "10", "kind": "late", "delay": delay, "precharge": 50e-12})
    run.judge_contention(full, bare)
    assert full["status"] == "fail"
    assert full["cycles"][0]["push_delay"] == pytest.approx(0.0)
    assert full["cycles"][3]["push_delay"] == pytest.approx(0.31)


# CROSS-CHECKS AGAINST THE DECK'S OWN MEAS

PS = 1e-12

DCVSL_SECOND = {"check_delay": 112.9149 * PS, "check_low": 249.0623 * PS, "check_precharge": 59.94654 * PS,
                "check_high": 152.4747 * PS, "check_data": 116.6297 * PS, "check_dip": 1.091313,
                "check_glitch": 1.559609e-3}


def meas_log(values):
    lines = ["No. of Data Rows : 20231"]
    lines += [f"{name:<20}=  {value:.6e} targ=  1.137915e-09 trig=  1.025000e-09" for name, value in values.items()]
    return "\n".join(lines + ["ngspice-45 done"])


def dcvsl_record():
    cycles = []
    for index, (code, kind) in enumerate(run.DCVSL_CYCLES):
        cycle = {"cycle": index, "code": "spacer" if code is None else f"{code[0]}{code[1]}", "kind": kind}
        if code is not None:
            cycle.update(delay=110 * PS, to_low=250 * PS, precharge=60 * PS, to_high=150 * PS, dip=0.06,
                         glitch=0.0013)
        cycles.append(cycle)
    cycles[0].update(delay=112.91486 * PS, to_low=249.06225 * PS, precharge=59.946536 * PS, to_high=152.47473 * PS)
    cycles[5].update(delay=116.62971 * PS, dip=0.0905723, glitch=0.00129967435)
    return {"run": "full", "cycles": cycles, "failures": []}


def dcvsl_check(record, values=DCVSL_SECOND):
    measures = run.deck_measures(meas_log(values), run.DCVSL_EVAL_MEASURES)
    return run.cross_check_dcvsl_eval(record, measures, 1.2)


def test_deck_measures_read_the_meas_lines():
    log = meas_log({"check_lowish": 1.0, "check_low": 249.0623 * PS}) + "\ncheck_dip = 1.091313e+00 at= 2.6e-08"
    values = run.deck_measures(log, ["check_low", "check_dip"])
    assert values == {"check_low": pytest.approx(249.0623 * PS), "check_dip": pytest.approx(1.091313)}


@pytest.mark.parametrize("log", [
    "check_dip = 1.09\ncheck_dip = 1.09",
    "check_low = 2e-10",
    "check_dip = failed",
    "check_dip = nan",
    "check_dip = -",
    "",
])
def test_deck_measures_missing_repeated_or_garbled_fail(log):
    with pytest.raises(run.RunError):
        run.deck_measures(log, ["check_dip"])


@pytest.mark.parametrize("kind, second, inside, outside", [
    ("time", 100 * PS, 101.9 * PS, 102.1 * PS),
    ("time", 40 * PS, 40.9 * PS, 41.1 * PS),
    ("level", 0.0906, 0.0906 + 1.9e-6, 0.0906 + 2.1e-6),
    ("push", 0.130, 0.1319, 0.1321),
])
def test_agreement_just_inside_and_past_tolerance(kind, second, inside, outside):
    run.agree("figure", inside, second, kind)
    run.agree("figure", 2 * second - inside, second, kind)
    for figure in (outside, 2 * second - outside, float("nan")):
        with pytest.raises(run.RunError):
            run.agree("figure", figure, second, kind)


def test_dcvsl_cross_check_passes_on_agreement():
    checks = dcvsl_check(dcvsl_record())
    assert [check["figure"] for check in checks] == [
        "evaluate delay", "time to 10%", "precharge delay", "time to 90%", "data delay", "dip", "glitch"]


@pytest.mark.parametrize("cycle, key, value", [
    (0, "to_low", 2 * 249.06225 * PS),        # factor of 2
    (0, "to_low", 112.91486 * PS),            # 50% in place of 10%
    (0, "precharge", 112.91486 * PS),         # falling edge in place of the rising one
    (0, "to_high", 249.06225 * PS),           # 10% on the falling edge in place of 90% on the rising one
    (5, "delay", 2 * 116.62971 * PS),
    (5, "dip", 2 * 0.0905723),
    (5, "dip", 1.0),                          # minimum of the falling rail
    (5, "glitch", 1.0),                       # inverter on the falling rail
    (5, "glitch", 2 * 0.00129967435),
])
def test_dcvsl_cross_check_catches(cycle, key, value):
    record = dcvsl_record()
    record["cycles"][cycle][key] = value
    with pytest.raises(run.RunError):
        dcvsl_check(record)


def test_dcvsl_cross_check_needs_every_meas_and_the_expected_cycles():
    values = dict(DCVSL_SECOND)
    del values["check_glitch"]
    with pytest.raises(run.RunError):
        dcvsl_check(dcvsl_record(), values)
    record = dcvsl_record()
    record["cycles"][5]["code"] = "10"
    with pytest.raises(run.RunError):
        dcvsl_check(record)
    record["cycles"] = record["cycles"][:5]
    with pytest.raises(run.RunError):
        dcvsl_check(record)


def c2_record(rise=93.8693 * PS, fall=111.29846 * PS):
    edges = [{"order": f"{last} last {edge}", "delay": 100 * PS}
             for _, last in run.C2_ORDERS for edge in ("rise", "fall")]
    edges[0]["delay"], edges[1]["delay"] = rise, fall
    return {"run": "full", "deck": "c2_eval", "edges": edges, "failures": []}


C2_SECOND = {"check_delay": 93.8693 * PS, "check_fall": 111.2985 * PS}


@pytest.mark.parametrize("rise, fall, good", [
    (93.8693 * PS, 111.29846 * PS, True),
    (111.29846 * PS, 93.8693 * PS, False),    # edges swapped
    (93.8693 * PS, 2 * 111.29846 * PS, False),
])
def test_c2_cross_check(rise, fall, good):
    measures = run.deck_measures(meas_log(C2_SECOND), run.C2_EVAL_MEASURES)
    if good:
        assert len(run.cross_check_c2_eval(c2_record(rise, fall), measures)) == 2
    else:
        with pytest.raises(run.RunError):
            run.cross_check_c2_eval(c2_record(rise, fall), measures)


def test_c2_cross_check_needs_the_first_order():
    record = c2_record()
    record["edges"] = record["edges"][2:]
    with pytest.raises(run.RunError):
        run.cross_check_c2_eval(record, C2_SECOND)


# Held low: the worst level (a maximum) is 2.572 mV, here either inside the window or at its start
HOLD_LOW = {"low_xq1b.qn": 1.840247e-3, "start_xq1b.qn": 2.572145e-3}
HOLD_HIGH = {"high_q1b": 1.199967, "start_q1b": 1.199980}


def hold_record(low=2.572145e-3 / 1.2, high=1.199967 / 1.2, low_level=0):
    return {"run": "hold", "failures": [], "states": [
        {"node": "xq1b.qn", "level": low_level, "worst": low},
        {"node": "q1b", "level": 1, "worst": high}]}


@pytest.mark.parametrize("swap", [False, True])
def test_hold_cross_check_takes_the_worse_of_window_and_start(swap):
    values = {**HOLD_LOW, **HOLD_HIGH}
    if swap:
        values = dict(zip(values, [values[name] for name in ("start_xq1b.qn", "low_xq1b.qn", "start_q1b", "high_q1b")]))
    checks = run.cross_check_hold(hold_record(), meas_log(values), 1.2)
    assert [check["figure"] for check in checks] == ["xq1b.qn worst level", "q1b worst level"]


@pytest.mark.parametrize("record", [
    hold_record(low=1.840247e-3 / 1.2),        # window start left out
    hold_record(low=2 * 2.572145e-3 / 1.2),
    hold_record(high=1 - 2 * (1 - 1.199967 / 1.2)),
    hold_record(high=1.199980 / 1.2),          # best level in place of the worst
    hold_record(low_level=1),                  # rail swapped, so no meas of that name
])
def test_hold_cross_check_catches(record):
    with pytest.raises(run.RunError):
        run.cross_check_hold(record, meas_log({**HOLD_LOW, **HOLD_HIGH}), 1.2)


def test_hold_cross_check_needs_the_start_value():
    values = {**HOLD_LOW, **HOLD_HIGH}
    del values["start_q1b"]
    with pytest.raises(run.RunError):
        run.cross_check_hold(hold_record(), meas_log(values), 1.2)


def pushout_pair(full_rise=1.098, full_fall=1.2):
    full, bare = c2_record(100 * PS * full_rise, 100 * PS * full_fall), c2_record(100 * PS, 100 * PS)
    full["second"] = {"check_delay": 109.8 * PS, "check_fall": 120 * PS}
    bare["second"] = {"check_delay": 100 * PS, "check_fall": 100 * PS}
    return full, bare


@pytest.mark.parametrize("rise, fall, good", [
    (1.098, 1.2, True),
    (1.098 + 0.0019, 1.2 - 0.0019, True),
    (1.098 + 0.0021, 1.2, False),
    (1.098, 1.4, False),                       # factor of 2
    (1.2, 1.098, False),                       # edges swapped
    (1 / 1.098, 1.2, False),                   # bare over full
])
def test_pushout_cross_check(rise, fall, good):
    full, bare = pushout_pair(rise, fall)
    if good:
        assert len(run.cross_check_pushout(full, bare)) == 2
    else:
        with pytest.raises(run.RunError):
            run.cross_check_pushout(full, bare)


def test_dcvsl_pushout_cross_check():
    full, bare = dcvsl_record(), dcvsl_record()
    full["deck"] = bare["deck"] = "dcvsl_eval"
    for record in (full, bare):
        record["second"] = {"check_delay": record["cycles"][0]["delay"],
                            "check_precharge": record["cycles"][0]["precharge"]}
    full["cycles"][0]["delay"] = full["second"]["check_delay"] = 1.13 * bare["cycles"][0]["delay"]
    assert [check["deck"] for check in run.cross_check_pushout(full, bare)] == [pytest.approx(0.13),
                                                                                pytest.approx(0.0)]
    full["cycles"][0]["precharge"] *= 1.1
    with pytest.raises(run.RunError):
        run.cross_check_pushout(full, bare)


def test_pushout_cross_check_needs_both_twins():
    full, bare = pushout_pair()
    del bare["second"]
    with pytest.raises(run.RunError):
        run.cross_check_pushout(full, bare)
    full, bare = pushout_pair()
    bare["edges"] = bare["edges"][1:]
    with pytest.raises(MeasureError):
        run.cross_check_pushout(full, bare)
