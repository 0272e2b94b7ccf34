import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import contention, evaluate, simulation, stall
from benches.simulation import NS, RAMP, BenchError, Waves
from netlists import kit_inverter, schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.2
US = stall.US
PLAN = [((0, 0), "A first")]


def spec_bound(row):
    """The bound of a spec row, from the configuration and the locked limits that it includes."""
    rows = []
    for name in ("gudrel.toml", "gudrel.limits.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    found = [entry["max"] for entry in rows if entry["name"] == row]
    if len(found) != 1:
        pytest.fail(f"the sign-off configuration holds {len(found)} [[spec]] rows named {row}, not one")
    return found[0]


def pwl_level(line, moment):
    """Level, 0 or 1, of a PWL source line from stall.pwl at a moment away from its ramps."""
    words = re.search(r"PWL\((.*)\)", line)[1].split()
    level = None
    for index in range(0, len(words), 2):
        if float(words[index][:-1]) * NS <= moment:
            level = int(words[index + 1] != "0")
    return level


def sources(text):
    return {line.split()[1]: line for line in text.splitlines() if line.startswith("V")}


# STALL SCHEDULE

def test_every_state_is_stalled_for_the_whole_stall():
    for code, order in stall.cases():
        moments = [moment for moment, _ in stall.states(code, order)]
        assert moments[0] == stall.START
        assert [later - earlier for earlier, later in zip(moments, moments[1:])] == pytest.approx([100 * US] * 5)
    assert stall.stop_time(stall.cases()) == pytest.approx(stall.START + 600 * US)


def test_stall_follows_the_pipeline_with_the_first_pair_leaving_first():
    assert [state for _, state in stall.states((1, 0), "A first")] == [
        (0, 1, None), (0, 1, 0), (1, 1, 0), (1, None, 0), (1, None, None), (0, None, None)]
    assert [state for _, state in stall.states((1, 0), "B first")] == [
        (0, None, 0), (0, 1, 0), (1, 1, 0), (1, 1, None), (1, None, None), (0, None, None)]


def test_stall_reaches_every_partly_valid_state_with_pre_low_and_high():
    found = {state for case in stall.cases() for _, state in stall.states(*case)}
    for pre in (0, 1):
        for value in (0, 1):
            assert {(pre, value, None), (pre, None, value)} <= found
        assert {(pre, a, b) for a, b in stall.CODES} <= found
        assert (pre, None, None) in found


def test_levels_of_the_inputs_and_outputs():
    assert stall.rail_levels((1, None, 0)) == {"a": 0, "a_n": 0, "b": 0, "b_n": 1}
    assert stall.rail_levels((0, 1, None)) == {"a": 1, "a_n": 0, "b": 0, "b_n": 0}
    assert stall.output_levels((0, 1), (1, None, None)) == {"y": 1, "yn": 0}
    assert stall.output_levels((1, 1), (1, 1, None)) == {"y": 0, "yn": 1}
    assert stall.output_levels((1, 1), (0, 1, 1)) == {"y": 1, "yn": 1}


# STALL DECK

def test_stall_deck_counts_the_gate_and_its_drivers_and_not_the_loads():
    point = simulation.Point(Path("/run"), Path("/run/cells.spice"), Path("/run/header.spice"), VDD, "typ")
    text = stall.deck(point, "gu_tgedcvsl_xor2", [((1, 0), "B first")])
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert instances["XDUT_0"][-3:] == ["vdd_0", "0", "gu_tgedcvsl_xor2"]
    for rail in ("a", "a_n", "b", "b_n"):
        assert instances[f"XDRV{rail.upper()}_0"] == [f"XDRV{rail.upper()}_0", f"{rail}_0", f"d{rail}_0", "vdd_0",
                                                      "0", "sg13g2_inv_1"]
    assert instances["XLOADY_0"][1:4] == ["yl_0", "y_0", "vdd"]
    assert instances["XLOADYN_0"][1:4] == ["ynl_0", "yn_0", "vdd"]
    assert ".option method=gear" in text.splitlines()
    assert "tran 1n 600.0010u 0 1u" in text


def test_stall_drivers_take_the_complement_of_each_rail_in_every_state():
    point = simulation.Point(Path("/run"), Path("/run/cells.spice"), Path("/run/header.spice"), VDD, "typ")
    plan = stall.cases()
    lines = sources(stall.deck(point, "gu_dcvsl_xor2", plan))
    for index, case in enumerate(plan):
        for moment, state in stall.states(*case):
            middle = moment + stall.STALL / 2
            assert pwl_level(lines[f"pre_{index}"], middle) == state[0]
            for rail, level in stall.rail_levels(state).items():
                assert pwl_level(lines[f"d{rail}_{index}"], middle) == 1 - level, (case, state, rail)


# STALL MEASUREMENT

OFFSETS = (0.0, RAMP, stall.SETTLE / 2, stall.SETTLE, stall.SETTLE + NS, stall.STALL / 2,
           stall.SETTLED - NS, stall.SETTLED, stall.SETTLED + NS, stall.STALL - NS)


def stalled(plan, bumps=None, currents=None):
    """Waves that hold every node of every copy at the level of its state, after a ramp at each edge.
    bumps maps (copy, state, node, offset after the state's edge) to a change at that one moment, in volts
    or amperes; currents maps (copy, state) to the supply current, -1 nA unless given."""
    bumps, currents = bumps or {}, currents or {}
    schedules = [stall.states(*case) for case in plan]
    stop = stall.stop_time(plan)
    marks = {(f"{node[:-1]}_{copy})", schedules[copy][state][0] + offset): change
             for (copy, state, node, offset), change in bumps.items()}
    grid = sorted({0.0, stop} | {moment + offset for schedule in schedules for moment, _ in schedule
                                 for offset in OFFSETS} | {moment for _, moment in marks})

    def value(copy, node, moment):
        code, schedule = plan[copy][0], schedules[copy]
        index = max([number for number, (start, _) in enumerate(schedule) if start + RAMP <= moment], default=None)
        state = (0, None, None) if index is None else schedule[index][1]
        if node == "i(vsup)":
            level = 0.0 if index is None else currents.get((copy, index), -1e-9)
        else:
            name = node[2:-1]
            levels = stall.rail_levels(state) | {"pre": state[0], "vdd": 1}
            levels |= {f"d{rail}": 1 - level for rail, level in stall.rail_levels(state).items()}
            levels |= stall.output_levels(code, state)
            level = levels[name] * VDD
        return level + marks.get((f"{node[:-1]}_{copy})", moment), 0.0)

    columns = {"v(vdd)": [VDD] * len(grid)}
    nodes = ["v(vdd)", "v(pre)", "v(da)", "v(da_n)", "v(db)", "v(db_n)", "v(a)", "v(a_n)", "v(b)", "v(b_n)",
             "v(y)", "v(yn)", "i(vsup)"]
    for copy in range(len(plan)):
        for node in nodes:
            columns[f"{node[:-1]}_{copy})"] = [value(copy, node, moment) for moment in grid]
    return Waves(grid, columns)


def record(records, case):
    return next(entry for entry in records if entry["case"] == case)


def test_clean_stall_gives_a_record_per_state():
    plan = stall.cases()
    records = stall.measure(stalled(plan), VDD, plan)
    assert len(records) == 6 * len(plan)
    assert all(entry["retention_pct"] == 0 and entry["stall_current_na"] == pytest.approx(1) for entry in records)
    assert [entry["case"] for entry in records[6:12]] == [f"code 00, B first, {stall.describe(state)}"
                                                          for _, state in stall.states((0, 0), "B first")]


@pytest.mark.parametrize("first, second, state, rail", [(0.06, 0.03, 4, "Y"), (0.03, 0.06, 2, "Y_N")])
def test_retention_takes_the_farthest_rail_of_the_worst_state(first, second, state, rail):
    # Code 00 pulls Y low with PRE high, so Y rises off VSS and Y_N sags off VDD
    bumps = {(0, 4, "v(y)", stall.STALL / 2): first, (0, 2, "v(yn)", stall.STALL / 2): -second}
    chosen = simulation.worst(stall.measure(stalled(PLAN, bumps), VDD, PLAN), "retention_pct")
    assert chosen["retention_pct"] == pytest.approx(100 * max(first, second) / VDD)
    described = stall.describe(stall.states(*PLAN[0])[state][1])
    assert (chosen["case"], chosen["rail"]) == (f"code 00, A first, {described}", rail)


@pytest.mark.parametrize("low, high, rail", [(0.024, 0.012, "Y"), (0.012, 0.024, "Y_N")])
def test_retention_counts_a_rail_beyond_either_supply(low, high, rail):
    bumps = {(0, 4, "v(y)", stall.STALL / 2): -low, (0, 4, "v(yn)", stall.STALL / 2): high}
    chosen = stall.measure(stalled(PLAN, bumps), VDD, PLAN)[4]
    assert chosen["rail"] == rail
    assert chosen["retention_pct"] == pytest.approx(2)


@pytest.mark.parametrize("offset, counted", [(stall.SETTLE - 1e-12, False), (stall.SETTLE + 1e-12, True),
                                             (stall.STALL - NS, True)])
def test_retention_starts_a_settling_time_after_the_edge(offset, counted):
    records = stall.measure(stalled(PLAN, {(0, 4, "v(y)", offset): 0.6}), VDD, PLAN)
    assert records[4]["retention_pct"] == pytest.approx(50 if counted else 0)


@pytest.mark.parametrize("offset, counted", [(stall.SETTLED - 1e-12, False), (stall.SETTLED + 1e-12, True)])
def test_stall_current_counts_only_the_settled_end_of_each_state(offset, counted):
    records = stall.measure(stalled(PLAN, {(0, 3, "i(vsup)", offset): -5e-6}), VDD, PLAN)
    assert records[3]["stall_current_na"] == pytest.approx(5001 if counted else 1)


@pytest.mark.parametrize("spikes", [(-5e-9, 3e-9), (-3e-9, 5e-9)])
def test_stall_current_takes_the_larger_magnitude_of_either_sign(spikes):
    bumps = {(0, 5, "i(vsup)", stall.SETTLED + NS): spikes[0] + 1e-9,
             (0, 5, "i(vsup)", stall.STALL - NS): spikes[1] + 1e-9}
    assert stall.measure(stalled(PLAN, bumps), VDD, PLAN)[5]["stall_current_na"] == pytest.approx(5)


@pytest.mark.parametrize("currents, state", [({(0, 1): -20e-9, (0, 3): -30e-9}, 3),
                                            ({(0, 1): -30e-9, (0, 3): -20e-9}, 1)])
def test_stall_current_takes_the_worst_state(currents, state):
    chosen = simulation.worst(stall.measure(stalled(PLAN, currents=currents), VDD, PLAN), "stall_current_na")
    assert chosen["stall_current_na"] == pytest.approx(30)
    assert chosen["case"].endswith(stall.describe(stall.states(*PLAN[0])[state][1]))


# Code 00 with the A pair first: A_N high from state 0 to 2, A and B low throughout, PRE high in states 2 to 4
@pytest.mark.parametrize("node, state, change, margin", [
    ("v(da)", 1, -1, 0.1), ("v(da_n)", 1, 1, 0.1), ("v(pre)", 3, -1, 0.1), ("v(pre)", 1, 1, 0.1),
    ("v(a_n)", 0, -1, 0.5), ("v(b)", 4, 1, 0.5),
])
@pytest.mark.parametrize("past", [False, True])
def test_state_checks_hold_just_inside_and_fail_just_past(node, state, change, margin, past):
    step = change * (margin * VDD + (1e-3 if past else -1e-3))
    waves = stalled(PLAN, {(0, state, node, stall.STALL / 2): step})
    if past:
        with pytest.raises(BenchError, match="leaves its level"):
            stall.measure(waves, VDD, PLAN)
    else:
        stall.measure(waves, VDD, PLAN)


def test_stall_refuses_a_copy_off_the_corner_supply():
    waves = stalled(PLAN)
    waves.columns["v(vdd_0)"][-1] = VDD * (1 + 1.1e-6)
    with pytest.raises(BenchError, match="supply"):
        stall.measure(waves, VDD, PLAN)


@pytest.mark.parametrize("name", ["i(vsup_0)", "v(y_0)", "v(db_n_0)", "v(pre_0)"])
def test_stall_refuses_missing_waves(name):
    waves = stalled(PLAN)
    del waves.columns[name]
    with pytest.raises(BenchError):
        stall.measure(waves, VDD, PLAN)


def write(path, waves):
    names = ["time", *waves.columns]
    rows = [[moment, *(column[index] for column in waves.columns.values())] for index, moment in enumerate(waves.time)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return rows


def test_stall_from_a_short_or_garbled_file_fails(tmp_path):
    rows = write(tmp_path / "good.txt", stalled(PLAN))
    stall.measure(simulation.read_waves(tmp_path / "good.txt"), VDD, PLAN)
    names = (tmp_path / "good.txt").read_text().splitlines()[0]
    (tmp_path / "short.txt").write_text(names + "\n" + "\n".join(" ".join(map(str, row)) for row in rows[:-3]) + "\n")
    with pytest.raises(BenchError, match="outside the run"):
        stall.measure(simulation.read_waves(tmp_path / "short.txt"), VDD, PLAN)
    rows[7][5] = "1.2e"
    (tmp_path / "bad.txt").write_text(names + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    with pytest.raises(BenchError):
        stall.measure(simulation.read_waves(tmp_path / "bad.txt"), VDD, PLAN)


# EVALUATE STIMULUS AND MEASUREMENT

def test_evaluate_sets_the_code_up_a_nanosecond_before_pre_rises():
    lines = sources("\n".join(evaluate.stimulus(evaluate.SEQUENCE)))
    for index, (a, b) in enumerate(evaluate.SEQUENCE):
        start = index * evaluate.CYCLE
        for moment, pre in ((start + 1.1 * NS, 0), (start + 1.3 * NS, 1), (start + 2.7 * NS, 1), (start + 3.3 * NS, 0)):
            assert pwl_level(lines["pre"], moment) == pre
        for rail, high in (("a", a), ("a_n", 1 - a), ("b", b), ("b_n", 1 - b)):
            assert pwl_level(lines[rail], start + 0.3 * NS) == high, (index, rail)
            assert pwl_level(lines[rail], start + 2.7 * NS) == 0
    assert evaluate.PRE_RISE - (evaluate.ARRIVE + RAMP) >= 0.95 * NS


def evaluated(delays, never=(), sequence=((1, 1), (0, 0), (0, 1), (1, 0))):
    """Waves for evaluate.measure on both cells. In each cycle the falling rail of each cell crosses 50%
    delays[(cycle, short name)] after PRE does (150 ps unless given), and the rails in never stay high."""
    corners = {"v(vdd)": [(0.0, 1.0)], "v(pre)": [(0.0, 0.0)]}
    for index, (a, b) in enumerate(sequence):
        start = index * evaluate.CYCLE
        rise = start + evaluate.PRE_RISE
        corners["v(pre)"] += [(rise, 0), (rise + RAMP, 1), (start + evaluate.PRE_FALL, 1),
                              (start + evaluate.PRE_FALL + RAMP, 0)]
        for short in evaluate.CELLS.values():
            falls, stays = ("yn", "y") if a ^ b else ("y", "yn")
            corners.setdefault(f"v({stays}_{short})", [(0.0, 1.0)])
            middle = rise + RAMP / 2 + delays.get((index, short), 150e-12)
            corners.setdefault(f"v({falls}_{short})", [(0.0, 1.0)]).extend(
                [] if (index, short) in never else
                [(middle - 10e-12, 1), (middle + 10e-12, 0), (start + evaluate.PRE_FALL + RAMP, 0),
                 (start + evaluate.PRE_FALL + 0.2 * NS, 1)])
    stop = len(sequence) * evaluate.CYCLE
    grid = sorted({0.0, stop} | {moment for points in corners.values() for moment, _ in points})
    columns = {}
    for name, points in corners.items():
        wave = Waves([moment for moment, _ in points] + [stop], {"v": [share * VDD for _, share in points]
                                                                  + [points[-1][1] * VDD]})
        columns[name] = [wave.at("v", moment) for moment in grid]
    return Waves(grid, columns), list(sequence)


def figures(waves, sequence, cells=tuple(evaluate.CELLS)):
    records = evaluate.measure(waves, VDD, list(cells), sequence)
    return {name: value for name, value, _ in evaluate.summary(records, list(cells))}, records


def test_evaluate_measures_each_cycle_after_the_first_on_its_falling_rail():
    waves, sequence = evaluated({(0, "dcvsl"): 900e-12, (1, "dcvsl"): 170e-12, (2, "tgedcvsl"): 130e-12})
    found, records = figures(waves, sequence)
    assert [entry["case"] for entry in records if entry["cell"] == "gu_dcvsl_xor2"] == [
        "00 after 11 in cycle 1, Y", "01 after 00 in cycle 2, Y_N", "10 after 01 in cycle 3, Y_N"]
    assert found["dcvsl_worst_ps"] == pytest.approx(170, abs=0.1)
    assert found["dcvsl_mean_ps"] == pytest.approx((170 + 150 + 150) / 3, abs=0.1)
    assert found["tgedcvsl_mean_ps"] == pytest.approx((150 + 130 + 150) / 3, abs=0.1)


@pytest.mark.parametrize("dcvsl, tgedcvsl", [((210e-12, 180e-12), (120e-12, 140e-12)),
                                             ((180e-12, 210e-12), (140e-12, 120e-12))])
def test_evaluate_takes_the_slowest_cycle_and_divides_in_order(dcvsl, tgedcvsl):
    delays = {(1, "dcvsl"): dcvsl[0], (2, "dcvsl"): 100e-12, (3, "dcvsl"): dcvsl[1],
              (1, "tgedcvsl"): tgedcvsl[0], (2, "tgedcvsl"): 100e-12, (3, "tgedcvsl"): tgedcvsl[1]}
    found, _ = figures(*evaluated(delays))
    assert found["dcvsl_worst_ps"] == pytest.approx(210, abs=0.1)
    assert found["tgedcvsl_worst_ps"] == pytest.approx(140, abs=0.1)
    assert found["dcvsl_over_tgedcvsl"] == pytest.approx(1.5, abs=1e-3)


def test_evaluate_of_one_cell_gives_no_ratio():
    waves, sequence = evaluated({})
    found, _ = figures(waves, sequence, ("gu_tgedcvsl_xor2",))
    assert set(found) == {"tgedcvsl_worst_ps", "tgedcvsl_mean_ps"}


@pytest.mark.parametrize("delay, measured", [(1.37e-9, True), (1.38e-9, False)])
def test_evaluate_window_ends_when_the_inputs_leave(delay, measured):
    # PRE crosses 50% at 1.225 ns and the inputs leave at 2.6 ns
    found, _ = figures(*evaluated({(2, "dcvsl"): delay}))
    assert math.isnan(found["dcvsl_worst_ps"]) != measured


def test_evaluate_has_no_value_where_the_rail_never_falls():
    found, _ = figures(*evaluated({}, never=[(2, "tgedcvsl")]))
    assert math.isnan(found["tgedcvsl_worst_ps"]) and math.isnan(found["tgedcvsl_mean_ps"])
    assert math.isnan(found["dcvsl_over_tgedcvsl"])
    assert found["dcvsl_worst_ps"] == pytest.approx(150, abs=0.1)


@pytest.mark.parametrize("name", ["v(pre)", "v(y_tgedcvsl)", "v(yn_dcvsl)"])
def test_evaluate_refuses_missing_waves(name):
    waves, sequence = evaluated({})
    del waves.columns[name]
    with pytest.raises(BenchError):
        figures(waves, sequence)


def test_evaluate_from_a_garbled_file_fails(tmp_path):
    waves, sequence = evaluated({})
    rows = write(tmp_path / "good.txt", waves)
    figures(simulation.read_waves(tmp_path / "good.txt"), sequence)
    names = (tmp_path / "good.txt").read_text().splitlines()[0]
    rows[9][2] = "nan"
    (tmp_path / "bad.txt").write_text(names + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    with pytest.raises(BenchError):
        figures(simulation.read_waves(tmp_path / "bad.txt"), sequence)


# COMMAND LINES

@pytest.mark.parametrize("module, arguments", [
    (stall, []), (stall, ["gu_c2_x1"]), (stall, ["gu_dcvsl_xor2", "gu_tgedcvsl_xor2"]), (stall, ["gu_dcvsl_xor2"]),
    (evaluate, []), (evaluate, ["gu_dcvsl_xor2", "gu_dcvsl_xor2"]), (evaluate, ["gu_dcvsl_xor2", "nokit_xor2"]),
    (evaluate, ["gu_dcvsl_xor2", "gu_tgedcvsl_xor2"]),
])
def test_mains_fail_outside_signoff_or_on_a_wrong_cell(monkeypatch, capsys, module, arguments):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert module.main(arguments) == 1
    assert capsys.readouterr().out == ""


# AGAINST A SECOND SIMULATION
# These run on the schematics with the kit's own inverter, since extraction comes later in CI.

@pytest.fixture
def kit_point(tmp_path, monkeypatch):
    """A function that sets up a folder as signoff sets up a command bench, at one corner."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    monkeypatch.setenv("PDK", "ihp-sg13g2")

    def make(netlist, process="tt", vdd=VDD, temp=25):
        folder = tmp_path / f"{process}_{vdd}_{temp}"
        folder.mkdir()
        (folder / "header.spice").write_text(f".lib {models}/models/cornerMOSlv.lib mos_{process}\n"
                                             f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
        (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "\nset num_threads=1\n")
        (folder / "cells.spice").write_text(netlist)
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
        return simulation.Point(folder, folder / "cells.spice", folder / "header.spice", vdd, f"{process}")

    return make


def second_run(point, deck, values=()):
    text = (CASES / deck).read_text().replace("@HEADER@", str(point.header)).replace("@NETLIST@", str(point.netlist))
    text = text.replace("@HALF@", f"{point.vdd / 2:.4f}")
    for name, value in dict(values).items():
        text = text.replace(f"@{name}@", value)
    (point.folder / "second.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=point.folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    simulation.check_log(done.stdout + done.stderr, done.returncode)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def stall_records(point, cell, plan):
    waves = simulation.run_ngspice(point.folder, "stall", stall.deck(point, cell, plan))
    return stall.measure(waves, point.vdd, plan)


def test_evaluate_agrees_with_a_second_simulation(kit_point):
    cells = list(evaluate.CELLS)
    point = kit_point("".join(map(schematic_netlist, cells)) + kit_inverter())
    sequence = [(0, 1), (0, 0)]
    waves = simulation.run_ngspice(point.folder, "evaluate", evaluate.deck(point, cells, sequence))
    records = evaluate.measure(waves, VDD, cells, sequence)
    found = {name: value for name, value, _ in evaluate.summary(records, cells)}

    second = second_run(point, "evaluate_fo4.sp")
    assert found["dcvsl_worst_ps"] == pytest.approx(second["dcvsl"] / 1e-12, rel=0.02)
    assert found["tgedcvsl_worst_ps"] == pytest.approx(second["tgedcvsl"] / 1e-12, rel=0.02)
    assert found["dcvsl_over_tgedcvsl"] == pytest.approx(second["dcvsl"] / second["tgedcvsl"], rel=0.03)
    assert second["dcvsl"] > 50e-12 and second["tgedcvsl"] > 50e-12


# Each driver input is the complement of its rail: A at spacer, B at 0
SPACER_A_B_ZERO = {"DA": "{vdd}", "DAN": "{vdd}", "DB": "{vdd}", "DBN": "0"}
SPACER = {"DA": "{vdd}", "DAN": "{vdd}", "DB": "{vdd}", "DBN": "{vdd}"}


@pytest.mark.parametrize("netlist, cell, temp, case, levels", [
    (lambda: (CASES / "tgedcvsl_rail_gated.spice").read_text(), "gu_tgedcvsl_xor2", 25,
     "code 00, A first, PRE high, A spacer, B 0", SPACER_A_B_ZERO),
    (lambda: schematic_netlist("gu_dcvsl_xor2"), "gu_dcvsl_xor2", 125,
     "code 00, A first, PRE low, A spacer, B spacer", SPACER),
], ids=["tg_block_path", "dcvsl_leakage"])
def test_stall_current_agrees_with_an_operating_point(kit_point, netlist, cell, temp, case, levels):
    point = kit_point(netlist() + kit_inverter(), temp=temp)
    bench = record(stall_records(point, cell, PLAN), case)
    second = second_run(point, "stall_op.sp", levels | {"CELL": cell})
    assert bench["stall_current_na"] == pytest.approx(second["supply"] / 1e-9, rel=0.02)
    assert second["supply"] > 1e-9


def test_retention_of_a_gate_held_by_charge_agrees_with_a_second_simulation(kit_point):
    twin = simulation.cut_feedback(schematic_netlist("gu_dcvsl_xor2"), "gu_dcvsl_xor2", contention.DynamicXor.held)
    point = kit_point(twin + kit_inverter(), temp=125)
    bench = record(stall_records(point, "gu_dcvsl_xor2", PLAN), "code 00, A first, PRE high, A spacer, B spacer")
    assert bench["rail"] == "Y"

    second = second_run(point, "stall_charge_held.sp")
    assert bench["retention_pct"] == pytest.approx(100 * second["low_rail_high"] / VDD, abs=0.2)
    assert bench["retention_pct"] > 5


def test_a_tg_block_that_joins_b_to_b_n_breaks_the_stall_current_bound(kit_point):
    point = kit_point((CASES / "tgedcvsl_rail_gated.spice").read_text() + kit_inverter(), "ss", 1.08, -40)
    chosen = simulation.worst(stall_records(point, "gu_tgedcvsl_xor2", PLAN), "stall_current_na")
    assert chosen["case"] == "code 00, A first, PRE high, A spacer, B 0"
    assert chosen["stall_current_na"] > spec_bound("stall_current_tg")


def test_tg_schematic_holds_the_stall_current_bound_at_the_worst_leakage(kit_point):
    point = kit_point(schematic_netlist("gu_tgedcvsl_xor2") + kit_inverter(), "sf", 1.32, 125)
    records = stall_records(point, "gu_tgedcvsl_xor2", stall.cases())
    assert simulation.worst(records, "stall_current_na")["stall_current_na"] < spec_bound("stall_current_tg")
    assert simulation.worst(records, "retention_pct")["retention_pct"] < 10


def test_stall_run_without_the_cell_fails(kit_point, monkeypatch, capsys):
    point = kit_point(kit_inverter())
    for name, value in (("SIGNOFF_DIR", point.folder), ("SIGNOFF_NETLIST", point.netlist),
                        ("SIGNOFF_HEADER", point.header), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    assert stall.main(["gu_dcvsl_xor2"]) == 1
    assert evaluate.main(["gu_dcvsl_xor2"]) == 1
    assert capsys.readouterr().out == ""
