import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent

# Loaded under its own name, because sim/sizing also has a run.py
_spec = importlib.util.spec_from_file_location("extracted_run", REPO / "sim" / "extracted" / "run.py")
run = importlib.util.module_from_spec(_spec)
sys.modules["extracted_run"] = run
_spec.loader.exec_module(run)
from measure import MeasureError, crossing  # noqa: E402

PS, FJ, NS = 1e-12, 1e-15, 1e-9
VDD = run.VDD
TIME = np.arange(0, round(run.TSTOP / PS) + 1) * PS


# SYNTHETIC WAVEFORMS
# Ideal cells that follow the runner's schedule, with the delay, levels and energy of each step given.

def trace(points):
    moments, values = zip(*points)
    return np.interp(TIME, moments, values)


def charge_pulse(current, begin, energy):
    """Adds a supply current pulse of 0.5 ns that draws energy from VDD."""
    width, edge = 0.5 * NS, 10 * PS
    level = energy / VDD / (width - edge)
    current -= trace([(0, 0), (begin, 0), (begin + edge, level), (begin + width - edge, level),
                      (begin + width, 0), (run.TSTOP, 0)])


def gu_waves(delays=None, energies=None, lowest=0.0, end=1.0, waited=1.0, dip=0.0, swap=False):
    delays = delays or [200 * PS] * len(run.VECTORS)
    energies = energies or [40 * FJ] * len(run.VECTORS)
    waves = {f"v({node})": trace([(t, level * VDD) for t, level in run.ramp_points(node, edges)] + [(run.TSTOP, 0)])
             for node, edges in run.gu_edges().items()}
    rails = {"y": [(0, VDD)], "y_n": [(0, VDD)]}
    current = np.zeros_like(TIME)
    for index, ((a, b), last) in enumerate(run.VECTORS):
        start = run.LEAD_IN + index * run.CYCLE
        falls = run.falling_rail((a, b))
        stays = "y" if falls == "y_n" else "y_n"
        if swap:
            falls, stays = stays, falls
        middle = start + run.LAST + run.RAMP / 2 + delays[index]
        top = rails[falls][-1][1]
        if waited != 1.0:
            rails[falls] += [(start + run.FIRST, top), (start + run.FIRST + 0.1 * NS, waited * VDD)]
            top = waited * VDD
        rails[falls] += [(middle - 50 * PS, top), (middle + 50 * PS, lowest * VDD),
                         (start + run.PRE_FALL + 50 * PS, lowest * VDD),
                         (start + run.PRE_FALL + 150 * PS, end * VDD)]
        level = rails[stays][-1][1]
        rails[stays] += [(middle, level), (middle + 0.1 * NS, (1 - dip) * VDD), (middle + 0.3 * NS, level)]
        charge_pulse(current, start + run.PRE_FALL, energies[index])
    for node, points in rails.items():
        waves[f"v({node})"] = trace(points + [(run.TSTOP, points[-1][1])])
    waves["i(vgu)"] = current
    return waves


