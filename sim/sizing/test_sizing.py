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


@pytest.mark.parametrize("cell, count", [("gu_c2_x1", 14), ("gu_dcvsl_xor2", 21)])
def test_cell_cdls_meet_the_rules(cell, count):
    assert len(run.read_cdl(cell)[1]) == count


def test_bare_variant_keeps_cross_coupled_keepers():
    netlist = run.spice_netlist("gu_dcvsl_xor2", "bare")
    assert "XPK1 Y Y_N VDD VDD" in netlist
    assert "XWP1 open1 ys VDD VDD" in netlist
    assert "XSN2 yns VSS VSS VSS" in netlist
    assert "XPK open qn" not in netlist
    c2 = run.spice_netlist("gu_c2_x1", "bare")
    assert "XPK1 open1 Q kp1 VDD" in c2 and "XNK2 open2 Q kn2 VSS" in c2
    assert "XPKA kp1 A VDD VDD" in c2 and "XNKB kn2 B VSS VSS" in c2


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


# LATER CELLS: DEVICE RULES

def write_named_cell(root, cell, line):
    folder = root / "cells" / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.cdl").write_text(f".SUBCKT {cell} A Y VDD VSS\n{line}\n.ENDS\n")


@pytest.mark.parametrize("cell, line, good", [
    ("gu_tgedcvsl_xor2", "MNF foot PRE VSS VSS sg13_lv_nmos m=1 w=1.5u l=0.13u ng=1", True),
    ("gu_tgedcvsl_xor2", "MNF foot PRE VSS VSS sg13_lv_nmos m=1 w=1.51u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MNF foot PRE VSS VSS sg13_lv_nmos m=1 w=1.01u l=0.13u ng=1", True),
    ("gu_tgedcvsl_xor2", "MNF foot PRE VSS VSS sg13_lv_nmos m=1 w=1.005u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MNF foot PRE VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MNT1 ty fn foot VSS sg13_lv_nmos m=1 w=0.75u l=0.13u ng=1", True),
    ("gu_tgedcvsl_xor2", "MNT1 ty fn foot VSS sg13_lv_nmos m=1 w=0.755u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MPP1 Y PRE VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1", True),
    ("gu_tgedcvsl_xor2", "MPP1 Y PRE VDD VDD sg13_lv_pmos m=1 w=0.755u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MNX1 Y Y_N ty VSS sg13_lv_nmos m=1 w=0.6u l=0.135u ng=1", False),
    ("gu_tgedcvsl_xor2", "MTN1 f A_N B VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1", True),
    ("gu_tgedcvsl_xor2", "MTN1 f A_N B VSS sg13_lv_nmos m=1 w=0.505u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MTP1 f ani B VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1", True),
    ("gu_tgedcvsl_xor2", "MTP1 f ani B VDD sg13_lv_pmos m=1 w=0.605u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MIN1 ai A VSS VSS sg13_lv_nmos m=1 w=0.505u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MIP1 ai A VDD VDD sg13_lv_pmos m=1 w=0.605u l=0.13u ng=1", False),
    ("gu_tgedcvsl_xor2", "MIP1 ai A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.5u ng=1", False),
    ("gu_tgedcvsl_xor2", "MWN1 Y ys VSS VSS sg13_lv_nmos m=1 w=0.15u l=2.0u ng=1", True),
    ("gu_tgedcvsl_xor2", "MWN1 Y ys VSS VSS sg13_lv_nmos m=1 w=0.15u l=2.005u ng=1", False),
    ("gu_tgedcvsl_xor2", "MWP1 Y ys VDD VDD sg13_lv_pmos m=1 w=0.145u l=1.0u ng=1", False),
    ("gu_ac2p_x1", "MNK qn Q VSS VSS sg13_lv_nmos m=1 w=0.15u l=2.0u ng=1", True),
    ("gu_ac2p_x1", "MNK qn Q VSS VSS sg13_lv_nmos m=1 w=0.15u l=2.005u ng=1", False),
    ("gu_ac2p_x1", "MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1", True),
    ("gu_ac2p_x1", "MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.745u l=0.13u ng=1", False),
    ("gu_ac2p_x1", "MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.135u ng=1", False),
    ("gu_cd2_x1", "MPA p1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1", True),
    ("gu_cd2_x1", "MPA p1 A VDD VDD sg13_lv_pmos m=1 w=1.005u l=0.13u ng=1", False),
    ("gu_cd2_x1", "MPK qn DONE VDD VDD sg13_lv_pmos m=1 w=0.15u l=2.005u ng=1", False),
    ("gu_cd2_x1", "MNK qn DONE VSS VSS nokit_nmos m=1 w=0.15u l=2.0u ng=1", False),
])
def test_later_cell_rules(tmp_path, monkeypatch, cell, line, good):
    monkeypatch.setattr(run, "REPO", tmp_path)
    write_named_cell(tmp_path, cell, line)
    if good:
        assert len(run.read_cdl(cell)[1]) == 1
    else:
        with pytest.raises(run.RunError):
            run.read_cdl(cell)


