import os
import re
import subprocess
from pathlib import Path

import pytest

from benches import hold, simulation
from benches.simulation import NS, RAMP, BenchError, Waves
from netlists import kit_inverter, schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.2
US = hold.US
C2, AC2P, CD2 = (hold.PLANS[cell] for cell in ("gu_c2_x1", "gu_ac2p_x1", "gu_cd2_x1"))
PORTS = {"gu_c2_x1": "A B Q VDD VSS", "gu_ac2p_x1": "A P Q VDD VSS", "gu_cd2_x1": "A A_N B B_N DONE VDD VSS"}


# CELL FUNCTIONS AND WALKS

def test_c_element_function():
    assert [C2.function(state) for state in ((0, 0), (0, 1), (1, 0), (1, 1))] == [0, None, None, 1]


def test_asymmetric_c_element_function():
    assert [AC2P.function(state) for state in ((0, 0), (0, 1), (1, 0), (1, 1))] == [0, 0, None, 1]


def test_completion_function():
    found = {(a, b): CD2.function((a, b)) for a in (None, 0, 1) for b in (None, 0, 1)}
    assert found[(None, None)] == 0
    assert {found[(a, b)] for a in (0, 1) for b in (0, 1)} == {1}
    assert {found[(a, None)] for a in (0, 1)} | {found[(None, b)] for b in (0, 1)} == {None}


@pytest.mark.parametrize("plan, label, expected", [
    (C2, "A first", [(0, False), (0, True), (1, False), (1, True), (0, False)]),
    (C2, "B first", [(0, False), (0, True), (1, False), (1, True), (0, False)]),
    (AC2P, "P falls first", [(0, False), (0, True), (1, False), (1, True), (0, False)]),
    (CD2, "code 10, B first", [(0, False), (0, True), (1, False), (1, True), (0, False)]),
])
def test_expected_levels_along_a_walk(plan, label, expected):
    walk = dict(plan.walks)[label]
    assert hold.levels(plan, walk) == expected


def held_states(plan):
    return {(state, level) for _, walk in plan.walks
            for state, (level, held) in zip(walk, hold.levels(plan, walk)) if held}


def test_every_keeper_state_is_held_from_both_levels():
    assert held_states(C2) == {(state, level) for state in ((1, 0), (0, 1)) for level in (0, 1)}
    assert held_states(AC2P) == {((1, 0), level) for level in (0, 1)}
    assert held_states(CD2) == {(state, level) for value in (0, 1) for state in ((value, None), (None, value))
                                for level in (0, 1)}


def test_the_walks_reach_each_held_state_as_the_handshake_does():
    assert dict(C2.walks)["A first"][:4] == [(0, 0), (1, 0), (1, 1), (0, 1)]
    assert dict(AC2P.walks)["P falls first"][2:4] == [(1, 1), (1, 0)]
    assert dict(AC2P.walks)["P falls first"][:2] == [(0, 0), (1, 0)]
    assert dict(CD2.walks)["code 01, A first"] == [(None, None), (0, None), (0, 1), (None, 1), (None, None)]
    assert dict(CD2.walks)["code 01, B first"] == [(None, None), (None, 1), (0, 1), (0, None), (None, None)]


@pytest.mark.parametrize("plan, walk, message", [
    (C2, [(1, 0), (1, 1)], "starts in a held state"),
    (C2, [(0, 0), (1, 1)], "no handshake step"),
    (C2, [(0, 0), (1, 0), (0, 0)], "no handshake step"),
    (C2, [(0, 0), (0, 0)], "no handshake step"),
    (AC2P, [(0, 0), (1, 0), (0, 0)], "no handshake step"),
    (CD2, [(None, None), (0, None), (1, None)], "no handshake step"),
])
def test_a_walk_that_is_no_handshake_fails(plan, walk, message):
    with pytest.raises(BenchError, match=message):
        hold.levels(plan, walk)


def test_stop_time_covers_the_longest_walk():
    assert hold.stop_time(CD2) == pytest.approx(hold.START + 500 * US)
    assert hold.moments([None] * 3) == pytest.approx([hold.START, hold.START + 100 * US, hold.START + 200 * US])


# NETLIST AND DECK

def netlist(cell, ports=None, keeper="qn"):
    ports = ports or PORTS[cell]
    return (f"* {cell}\n.subckt {cell} {ports}\nX0 {keeper} Q VDD VDD sg13_lv_pmos w=0.15u l=1u\n"
            f"X1 Q {keeper} VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends {cell}\n")


def test_netlist_check_returns_the_ports_in_their_order():
    assert hold.check_netlist(CD2, netlist("gu_cd2_x1", "B_N A VSS DONE A_N VDD B")) == [
        "B_N", "A", "VSS", "DONE", "A_N", "VDD", "B"]