def kit_waves(delays=None, energies=None, settled=1.0):
    delays = delays or [100 * PS] * len(run.KIT_STEPS)
    energies = energies or [30 * FJ] * (len(run.KIT_STEPS) // 2)
    waves = {f"v({node})": trace([(t, level * VDD) for t, level in run.ramp_points(node, edges)] + [(run.TSTOP, 0)])
             for node, edges in run.kit_edges().items()}
    points, level = [(0, 0)], 0
    current = np.zeros_like(TIME)
    for index in range(len(run.KIT_STEPS)):
        start = run.LEAD_IN + index * run.CYCLE
        middle = start + run.KIT_EDGE + run.RAMP / 2 + delays[index]
        target = settled if level == 0 else 1 - settled
        points += [(middle - 50 * PS, points[-1][1]), (middle + 50 * PS, target * VDD)]
        level = 1 - level
        if index % 2 == 0:
            charge_pulse(current, middle, energies[index // 2])
    waves["v(x)"] = trace(points + [(run.TSTOP, points[-1][1])])
    waves["i(vkit)"] = current
    return waves


def all_waves(**options):
    waves = {"time": TIME}
    waves.update(gu_waves(**options.get("gu", {})))
    waves.update(kit_waves(**options.get("kit", {})))
    return waves


# STIMULUS

def test_ramp_has_60_ps_from_20_to_80_percent():
    moments, levels = zip(*run.ramp_points("a", [(1 * NS, 1)]))
    time = np.array(moments + (2 * NS,))
    wave = np.array(levels + (1,)) * VDD
    slew = crossing(time, wave, 0.8 * VDD, "rise", 0) - crossing(time, wave, 0.2 * VDD, "rise", 0)
    assert slew == pytest.approx(60 * PS)
    assert run.RAMP == pytest.approx(100 * PS)


def test_every_vector_with_each_pair_last():
    assert sorted(run.VECTORS) == sorted(((a, b), last) for a in (0, 1) for b in (0, 1) for last in ("a", "b"))
    edges = run.gu_edges()
    for index, ((a, b), last) in enumerate(run.VECTORS):
        start = (index + 1) * run.CYCLE
        first = "b" if last == "a" else "a"
        assert (start + run.LAST, 1) in edges[run.rail(last, a if last == "a" else b)]
        assert (start + run.FIRST, 1) in edges[run.rail(first, b if last == "a" else a)]
        assert (start + run.PRE_RISE, 1) in edges["pre"]


def test_kit_walk_takes_every_single_input_arc_once():
    levels, arcs = {"a": 0, "b": 0}, set()
    for pin, level in run.KIT_STEPS:
        side = "b" if pin == "a" else "a"
        assert levels[pin] != level
        arcs.add((pin, level, levels[side]))
        levels[pin] = level
    assert len(arcs) == 8 and levels == {"a": 0, "b": 0}


def test_overlapping_edges_fail():
    with pytest.raises(run.RunError):
        run.ramp_points("a", [(1 * NS, 1), (1.05 * NS, 0)])
    with pytest.raises(run.RunError):
        run.ramp_points("a", [(1 * NS, 1), (2 * NS, 1)])


# DELAYS AND ENERGY FROM WAVEFORMS

def test_delays_and_energies_read_back():
    gu_delays = [(180 + 10 * index) * PS for index in range(8)]
    gu_energies = [(40 + index) * FJ for index in range(8)]
    kit_delays = [(90 + 5 * index) * PS for index in range(8)]
    kit_energies = [(20 + 5 * index) * FJ for index in range(4)]
    waves = all_waves(gu={"delays": gu_delays, "energies": gu_energies},
                      kit={"delays": kit_delays, "energies": kit_energies})
    gu, kit = run.measure_gu(waves), run.measure_kit(waves)
    assert gu["failures"] == [] and kit["failures"] == []
    assert [c["delay"] for c in gu["cycles"]] == pytest.approx(gu_delays, abs=0.5 * PS)
    assert [c["energy"] for c in gu["cycles"]] == pytest.approx(gu_energies, rel=1e-3)
    assert [a["delay"] for a in kit["arcs"]] == pytest.approx(kit_delays, abs=0.5 * PS)
    assert [p["energy"] for p in kit["pairs"]] == pytest.approx(kit_energies, rel=1e-3)
    assert [a["x"] for a in kit["arcs"]] == ["rise", "fall"] * 4


def test_wrong_rail_falling_fails():
    with pytest.raises(MeasureError):
        run.measure_gu(all_waves(gu={"swap": True}))


def test_supply_energy_of_a_known_pulse():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = np.array([0.0, -10e-6, -10e-6, 0.0])
    # 10 uA for 2 ns in all at 1.2 V
    assert run.supply_energy(time, current, 0, 3 * NS) == pytest.approx(24 * FJ)
    assert run.supply_energy(time, current, 1 * NS, 2 * NS) == pytest.approx(12 * FJ)
    with pytest.raises(MeasureError):
        run.supply_energy(time, current, 0, 3.1 * NS)


def test_load_energy_is_c_v_squared():
    assert run.load_energy() == pytest.approx(16.56 * FJ)


# LIMITS

@pytest.mark.parametrize("options, problem", [
    ({"lowest": 0.09}, None), ({"lowest": 0.11}, "before spacer"),
    ({"waited": 0.91}, None), ({"waited": 0.89}, "before the last input"),
    ({"dip": 0.49}, None), ({"dip": 0.51}, "fell to"),
    ({"end": 0.91}, None), ({"end": 0.89}, "cycle end"),
    ({"energies": [16.6 * FJ] * 8}, None), ({"energies": [16.5 * FJ] * 8}, "C V^2"),
])
def test_gu_limits(options, problem):
    failures = run.measure_gu(all_waves(gu=options))["failures"]
    if problem is None:
        assert failures == []
    else:
        assert failures and problem in failures[0]


@pytest.mark.parametrize("options, problem", [
    ({"settled": 0.91}, None), ({"settled": 0.89}, "(settled)"),
    ({"energies": [16.6 * FJ] * 4}, None), ({"energies": [16.5 * FJ] * 4}, "C V^2"),
])
def test_kit_limits(options, problem):
    failures = run.measure_kit(all_waves(kit=options))["failures"]
    if problem is None:
        assert failures == []
    else:
        assert failures and problem in failures[0]


# WORST CASES

def records(key, values):
    return [{"vector": str(index), "last": "A", "arc": str(index), "pair": str(index), key: value}
            for index, value in enumerate(values)]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    gu = {"cycles": [dict(delay=d, energy=e, vector=v, last="A")
                     for d, e, v in [(210 * PS, 41 * FJ, "00"), (250 * PS, 46 * FJ, "10")][::order]]}
    kit = {"arcs": records("delay", [120 * PS, 150 * PS][::order]),
           "pairs": records("energy", [20 * FJ, 37 * FJ][::order])}
    summary = run.summarize(gu, kit)
    assert summary["gu_worst"]["vector"] == "10"
    assert summary["gu_energy"]["energy"] == 46 * FJ
    assert summary["kit_worst"]["delay"] == 150 * PS
    assert summary["kit_energy"]["energy"] == 37 * FJ
    assert summary["ratio"] == pytest.approx(250 / 150)


def test_summary_needs_every_number():
    gu = {"cycles": [{"vector": "00", "last": "A", "delay": 200 * PS, "energy": 40 * FJ},
                     {"vector": "01", "last": "A", "energy": 40 * FJ}]}
    kit = {"arcs": records("delay", [100 * PS]), "pairs": records("energy", [20 * FJ])}
    with pytest.raises(MeasureError):
        run.summarize(gu, kit)


# SECOND MEASUREMENTS

MEAS_LOG = """
check_gu_delay      =  2.440401e-10 targ=  7.294040e-09 trig=  7.050000e-09
check_gu_charge     =  -3.77269e-14 from=  5.00000e-09 to=  1.00000e-08
check_kit_delay     =  1.485284e-10 targ=  6.198528e-09 trig=  6.050000e-09
check_kit_charge    =  -1.69450e-14 from=  5.00000e-09 to=  1.50000e-08
"""


def test_deck_measures_are_read():
    values = run.deck_measures(MEAS_LOG)
    assert values["check_gu_delay"] == pytest.approx(244.0401 * PS)
    assert values["check_kit_charge"] == pytest.approx(-16.945 * FJ)


@pytest.mark.parametrize("log", [
    MEAS_LOG.replace("check_kit_delay", "check_kit_dly"),
    MEAS_LOG.replace("2.440401e-10", "failed"),
    MEAS_LOG.replace("2.440401e-10", "nan"),
    MEAS_LOG + "check_gu_charge = -3.7e-14\n",
    "",
])
def test_missing_or_garbled_deck_measures_fail(log):
    with pytest.raises(run.RunError):
        run.deck_measures(log)


def measured_pair():
    waves = all_waves()
    return run.measure_gu(waves), run.measure_kit(waves)


def second_values(gu, kit, scale=None):
    scale = scale or {}
    return {"check_gu_delay": gu["cycles"][0]["delay"] * scale.get("check_gu_delay", 1),
            "check_gu_charge": -gu["cycles"][0]["energy"] / VDD * scale.get("check_gu_charge", 1),
            "check_kit_delay": kit["arcs"][0]["delay"] * scale.get("check_kit_delay", 1),
            "check_kit_charge": -kit["pairs"][0]["energy"] / VDD * scale.get("check_kit_charge", 1)}


@pytest.mark.parametrize("name, factor, passes", [
    ("check_gu_delay", 1.019, True), ("check_gu_delay", 1.021, False), ("check_gu_delay", 0.5, False),
    ("check_kit_delay", 0.981, True), ("check_kit_delay", 2.0, False),
    ("check_gu_charge", 1.009, True), ("check_gu_charge", 1.011, False), ("check_gu_charge", -1.0, False),
    ("check_kit_charge", 0.991, True), ("check_kit_charge", 0.5, False),
])
def test_cross_check_tolerance(name, factor, passes):
    gu, kit = measured_pair()
    values = second_values(gu, kit, {name: factor})
    if passes:
        assert len(run.cross_check(gu, kit, values)) == 4
    else:
        with pytest.raises(run.RunError):
            run.cross_check(gu, kit, values)


def test_cross_check_catches_a_swapped_edge():
    gu, kit = measured_pair()
    values = second_values(gu, kit)
    # Timed from the first pair instead of the last, 1 ns earlier
    values["check_gu_delay"] += run.LAST - run.FIRST
    with pytest.raises(run.RunError):
        run.cross_check(gu, kit, values)


def test_cross_check_needs_the_deck_order():
    gu, kit = measured_pair()
    values = second_values(gu, kit)
    gu["cycles"] = gu["cycles"][1:] + gu["cycles"][:1]
    with pytest.raises(run.RunError):
        run.cross_check(gu, kit, values)


# NETLISTS, OUTPUT FILES AND TOOLS

def test_ports_are_matched_by_name(tmp_path):
    path = tmp_path / "sg13g2_xor2_1.spice"
    path.write_text(".subckt sg13g2_xor2_1 X A B VDD VSS\n.ends sg13g2_xor2_1\n")
    ports = run.subckt_ports(path, "sg13g2_xor2_1")
    assert run.instance("sg13g2_xor2_1", ports) == "Xsg13g2_xor2_1 x ka kb vkit 0 sg13g2_xor2_1"


@pytest.mark.parametrize("text", [
    ".subckt sg13g2_xor2_1 A B X VDD\n.ends\n",
    ".subckt nokit_xor2_1 A B X VDD VSS\n.ends\n",
    ".subckt sg13g2_xor2_1 A B X VDD VSS\n.ends\n.subckt sg13g2_xor2_1 A B X VDD VSS\n.ends\n",
    "",
])
def test_wrong_netlists_fail(tmp_path, text):
    path = tmp_path / "sg13g2_xor2_1.spice"
    path.write_text(text)
    with pytest.raises(run.RunError):
        run.subckt_ports(path, "sg13g2_xor2_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(run.RunError):
        run.subckt_ports(tmp_path / "sg13g2_xor2_1.spice", "sg13g2_xor2_1")


def write_waves(path, waves, columns):
    rows = np.column_stack([waves["time"]] + [waves[name] for name in columns])
    header = " time " + " ".join(columns)
    np.savetxt(path, rows[::50], header=header, comments="", fmt="%.8e")


def test_waveform_file_missing_a_column_fails(tmp_path):
    write_waves(tmp_path / "wave.txt", all_waves(), run.COLUMNS[:-1])
    with pytest.raises(MeasureError):
        run.measure(tmp_path, MEAS_LOG)


def test_garbled_or_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        run.measure(tmp_path, MEAS_LOG)
    (tmp_path / "wave.txt").write_text(" time v(pre)\n 0 0\n 1e-9 ***\n")
    with pytest.raises(MeasureError):
        run.measure(tmp_path, MEAS_LOG)


def test_ngspice_error_lines_are_found():
    assert run.check_log("Error: measure check_gu_delay failed!\nngspice-45 done\n")
    assert run.check_log("Warning: timestep too small\n")
    assert run.check_log("Doing analysis at TEMP = 25\nngspice-45 done\n") == []


def fake_tools(tmp_path, monkeypatch, script):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit init\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    if script is not None:
        (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
        (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(tools))
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.mark.parametrize("script", [None, "exit 1", "echo 'Error: no such vector y'"])
def test_simulator_missing_or_failing_fails(tmp_path, monkeypatch, script):
    folder = fake_tools(tmp_path, monkeypatch, script)
    with pytest.raises(run.RunError):
        run.simulate(folder)


def test_simulator_runs_single_threaded(tmp_path, monkeypatch):
    folder = fake_tools(tmp_path, monkeypatch, "echo ngspice-45 done; echo threads=$OMP_NUM_THREADS")
    log, version = run.simulate(folder)
    assert version == "45" and "threads=1" in log
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_deck_is_filled_from_the_extracted_netlists(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "gu_dcvsl_xor2.spice").write_text(
        ".subckt gu_dcvsl_xor2 PRE A A_N B B_N Y Y_N VDD VSS\n.ends gu_dcvsl_xor2\n")
    (extracted / "sg13g2_xor2_1.spice").write_text(".subckt sg13g2_xor2_1 X A B VDD VSS\n.ends sg13g2_xor2_1\n")
    monkeypatch.setattr(run, "EXTRACTED", extracted)
    folder = tmp_path / "run"
    folder.mkdir()
    digests = run.write_deck(folder)
    deck = (folder / "deck.cir").read_text()
    assert set(digests) == {"gu_dcvsl_xor2", "sg13g2_xor2_1"}
    assert "Xsg13g2_xor2_1 x ka kb vkit 0 sg13g2_xor2_1" in deck
    assert "Xgu_dcvsl_xor2 pre a a_n b b_n y y_n vgu 0 gu_dcvsl_xor2" in deck
    assert deck.count(" 11.5f") == 3 and "mos_tt" in deck and ".temp 25" in deck
    assert "VGU vgu 0 1.200" in deck and "VKIT vkit 0 1.200" in deck


# NOTE

def test_note_block_is_rewritten_in_place(tmp_path):
    note = tmp_path / "note.md"
    note.write_text(f"# Title\n\nBefore.\n\n{run.BEGIN}\nold table\n{run.END}\n\nAfter.\n")
    run.rewrite_note(note, "new table")
    assert note.read_text() == f"# Title\n\nBefore.\n\n{run.BEGIN}\nnew table\n{run.END}\n\nAfter.\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{run.END}\n{run.BEGIN}\n",
    f"{run.BEGIN}\n{run.BEGIN}\n{run.END}\n",
])
def test_note_without_one_block_fails(tmp_path, text):
    note = tmp_path / "note.md"
    note.write_text(text)
    with pytest.raises(run.RunError):
        run.rewrite_note(note, "table")