def test_earlier_cells_keep_their_length_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "REPO", tmp_path)
    write_named_cell(tmp_path, "gu_c2_x1", "MNK qn Q VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.5u ng=1")
    with pytest.raises(run.RunError):
        run.read_cdl("gu_c2_x1")


@pytest.mark.parametrize("cell, count", [("gu_tgedcvsl_xor2", 29), ("gu_ac2p_x1", 7), ("gu_cd2_x1", 20)])
def test_later_cell_cdls_meet_the_rules(cell, count):
    assert len(run.read_cdl(cell)[1]) == count


def test_scratch_cdl_must_name_its_cell(tmp_path, monkeypatch):
    scratch = tmp_path / "scratch.cdl"
    scratch.write_text(".SUBCKT gu_other A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1\n.ENDS\n")
    monkeypatch.setitem(run.CDL_OVERRIDES, "gu_ac2p_x1", scratch)
    with pytest.raises(run.RunError):
        run.read_cdl("gu_ac2p_x1")
    monkeypatch.setitem(run.CDL_OVERRIDES, "gu_ac2p_x1", tmp_path / "none.cdl")
    with pytest.raises(run.RunError):
        run.read_cdl("gu_ac2p_x1")


@pytest.mark.parametrize("arguments", [
    ["stall", "--cdl", "nokit=scratch.cdl", "--tag", "scratch"],
    ["stall", "--cdl", "gu_tgedcvsl_xor2=scratch.cdl"],
    ["stall", "--cdl", "gu_tgedcvsl_xor2", "--tag", "scratch"],
])
def test_scratch_cdl_arguments(monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["run.py", *arguments])
    monkeypatch.setattr(run, "CDL_OVERRIDES", {})
    with pytest.raises(SystemExit):
        run.main()


def test_bare_variant_of_the_later_cells():
    tg = run.spice_netlist("gu_tgedcvsl_xor2", "bare")
    assert "XWN2 open2 yns VSS VSS" in tg and "XSP1 ys VSS VDD VDD" in tg
    assert "XPK2 Y_N Y VDD VDD" in tg and "XTP1 f ani B VDD" in tg
    for cell in ("gu_ac2p_x1", "gu_cd2_x1"):
        netlist = run.spice_netlist(cell, "bare")
        assert "XPK open " in netlist and "XNK open " in netlist
    netlist = run.spice_netlist("gu_cd2_x1", "bare")
    assert "XPKAN kp A_N x1 VDD" in netlist and "XNKB kn B VSS VSS" in netlist


# SETTLING AND AVERAGES

def settling_wave():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    wave = np.array([0.0, 1.2, 1.0, 1.2, 1.2, 0.0])
    return time, wave


def test_settle_takes_the_last_entry():
    time, wave = settling_wave()
    assert run.settle(time, wave, 1.08, True, 0, 4 * NS) == pytest.approx(2.4 * NS)
    assert run.settle(time, wave, 1.08, True, 3 * NS, 4 * NS) == 0.0
    assert run.settle(time, wave, 0.12, False, 4 * NS, 5 * NS) == pytest.approx(0.9 * NS)
    with pytest.raises(MeasureError):
        run.settle(time, wave, 1.08, True, 0, 4.95 * NS)
    with pytest.raises(MeasureError):
        run.settle(time, wave, 1.08, True, 0, 5.5 * NS)