@pytest.mark.parametrize("text, message", [
    (netlist("gu_c2_x1", keeper="qn_1"), "no node qn"),
    (netlist("gu_c2_x1", "A B Q VDD"), "has ports"),
    (netlist("gu_c2_x1", "A P Q VDD VSS"), "has ports"),
    (netlist("gu_c2_x1", "A B Q VDD VSS EN"), "has ports"),
    (netlist("gu_ac2p_x1"), "definitions of gu_c2_x1"),
])
def test_netlist_check_refuses_a_missing_node_or_port(text, message):
    with pytest.raises(BenchError, match=message):
        hold.check_netlist(C2, text)


def point():
    return simulation.Point(Path("/run"), Path("/run/cells.spice"), Path("/run/header.spice"), VDD, "typ")


def pwl_level(line, moment):
    """Level, 0 or 1, of a PWL source line at a moment away from its ramps."""
    words = re.search(r"PWL\((.*)\)", line)[1].split()
    level = None
    for index in range(0, len(words), 2):
        if float(words[index][:-1]) * NS <= moment:
            level = int(words[index + 1] != "0")
    return level


@pytest.mark.parametrize("plan", [C2, AC2P, CD2], ids=lambda plan: plan.cell)
def test_drivers_take_the_complement_of_each_rail_in_every_state(plan):
    text = hold.deck(point(), plan, PORTS[plan.cell].split())
    sources = {line.split()[1]: line for line in text.splitlines() if line.startswith("V")}
    for index, (_, walk) in enumerate(plan.walks):
        for moment, state in zip(hold.moments(walk), walk):
            for rail, level in plan.rails(state).items():
                assert pwl_level(sources[f"d{rail}_{index}"], moment + hold.STALL / 2) == 1 - level


def test_deck_wires_the_cell_by_its_ports_and_loads_the_output():
    text = hold.deck(point(), CD2, ["B_N", "A", "VSS", "DONE", "A_N", "VDD", "B"])
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert instances["XDUT_7"][1:] == ["b_n_7", "a_7", "0", "done_7", "a_n_7", "vdd", "b_7", "gu_cd2_x1"]
    assert instances["XLOAD_7"][1:] == ["donel_7", "done_7", "vdd", "0", "sg13g2_inv_1"]
    assert instances["XDRVA_N_7"][1:] == ["a_n_7", "da_n_7", "vdd", "0", "sg13g2_inv_1"]
    assert len([name for name in instances if name.startswith("XDUT")]) == len(CD2.walks) == 8
    lines = text.splitlines()
    assert lines[0].startswith("* gu_cd2_x1 ")
    assert ".option method=gear" in lines and "tran 1n 500.0010u 0 1u" in lines
    assert "v(xdut_7.qn)" in next(line for line in lines if line.startswith("wrdata")).split()


# MEASUREMENT

OFFSETS = (0.0, RAMP, hold.SETTLE / 2, hold.SETTLE, hold.SETTLE + NS, hold.STALL / 2, hold.STALL - NS)


def held(plan, bumps=None):
    """Waves in which every node of every copy sits at the level of its state after a ramp at each edge.
    bumps maps (copy, step, node, offset after the step's edge) to a change in volts at that one moment."""
    bumps = bumps or {}
    stop = hold.stop_time(plan)
    marks = {(hold.keeper_probe(copy) if node == "qn" else f"v({node}_{copy})",
              hold.moments(plan.walks[copy][1])[step] + offset): change
             for (copy, step, node, offset), change in bumps.items()}
    grid = sorted({0.0, stop} | {moment + offset for _, walk in plan.walks for moment in hold.moments(walk)
                                 for offset in OFFSETS} | {moment for _, moment in marks})
    columns = {"v(vdd)": [VDD] * len(grid)}
    for copy, (_, walk) in enumerate(plan.walks):
        starts, levels = hold.moments(walk), hold.levels(plan, walk)

        def shares(step):
            rails = plan.rails(walk[step])
            found = {f"v({rail}_{copy})": level for rail, level in rails.items()}
            found |= {f"v(d{rail}_{copy})": 1 - level for rail, level in rails.items()}
            output = levels[step][0]
            return found | {f"v({plan.output.lower()}_{copy})": output, hold.keeper_probe(copy): 1 - output}

        for moment in grid:
            step = max([number for number, start in enumerate(starts) if start <= moment], default=0)
            now = shares(step)
            if step and moment < starts[step] + RAMP:
                before = shares(step - 1)
                part = (moment - starts[step]) / RAMP
                now = {name: before[name] + (now[name] - before[name]) * part for name in now}
            for name, share in now.items():
                columns.setdefault(name, []).append(share * VDD + marks.get((name, moment), 0.0))
    return Waves(grid, columns)


