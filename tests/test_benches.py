import math
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

from benches import charge_sharing, contention, simulation
from benches.simulation import NS, BenchError, NoCrossing, Waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 1.2

XOR_FEEDBACK = {"MWP1": "VDD", "MWN1": "VSS", "MWP2": "VDD", "MWN2": "VSS"}
C2_KEEPER = {"MPK": "VDD", "MNK": "VSS"}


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
    assert len(unchanged) == len(simulation.logical_lines(text)) - 2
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


def test_charge_sharing_covers_every_late_transition_in_every_order():
    plan = charge_sharing.cycles()
    steps = {(plan[index - 1][0], code, order) for index, (code, order) in enumerate(plan) if index}
    codes = [(a, b) for a in (0, 1) for b in (0, 1)]
    assert steps == {(old, new, order) for old in codes for new in codes for order in charge_sharing.ORDERS}
    assert len(plan) == 1 + 16 * len(charge_sharing.ORDERS)
    assert ((1, 1), (0, 0), "together") in steps


def edges_of(line):
    """(time, level) pairs of a PWL source line."""
    words = re.search(r"PWL\((.*)\)", line)[1].split()
    return [(float(words[k][:-1]) * NS, words[k + 1]) for k in range(0, len(words), 2)]


def test_charge_sharing_data_arrive_after_pre_in_the_stated_order():
    plan = charge_sharing.cycles(orders=["together", "A first", "B first"])
    sources = {line.split()[1]: edges_of(line) for line in charge_sharing.stimulus(plan)}
    for index, ((a, b), order) in enumerate(plan):
        start = index * charge_sharing.CYCLE
        pre = [moment for moment, level in sources["pre"] if start <= moment < start + charge_sharing.CYCLE]
        rise = {rail: min(moment for moment, level in sources[rail] if moment > start)
                for rail in ("a" if a else "a_n", "b" if b else "b_n")}
        a_time, b_time = rise["a" if a else "a_n"], rise["b" if b else "b_n"]
        assert min(a_time, b_time) > pre[1], index
        assert {"together": a_time == b_time, "A first": a_time < b_time, "B first": b_time < a_time}[order]


# CHARGE SHARING MEASUREMENT

def rails(plan, dips, glitches, fallen=0.0):
    """Waveforms of every load: in cycle k the staying rail dips by dips[k] and its inverter rises by
    glitches[k] (shares of VDD); the other rail falls to fallen."""
    times = [0.0]
    columns = {"v(vdd)": [VDD]}
    for load in charge_sharing.LOADS:
        for rail in ("y", "yn"):
            columns[f"v({rail}_{load})"], columns[f"v({rail}_{load}_inv)"] = [VDD], [0.0]
    for index, ((a, b), _) in enumerate(plan):
        start = index * charge_sharing.CYCLE
        for offset in (1.0, 1.2, 1.4, 2.0, 3.5):
            times.append(start + offset * NS)
            evaluating = 1.2 <= offset <= 2.0 and index > 0
            falls = "yn" if a ^ b else "y"
            columns["v(vdd)"].append(VDD)
            for load in charge_sharing.LOADS:
                for rail in ("y", "yn"):
                    if not evaluating:
                        level, output = VDD, 0.0
                    elif rail == falls:
                        level, output = fallen * VDD, VDD
                    else:
                        dip = dips[index] if offset == 1.4 else 0.0
                        level, output = VDD * (1 - dip), VDD * (glitches[index] if offset == 1.4 else 0.0)
                    columns[f"v({rail}_{load})"].append(level)
                    columns[f"v({rail}_{load}_inv)"].append(output)
    return Waves(times, columns)


PLAN = [((0, 0), "together"), ((1, 1), "together"), ((0, 0), "B first")]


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


# AGAINST A SECOND SIMULATION
# The bench runs on the schematic with the kit's inverter here, since extraction comes later in CI.

def kit_inverter():
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return re.search(r"(?ms)^\.subckt sg13g2_inv_1 .*?^\.ends", library.read_text())[0] + "\n"


def schematic_netlist(cell, keeper_cut=None):
    """The CDL as an ngspice subcircuit; keeper_cut names devices whose gates go to a supply."""
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "M":
            if keeper_cut and words[0] in keeper_cut:
                words[2] = keeper_cut[words[0]]
            words[0] = "X" + words[0]
        if keeper_cut and words and words[0] == ".SUBCKT":
            words[1] += "_twin"
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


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