def test_window_mean():
    time, wave = settling_wave()
    assert run.window_mean(time, wave, 3 * NS, 4 * NS) == pytest.approx(1.2)
    assert run.window_mean(time, wave, 4 * NS, 5 * NS) == pytest.approx(0.6)
    assert run.window_mean(time, wave, 0.5 * NS, 1 * NS) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        run.window_mean(time, wave, 2 * NS, 2 * NS)


# SYNTHETIC WAVEFORMS

def stimulus_waves(stimulus, time):
    """Node voltages from the runner's own PWL sources."""
    waves = {}
    for line in stimulus.splitlines():
        _, node, _, text = line.split(" ", 3)
        values = text[len("PWL("):-1].split()
        moments = [float(value[:-1]) * NS for value in values[0::2]]
        waves[f"v({node})"] = np.interp(time, moments, [float(value) for value in values[1::2]])
    return waves


def piecewise(time, points, start):
    """Wave from (moment, level) points, holding start before the first."""
    moments, levels = [0.0], [start]
    for moment, level in points:
        moments += [moment]
        levels += [level]
    return np.interp(time, moments, levels)


def tg_waves(setup_rise=60 * PS, setup_fall=40 * PS, delay=80 * PS, reference=110 * PS):
    time = np.arange(0, 40 * NS + 1e-15, 5 * PS)
    stimulus, _ = run.tg_stimulus(1.2)
    waves = {"time": time, **stimulus_waves(stimulus, time)}
    rails = {name: [] for name in ("y", "y_n", "ry", "ry_n")}
    nodes = {"f": [], "fn": []}
    levels = {"f": 0.0, "fn": 1.2}
    for index, (code, kind) in enumerate(run.TG_CYCLES):
        start = index * run.CYCLE
        pre_rise, pre_fall = start + 1.025 * NS, start + 3.525 * NS
        for prefix, fall in (("", delay), ("r", reference)):
            rail = rails[f"{prefix}y_n" if code[0] ^ code[1] else f"{prefix}y"]
            rail += [(pre_rise, 1.2), (pre_rise + 2 * fall, 0.0), (pre_fall, 0.0), (pre_fall + 2 * fall, 1.2)]
        last = start + 0.325 * NS
        for node, high in (("f", code[0] ^ code[1]), ("fn", 1 - (code[0] ^ code[1]))):
            target = 1.2 * high
            if target != levels[node]:
                span = (setup_rise if high else setup_fall) / 0.9
                nodes[node] += [(last, levels[node]), (last + span, target)]
                levels[node] = target
    for name, points in rails.items():
        waves[f"v({name})"] = piecewise(time, points, 1.2)
    for node, points in nodes.items():
        waves[f"v(xdut.{node})"] = piecewise(time, points, 1.2 if node == "fn" else 0.0)
    waves["v(yb)"] = waves["v(ynb)"] = np.zeros_like(time)
    return waves