def figures(plan, waves):
    records = hold.measure(plan, waves, VDD)
    return records, {key: simulation.worst(records, key) for key in ("hold_pct", "hold_qn_pct")}


@pytest.mark.parametrize("plan", [C2, AC2P, CD2], ids=lambda plan: plan.cell)
def test_a_clean_walk_gives_a_record_per_state(plan):
    records, worst = figures(plan, held(plan))
    assert len(records) == sum(len(walk) for _, walk in plan.walks)
    assert worst["hold_pct"]["hold_pct"] == pytest.approx(0) and worst["hold_qn_pct"]["hold_qn_pct"] == pytest.approx(0)
    assert [record["held"] for record in records[:5]] == [False, True, False, True, False]


def test_records_name_the_walk_step_state_and_level():
    records, _ = figures(C2, held(C2))
    assert records[3]["case"] == "A first, step 4, A 0, B 1, Q high on its keeper"
    assert records[7]["case"] == "B first, step 3, A 1, B 1, Q high driven"
    records, _ = figures(CD2, held(CD2))
    assert records[1]["case"] == "code 00, A first, step 2, A 0, B spacer, DONE low on its keeper"


@pytest.mark.parametrize("share", [0.099, 0.101])
@pytest.mark.parametrize("node, step, sign", [("q", 1, 1), ("q", 3, -1), ("qn", 1, -1), ("qn", 3, 1)])
def test_figures_just_inside_and_just_past_the_bound(share, node, step, sign):
    # Step 1 holds Q low and step 3 holds it high, so each bump moves the node away from its level
    _, worst = figures(C2, held(C2, {(1, step, node, hold.STALL / 2): sign * share * VDD}))
    key = "hold_pct" if node == "q" else "hold_qn_pct"
    assert worst[key][key] == pytest.approx(100 * share)
    assert (worst[key][key] > 10) == (share > 0.1)
    assert worst[key]["case"].startswith(f"B first, step {step + 1},")


@pytest.mark.parametrize("sign", [1, -1])
def test_distance_counts_a_node_beyond_either_supply(sign):
    # Q is low in step 1 and high in step 3: a move below VSS or above VDD counts as much as one inward
    step = 1 if sign < 0 else 3
    _, worst = figures(C2, held(C2, {(0, step, "q", hold.STALL / 2): sign * 0.03 * VDD}))
    assert worst["hold_pct"]["hold_pct"] == pytest.approx(3)


@pytest.mark.parametrize("first, second, copy", [(0.04, 0.06, 5), (0.06, 0.04, 2)])
def test_worst_takes_the_greatest_in_either_order(first, second, copy):
    bumps = {(2, 1, "done", hold.STALL / 3): first * VDD, (5, 3, "done", hold.STALL / 3): -second * VDD,
             (2, 3, "qn", hold.STALL / 3): second * VDD, (5, 1, "qn", hold.STALL / 3): -first * VDD}
    _, worst = figures(CD2, held(CD2, bumps))
    assert worst["hold_pct"]["hold_pct"] == pytest.approx(6)
    assert worst["hold_qn_pct"]["hold_qn_pct"] == pytest.approx(6)
    label = CD2.walks[copy][0]
    assert worst["hold_pct"]["case"].startswith(label)
    assert worst["hold_qn_pct"]["case"].startswith(CD2.walks[7 - copy][0])


@pytest.mark.parametrize("offset, counted", [(hold.SETTLE - 1e-12, False), (hold.SETTLE + 1e-12, True),
                                             (hold.STALL - NS, True)])
def test_window_starts_a_settling_time_after_the_edge(offset, counted):
    records, _ = figures(AC2P, held(AC2P, {(0, 2, "q", offset): -0.6}))
    assert records[2]["hold_pct"] == pytest.approx(50 if counted else 0)


def test_driven_states_are_judged_too():
    records, worst = figures(AC2P, held(AC2P, {(0, 4, "q", hold.STALL / 2): 0.3}))
    assert not records[4]["held"]
    assert worst["hold_pct"]["hold_pct"] == pytest.approx(25)
    assert worst["hold_pct"]["case"] == "P falls first, step 5, A 0, P 0, Q low driven"


@pytest.mark.parametrize("name", ["v(q_1)", "v(xdut_1.qn)", "v(db_1)", "v(a_0)", "v(vdd)"])
def test_a_missing_node_fails(name):
    waves = held(C2)
    del waves.columns[name]
    with pytest.raises(BenchError):
        hold.measure(C2, waves, VDD)


