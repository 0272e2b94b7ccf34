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