def test_tg_eval_figures():
    record = run.measure_tg_eval(tg_waves(), 1.2)
    assert record["failures"] == []
    cycles = record["cycles"]
    assert [cycle["falls"] for cycle in cycles[:4]] == ["y", "y_n", "y_n", "y"]
    assert all(cycle["delay"] == pytest.approx(80 * PS, abs=0.5 * PS) for cycle in cycles)
    assert all(cycle["reference"] == pytest.approx(110 * PS, abs=0.5 * PS) for cycle in cycles)
    assert cycles[0]["setup"] == 0.0
    assert cycles[1]["setup_f"] == pytest.approx(60 * PS, abs=0.5 * PS)
    assert cycles[1]["setup_fn"] == pytest.approx(40 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("rise, fall", [(60 * PS, 40 * PS), (40 * PS, 60 * PS)])
def test_tg_setup_is_the_slower_node(rise, fall):
    cycles = run.measure_tg_eval(tg_waves(rise, fall), 1.2)["cycles"]
    assert cycles[1]["setup"] == pytest.approx(60 * PS, abs=0.5 * PS)
    assert cycles[3]["setup"] == pytest.approx(60 * PS, abs=0.5 * PS)


def test_tg_setup_just_inside_and_past_pre():
    # The last pair crosses 50% at 0.325 ns into the cycle and PRE at 1.025 ns
    assert run.measure_tg_eval(tg_waves(setup_rise=690 * PS), 1.2)["failures"] == []
    record = run.measure_tg_eval(tg_waves(setup_rise=710 * PS), 1.2)
    assert record["failures"] and all("not settled" in failure for failure in record["failures"])
    assert record["cycles"][1]["setup"] is None


def tg_record(delays=(80, 90)):
    cycles = [{"cycle": index, "code": code, "kind": "together", "delay": delay * PS, "reference": (delay + 30) * PS,
               "setup": (50 + index) * PS, "to_low": 2 * delay * PS, "dip": 0.05 + index / 100, "glitch": 0.001,
               "precharge": 60 * PS, "to_high": 150 * PS}
              for index, (code, delay) in enumerate(zip(("00", "01"), delays))]
    return {"run": "full", "deck": "tg_eval", "corner": "typ", "vdd": 1.2, "temp": 25, "load": "light",
            "variant": "full", "seed": None, "status": "pass", "cycles": cycles}


@pytest.mark.parametrize("delays", [(80, 90), (90, 80)])
def test_tg_table_takes_the_worst_cycle(delays):
    row = run.tg_table([tg_record(delays)])[2].split(" | ")
    assert row[2:6] == ["90", "120", "11.8", "51"]
    assert row[7] == "6.0"


DELAY_LOG = "{name:<20}=  {value:.6e} targ=  1.137915e-09 trig=  1.025000e-09"


def tg_measured():
    cycles = run.measure_tg_eval(tg_waves(), 1.2)["cycles"]
    first, second = cycles[0], cycles[1]
    return cycles, {"check_delay": first["delay"], "check_low": first["to_low"], "check_precharge": first["precharge"],
                    "check_high": first["to_high"], "check_reference": first["reference"],
                    "check_setup_f": second["setup_f"], "check_setup_fn": second["setup_fn"],
                    "check_dip": 1.2 * (1 - second["dip"]), "check_glitch": 1.2 * second["glitch"]}


def test_tg_cross_check_passes_on_agreement():
    cycles, values = tg_measured()
    measures = run.deck_measures(meas_log(values), run.TG_EVAL_MEASURES)
    assert len(run.cross_check_tg_eval({"cycles": cycles}, measures, 1.2)) == 9


@pytest.mark.parametrize("cycle, key, other", [
    (1, "setup_f", "setup_fn"),      # nodes swapped
    (0, "reference", "delay"),       # the reference gate's rail in place of the cell's
    (0, "to_low", "delay"),
])
def test_tg_cross_check_catches_swaps(cycle, key, other):
    cycles, values = tg_measured()
    cycles[cycle][key] = cycles[cycle][other]
    with pytest.raises(run.RunError):
        run.cross_check_tg_eval({"cycles": cycles}, values, 1.2)


@pytest.mark.parametrize("key", ["delay", "setup_f", "reference"])
def test_tg_cross_check_catches_a_factor_of_two(key):
    cycles, values = tg_measured()
    cycles[1 if key == "setup_f" else 0][key] *= 2
    with pytest.raises(run.RunError):
        run.cross_check_tg_eval({"cycles": cycles}, values, 1.2)


def test_tg_cross_check_needs_every_meas_and_the_expected_cycles():
    cycles, values = tg_measured()
    del values["check_setup_fn"]
    with pytest.raises(run.RunError):
        run.deck_measures(meas_log(values), run.TG_EVAL_MEASURES)
    cycles, values = tg_measured()
    cycles[1]["kind"] = "a last"
    with pytest.raises(run.RunError):
        run.cross_check_tg_eval({"cycles": cycles}, values, 1.2)
    cycles[1]["kind"] = "together"
    cycles[1]["setup_f"] = None
    with pytest.raises(run.RunError):
        run.cross_check_tg_eval({"cycles": cycles}, values, 1.2)


# C-ELEMENT ORDERS

def ac2p_model(levels, output):
    if levels["a"] and levels["p"]:
        return 1
    return 0 if not levels["a"] else output


def cd2_model(levels, output):
    a, b = levels["a"] or levels["a_n"], levels["b"] or levels["b_n"]
    return a if a == b else output


@pytest.mark.parametrize("deck, model", [("ac2p_eval", ac2p_model), ("cd2_eval", cd2_model)])
def test_orders_follow_the_cell_function(deck, model):
    orders, pins, _ = run.CELEMENTS[deck]
    for name, order in orders:
        levels, output = dict.fromkeys(pins, 0), 0
        for changes, after in order:
            for pin, level in changes.items():
                assert levels[pin] != level, f"{name}: {pin} does not switch"
                levels[pin] = level
            assert not (levels["a"] and levels.get("a_n")) and not (levels.get("b") and levels.get("b_n"))
            output = model(levels, output)
            assert after == output, name
        assert not any(levels.values()) and output == 0, name


def celement_waves(deck, rise=90 * PS, fall=120 * PS, bump=None, top=1.2, share=None):
    """Inputs from the runner's stimulus and an output that follows the orders.

    bump (order, step, height) adds a triangle on the output during a step that must hold, top is the level
    the output reaches on every rise, and share (order, step) leaves qn 0.3 VDD off its rail at that step."""
    orders, pins, output = run.CELEMENTS[deck]
    stimulus, stop = run.celement_stimulus(orders, pins, 1.2)
    time = np.arange(0, stop + 1e-15, 2 * PS)
    waves = {"time": time, **stimulus_waves(stimulus, time)}
    points, extra = [], np.zeros_like(time)
    for name, index, moment, changes, before, after in run.order_steps(orders):
        if bump and (name, index + 1) == bump[:2]:
            extra += np.interp(time, [moment + 0.3 * NS, moment + 0.4 * NS, moment + 0.5 * NS], [0, bump[2], 0])
        if after != before:
            cross = moment + 25 * PS + (rise if after else fall)
            points += [(cross - 20 * PS, top * before), (cross + 20 * PS, top * after)]
    waves[f"v({output})"] = piecewise(time, points, 0.0) + extra
    waves["v(xdut.qn)"] = 1.2 - waves[f"v({output})"]
    if share:
        moment = [step[2] for step in run.order_steps(orders) if (step[0], step[1] + 1) == share][0]
        waves["v(xdut.qn)"] += np.interp(time, [moment, moment + 0.1 * NS, moment + 1.1 * NS, moment + 1.2 * NS],
                                         [0, 0.36, 0.36, 0])
    return waves


def test_celement_figures():
    record = run.measure_celement_eval(celement_waves("cd2_eval"), 1.2, run.CD2_ORDERS, "done")
    assert record["failures"] == []
    assert len(record["edges"]) == 2 * len(run.CD2_ORDERS) and len(record["steady"]) == 8
    rises = [edge["delay"] for edge in record["edges"] if edge["order"].endswith("rise")]
    falls = [edge["delay"] for edge in record["edges"] if edge["order"].endswith("fall")]
    assert rises == pytest.approx([90 * PS] * 6, abs=0.5 * PS)
    assert falls == pytest.approx([120 * PS] * 6, abs=0.5 * PS)


@pytest.mark.parametrize("bump, fails", [
    (("p then a", 3, -0.099 * 1.2), False),
    (("p then a", 3, -0.101 * 1.2), True),
    (("a then p", 4, 0.099 * 1.2), False),
    (("a then p", 4, 0.101 * 1.2), True),
])
def test_celement_output_must_hold(bump, fails):
    waves = celement_waves("ac2p_eval", bump=bump)
    failures = run.measure_celement_eval(waves, 1.2, run.AC2P_ORDERS, "q")["failures"]
    assert bool(failures) == fails
    bare = run.measure_celement_eval(waves, 1.2, run.AC2P_ORDERS, "q", "bare")
    assert bare["failures"] == []


@pytest.mark.parametrize("top, fails", [(0.91, False), (0.89, True)])
def test_celement_settled_level(top, fails):
    waves = celement_waves("ac2p_eval", top=1.2 * top)
    failures = run.measure_celement_eval(waves, 1.2, run.AC2P_ORDERS, "q")["failures"]
    assert any("settled" in failure for failure in failures) == fails


def test_celement_twin_off_its_rail_gives_no_reference():
    waves = celement_waves("cd2_eval", share=("b_n then a", 3))
    bare = run.measure_celement_eval(waves, 1.2, run.CD2_ORDERS, "done", "bare")
    delays = {edge["order"]: edge["delay"] for edge in bare["edges"]}
    assert delays["b_n then a fall"] is None
    assert all(delay is not None for order, delay in delays.items() if order != "b_n then a fall")
    full = run.measure_celement_eval(waves, 1.2, run.CD2_ORDERS, "done")
    assert all(edge["delay"] is not None for edge in full["edges"])


def test_celement_missing_edge_is_an_error():
    waves = celement_waves("ac2p_eval")
    waves["v(q)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        run.measure_celement_eval(waves, 1.2, run.AC2P_ORDERS, "q")


def celement_pair(growth, missing=()):
    orders = [name for name, _ in run.AC2P_ORDERS]
    full = {"run": "full", "deck": "ac2p_eval", "failures": [], "steady": [], "edges": []}
    bare = {"run": "bare", "deck": "ac2p_eval", "failures": [], "steady": [], "edges": []}
    for index, name in enumerate(orders):
        for edge in ("rise", "fall"):
            label = f"{name} {edge}"
            full["edges"].append({"order": label, "delay": 100 * PS * (1 + growth.get(label, 0.1)), "settled": 0.5})
            bare["edges"].append({"order": label, "delay": None if label in missing else 100 * PS, "settled": 0.5})
    return full, bare


@pytest.mark.parametrize("growth, fails", [
    ({"p then a fall": 0.29}, False),
    ({"p then a fall": 0.31}, True),
    ({"together rise": 0.31}, True),
])
def test_celement_pushout_limit(growth, fails):
    full, bare = celement_pair(growth)
    run.judge_edge_pushout(full, bare)
    assert (full["status"] == "fail") == fails


def test_celement_pushout_skips_edges_without_a_twin():
    full, bare = celement_pair({"p then a fall": 0.5}, missing={"p then a fall"})
    run.judge_edge_pushout(full, bare)
    assert full["status"] == "pass"
    assert [edge["push"] for edge in full["edges"]][3] is None
    del bare["edges"][0]
    with pytest.raises(MeasureError):
        run.judge_edge_pushout(full, bare)


@pytest.mark.parametrize("first, second", [(0.12, 0.19), (0.19, 0.12)])
def test_celement_table_takes_the_worst_edge(first, second):
    full, bare = celement_pair({"a then p fall": first, "p then a fall": second}, missing={"together fall"})
    for record, variant in ((full, "full"), (bare, "bare")):
        record.update(corner="typ", vdd=1.2, temp=25, load="light", variant=variant, seed=None, status="pass",
                      steady=[{"level": 1, "worst": 0.98}, {"level": 0, "worst": 0.01}])
    row = run.celement_table([full, bare], "ac2p_eval")[2].split(" | ")
    assert row[5:7] == ["19.0", "together fall"]


def test_celement_cross_checks():
    record = run.measure_celement_eval(celement_waves("ac2p_eval", bump=("a then p", 4, 0.05 * 1.2)), 1.2,
                                       run.AC2P_ORDERS, "q")
    edges = {edge["order"]: edge for edge in record["edges"]}
    measures = {"check_delay": edges["a then p rise"]["delay"], "check_fall": edges["a then p fall"]["delay"],
                "check_settled": 1.2 * edges["a then p rise"]["settled"], "check_held": 0.05 * 1.2}
    assert len(run.cross_check_celement(record, measures, run.AC2P_ORDERS, 1.2)) == 4
    for key, value in (("check_delay", measures["check_fall"]),     # edges swapped
                       ("check_fall", 2 * measures["check_fall"]),
                       ("check_held", 0.1 * 1.2),                    # factor of 2
                       ("check_held", 0.0),                          # a step without the bump
                       ("check_settled", 0.6)):
        with pytest.raises(run.RunError):
            run.cross_check_celement(record, {**measures, key: value}, run.AC2P_ORDERS, 1.2)
    record["steady"] = [item for item in record["steady"] if item["order"] != "a then p"]
    with pytest.raises(run.RunError):
        run.cross_check_celement(record, measures, run.AC2P_ORDERS, 1.2)


def test_celement_pushout_cross_check():
    full, bare = celement_pair({"a then p rise": 0.2, "a then p fall": 0.25})
    full["second"] = {"check_delay": 120 * PS, "check_fall": 125 * PS}
    bare["second"] = {"check_delay": 100 * PS, "check_fall": 100 * PS}
    assert [check["deck"] for check in run.cross_check_pushout(full, bare)] == [pytest.approx(0.2),
                                                                                pytest.approx(0.25)]
    full["second"]["check_fall"] = 150 * PS
    with pytest.raises(run.RunError):
        run.cross_check_pushout(full, bare)
    full["second"]["check_fall"] = 125 * PS
    bare["edges"][1]["delay"] = None
    with pytest.raises(run.RunError):
        run.cross_check_pushout(full, bare)


# STALL

def stall_waves(current):
    time = np.array([0.0, 5 * NS, 40e-6, 45e-6, 49.5e-6, 90e-6, 95e-6, 100e-6])
    waves = {"time": time}
    for node, level in run.tg_hold_nodes():
        waves[f"v({node})"] = np.full(time.size, 1.2 * level)
    for stage in run.TG_STALL:
        waves[f"i(v{stage})"] = np.full(time.size, -15e-9)
    waves["i(va01)"] = np.full(time.size, -current)
    return waves


def test_tg_hold_nodes():
    nodes = dict(run.tg_hold_nodes())
    assert nodes["a00y"] == 0 and nodes["xa00.yb"] == 1 and nodes["a00yn"] == 1
    assert nodes["b01yn"] == 0 and nodes["xb01.ynb"] == 1 and nodes["b01y"] == 1
    assert len(nodes) == 32


@pytest.mark.parametrize("current, fails", [(0.99e-6, False), (1.01e-6, True)])
def test_stall_current_limit(current, fails):
    record = run.measure_tg_hold(stall_waves(current), 1.2, 100e-6)
    assert bool(record["failures"]) == fails
    assert all("a01" in failure for failure in record["failures"])


def stall_log(record, scale=1.0):
    names = {"one pair": "one", "both pairs": "both"}
    return meas_log({f"stall_{names[item['state']]}_{item['stage']}": -scale * item["current"]
                     for item in record["stall"]})


@pytest.mark.parametrize("scale, good", [(1.0, True), (1.019, True), (2.0, False), (-1.0, False)])
def test_stall_cross_check(scale, good):
    record = run.measure_tg_hold(stall_waves(20e-9), 1.2, 100e-6)
    if good:
        assert len(run.cross_check_stall(record, stall_log(record, scale))) == 16
    else:
        with pytest.raises(run.RunError):
            run.cross_check_stall(record, stall_log(record, scale))


def test_stall_cross_check_missing_or_garbled():
    record = run.measure_tg_hold(stall_waves(20e-9), 1.2, 100e-6)
    log = stall_log(record)
    with pytest.raises(run.RunError):
        run.cross_check_stall(record, log.replace("stall_one_a01", "stall_one_a0x"))
    with pytest.raises(run.RunError):
        run.cross_check_stall(record, log + "\nstall_both_b11 = failed")


@pytest.mark.parametrize("first, second", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_stall_table_takes_the_largest(first, second):
    record = {"deck": "tg_hold", "corner": "typ", "vdd": 1.2, "temp": 125, "status": "pass", "stall": [
        {"stage": "a00", "state": "one pair", "current": first}, {"stage": "b00", "state": "one pair", "current": second},
        {"stage": "a00", "state": "both pairs", "current": 10e-9}, {"stage": "b00", "state": "both pairs", "current": 9e-9}]}
    row = run.stall_table([record])[2]
    assert f"{'a00' if first > second else 'b00'} 50.0" in row and "a00 10.0" in row


@pytest.mark.parametrize("level, fails", [(0.101, True), (0.099, False)])
def test_celement_hold_limit(level, fails):
    time = np.array([0.0, 3 * NS, 50e-6, 100e-6])
    waves = {"time": time}
    for node, held in run.CD2_HOLD_NODES:
        waves[f"v({node})"] = np.full(4, 1.2 * held)
    waves["v(xd1a.qn)"] = np.array([0.0, 0.0, 1.2 * level, 0.0])
    failures = run.measure_hold(waves, 1.2, 100e-6, 3 * NS, run.CD2_HOLD_NODES)["failures"]
    assert bool(failures) == fails