@pytest.mark.parametrize("node, step, change, margin", [
    ("da", 1, 1, 0.1), ("db", 2, 1, 0.1), ("a", 2, -1, 0.5), ("b", 1, 1, 0.5),
])
@pytest.mark.parametrize("past", [False, True])
def test_inputs_off_their_level_fail_just_past_the_margin(node, step, change, margin, past):
    # Copy 0 walks 00, 10, 11, 01, 00: A high and its driver low in steps 1 and 2, B low in step 1
    step_change = change * (margin * VDD + (1e-3 if past else -1e-3))
    waves = held(C2, {(0, step, node, hold.STALL / 2): step_change})
    if past:
        with pytest.raises(BenchError, match="leaves its level"):
            hold.measure(C2, waves, VDD)
    else:
        hold.measure(C2, waves, VDD)


def test_an_input_that_never_crosses_fails():
    waves = held(C2)
    column = waves.columns["v(b_0)"]
    for index, moment in enumerate(waves.time):
        # B of copy 0 rises at step 2 but stays below half VDD until the settling time has passed
        start = hold.moments(C2.walks[0][1])[2]
        if start <= moment <= start + hold.SETTLE:
            column[index] = min(column[index], 0.4 * VDD)
    with pytest.raises(simulation.NoCrossing):
        hold.measure(C2, waves, VDD)


def test_a_supply_off_the_corner_fails():
    waves = held(C2)
    waves.columns["v(vdd)"][5] = VDD * (1 + 1.1e-6)
    with pytest.raises(BenchError, match="supply"):
        hold.measure(C2, waves, VDD)


def write(path, waves):
    names = ["time", *waves.columns]
    rows = [[moment, *(column[index] for column in waves.columns.values())] for index, moment in enumerate(waves.time)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    return names, rows


def test_a_short_garbled_or_missing_waveform_file_fails(tmp_path):
    names, rows = write(tmp_path / "good.txt", held(C2))
    hold.measure(C2, simulation.read_waves(tmp_path / "good.txt"), VDD)
    (tmp_path / "short.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row))
                                                                          for row in rows[:-3]) + "\n")
    with pytest.raises(BenchError, match="outside the run"):
        hold.measure(C2, simulation.read_waves(tmp_path / "short.txt"), VDD)
    rows[9][4] = "0.6e"
    (tmp_path / "bad.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row))
                                                                        for row in rows) + "\n")
    with pytest.raises(BenchError):
        simulation.read_waves(tmp_path / "bad.txt")
    with pytest.raises(BenchError, match="no waveform file"):
        simulation.read_waves(tmp_path / "absent.txt")


# COMMAND LINE

@pytest.mark.parametrize("arguments", [[], ["gu_dcvsl_xor2"], ["gu_c2_x1", "gu_cd2_x1"], ["gu_c2_x1"]])
def test_main_fails_outside_signoff_or_on_a_wrong_cell(monkeypatch, capsys, arguments):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert hold.main(arguments) == 1
    assert capsys.readouterr().out == ""


# AGAINST A SECOND SIMULATION
# These run on the schematic with the kit's own inverter, since extraction comes later in CI.

@pytest.fixture
def ff_hot(tmp_path, monkeypatch):
    """A function that sets up a folder as signoff sets up a command bench, at ff 1.32 V 125 C."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    monkeypatch.setenv("PDK", "ihp-sg13g2")

    def make(name, netlist):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "header.spice").write_text(f".lib {models}/models/cornerMOSlv.lib mos_ff\n"
                                             ".option seed=1\n.temp 125\n.param vdd=1.32\n")
        (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "\nset num_threads=1\n")
        (folder / "cells.spice").write_text(netlist)
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
        return simulation.Point(folder, folder / "cells.spice", folder / "header.spice", 1.32, "ff")

    return make


def test_keeper_holds_q_and_a_keeper_less_twin_agrees_with_a_second_simulation(ff_hot):
    schematic = schematic_netlist("gu_c2_x1")
    full = hold.run(C2, ff_hot("full", schematic + kit_inverter()))
    assert max(record["hold_pct"] for record in full) < 1

    twin = simulation.cut_feedback(schematic, "gu_c2_x1", {"Q": "qn"})
    point = ff_hot("twin", twin + kit_inverter())
    records = {record["case"]: record for record in hold.run(C2, point)}
    bench = records["A first, step 4, A 0, B 1, Q high on its keeper"]
    assert bench["hold_pct"] > 10

    text = (CASES / "c2_hold_twin.sp").read_text().replace("@HEADER@", str(point.header))
    (point.folder / "second.sp").write_text(text.replace("@NETLIST@", str(point.netlist)))
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=point.folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    simulation.check_log(done.stdout + done.stderr, done.returncode)
    second = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    assert bench["hold_pct"] == pytest.approx(100 * (1 - second["q_low"] / 1.32), abs=0.5)
    assert bench["hold_qn_pct"] == pytest.approx(100 * second["qn_high"] / 1.32, abs=0.5)
