import json
from pathlib import Path

import numpy as np
import pytest

from gudrel import liberty
from gudrel.char import constraint, groups, measure, runner, simulate, spec, writer
from gudrel.char.groups import RecordError
from gudrel.char.measure import MeasureError
from gudrel.char.runner import CharacterisationError
from gudrel.char.simulate import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
FAKE = CASES / "fake_ngspice"
NETLIST = CASES / "gu_c2_x1.spice"
NS = 1e-9
PS = 1e-12
PJ = 1e-12
VDD = 1.2
HAIR = 1e-9


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit folder that holds only what deck and Session look for, so no real ngspice or models are needed."""
    folder = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "models" / "cornerMOSlv.lib").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return folder


# WAVEFORM FILES
GOOD_WAVES = ["time v(q) i(vvdd)", "0 0 0", "1e-9 0.6 -1e-6", "2e-9 1.2 -2e-6", "3e-9 1.2 0"]


def waves_file(tmp_path, lines):
    path = tmp_path / "point_0_0.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_read_waves_reads_named_columns(tmp_path):
    waves = measure.read_waves(waves_file(tmp_path, GOOD_WAVES))
    assert list(waves) == ["time", "v(q)", "i(vvdd)"]
    assert waves["v(q)"].tolist() == [0, 0.6, 1.2, 1.2]


def test_read_waves_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_waves(tmp_path / "point_0_0.txt")


BAD_WAVES = {
    "empty": [],
    "two rows": GOOD_WAVES[:3],
    "row cut short": GOOD_WAVES[:4] + ["3e-9 1.2"],
    "field is no number": GOOD_WAVES[:3] + ["2e-9 1.2x -2e-6", GOOD_WAVES[4]],
    "field is nan": GOOD_WAVES[:3] + ["2e-9 nan -2e-6", GOOD_WAVES[4]],
    "no header": GOOD_WAVES[1:] + ["4e-9 1.2 0"],
    "header without time": ["v(q) time i(vvdd)"] + GOOD_WAVES[1:],
    "time goes back": [GOOD_WAVES[0], GOOD_WAVES[1], GOOD_WAVES[3], GOOD_WAVES[2], GOOD_WAVES[4]],
    "time repeats": GOOD_WAVES[:3] + ["1e-9 0.7 -1e-6", GOOD_WAVES[4]],
}


@pytest.mark.parametrize("lines", BAD_WAVES.values(), ids=BAD_WAVES.keys())
def test_read_waves_fails_on_a_garbled_file(tmp_path, lines):
    with pytest.raises(MeasureError):
        measure.read_waves(waves_file(tmp_path, lines))


# EDGES
def edges():
    """A rise from 1 to 2 ns and a fall from 3 to 3.5 ns, sampled every 70 ps and at every corner."""
    corners = [(0, 0), (1 * NS, 0), (2 * NS, VDD), (3 * NS, VDD), (3.5 * NS, 0), (6 * NS, 0)]
    time = np.union1d(np.arange(0, 6 * NS, 70 * PS), [moment for moment, _ in corners])
    return time, np.interp(time, *zip(*corners))


def test_transition_gives_middle_and_slew_of_a_rise():
    time, values = edges()
    middle, slew = measure.transition(time, values, VDD, "rise", 0.5 * NS, 2.5 * NS)
    assert middle == pytest.approx(1.5 * NS, abs=1e-6 * PS)
    assert slew == pytest.approx(0.6 * NS, abs=1e-6 * PS)


def test_transition_gives_middle_and_slew_of_a_fall():
    time, values = edges()
    middle, slew = measure.transition(time, values, VDD, "fall", 2.5 * NS, 5 * NS)
    assert middle == pytest.approx(3.25 * NS, abs=1e-6 * PS)
    assert slew == pytest.approx(0.3 * NS, abs=1e-6 * PS)


def test_crossing_fails_outside_its_window():
    time, values = edges()
    assert measure.crossing(time, values, 0.6, "rise", 0, 6 * NS) == pytest.approx(1.5 * NS, abs=1e-6 * PS)
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing(time, values, 0.6, "rise", 1.6 * NS, 6 * NS)


# The rise reaches 90% of VDD at 1.9 ns and the fall 10% at 3.45 ns.
@pytest.mark.parametrize("direction, start, settled", [("rise", 0.5 * NS, 1.9 * NS), ("fall", 2.5 * NS, 3.45 * NS)])
def test_transition_needs_the_edge_settled_by_the_window_end(direction, start, settled):
    time, values = edges()
    with pytest.raises(MeasureError, match="has not settled"):
        measure.transition(time, values, VDD, direction, start, settled - 1 * PS)
    measure.transition(time, values, VDD, direction, start, settled + 1 * PS)


def test_supply_energy_of_a_constant_current_pulse():
    # 2 mA drawn for 3 ns (1 ps ramps) over a leakage of 1 uA, at 1.2 V: 7.2 pJ once the leakage is taken off.
    pulse = [(0, 0), (2 * NS, 0), (2.001 * NS, -2e-3), (5 * NS, -2e-3), (5.001 * NS, 0), (10 * NS, 0)]
    time = np.union1d(np.linspace(0, 10 * NS, 101), [moment for moment, _ in pulse])
    current = np.interp(time, *zip(*pulse)) - 1e-6
    assert measure.supply_energy(time, current, VDD, 0, 10 * NS) / PJ == pytest.approx(7.2, rel=1e-9)
    assert measure.supply_energy(time, -current, VDD, 0, 10 * NS) / PJ == pytest.approx(-7.2, rel=1e-9)


# RECORDS
POINTS = [(0, 0), (0, 1), (1, 0)]


def record(point, **changes):
    found = {"group": "b_last", "point": list(point), "status": "ok",
             "arcs": {"B>Q>rise": {"delay": 0.031, "slew": 0.012, "energy": 0.0021}},
             "charges": {"B:rise": [0.0012], "B:fall": [0.0011]}}
    found.update(changes)
    return json.dumps(found)


def with_delay(value):
    return record((0, 1), arcs={"B>Q>rise": {"delay": value, "slew": 0.012, "energy": 0.0021}})


GOOD_RECORDS = [record(point) for point in POINTS]


def records_file(tmp_path, lines):
    path = tmp_path / "records.jsonl"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_read_records_passes_a_good_file(tmp_path):
    found = groups.read_records(records_file(tmp_path, GOOD_RECORDS), POINTS)
    assert sorted(found) == POINTS
    assert found[(0, 1)]["arcs"]["B>Q>rise"]["delay"] == 0.031


def test_read_records_fails_on_a_missing_file(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        groups.read_records(tmp_path / "records.jsonl", POINTS)


BAD_RECORDS = {
    "empty file": [],
    "garbled line": [GOOD_RECORDS[0], GOOD_RECORDS[1][:40], GOOD_RECORDS[2]],
    "blank line": [GOOD_RECORDS[0], "", GOOD_RECORDS[1], GOOD_RECORDS[2]],
    "status failed": [GOOD_RECORDS[0], record((0, 1), status="failed", error="no rise"), GOOD_RECORDS[2]],
    "string": [GOOD_RECORDS[0], with_delay("0.031"), GOOD_RECORDS[2]],
    "nan": [GOOD_RECORDS[0], with_delay(float("nan")), GOOD_RECORDS[2]],
    "inf": [GOOD_RECORDS[0], with_delay(float("inf")), GOOD_RECORDS[2]],
    "bool": [GOOD_RECORDS[0], with_delay(True), GOOD_RECORDS[2]],
    "null in a list": [GOOD_RECORDS[0], record((0, 1), charges={"B:rise": [0.0012, None]}), GOOD_RECORDS[2]],
    "missing point": GOOD_RECORDS[:2],
    "duplicated point": GOOD_RECORDS + [GOOD_RECORDS[1]],
    "unknown point": GOOD_RECORDS + [record((4, 4))],
}


@pytest.mark.parametrize("lines", BAD_RECORDS.values(), ids=BAD_RECORDS.keys())
def test_read_records_fails_on_a_bad_file(tmp_path, lines):
    with pytest.raises(RecordError):
        groups.read_records(records_file(tmp_path, lines), POINTS)


def test_read_records_fails_on_a_record_without_figures(tmp_path):
    bare = json.dumps({"group": "b_last", "point": [0, 1], "status": "ok"})
    with pytest.raises(RecordError, match="has no arcs"):
        groups.read_records(records_file(tmp_path, [GOOD_RECORDS[0], bare, GOOD_RECORDS[2]]), POINTS,
                            ("arcs", "charges"))


def test_read_records_fails_on_a_point_that_is_no_list(tmp_path):
    with pytest.raises(RecordError):
        bad = json.loads(record((0, 1)))
        bad["point"] = 7
        groups.read_records(records_file(tmp_path, [GOOD_RECORDS[0], json.dumps(bad), GOOD_RECORDS[2]]), POINTS)


# CONSTRAINT CRITERION
REFERENCE = (50 * PS, 0.02)                                  # falling rail's delay, glitch as a share of VDD
LATE = REFERENCE[0] * (1 + spec.PUSHOUT_LIMIT)
HIGH = REFERENCE[1] + spec.GLITCH_MARGIN
INSIDE = [(LATE * (1 - HAIR), REFERENCE[1]), (REFERENCE[0], HIGH - HAIR), (LATE * (1 - HAIR), HIGH - HAIR)]
PAST = [(LATE * (1 + HAIR), REFERENCE[1]), (REFERENCE[0], HIGH + HAIR)]


@pytest.mark.parametrize("trial", INSIDE)
def test_passes_just_inside_the_limits(trial):
    assert constraint.passes([trial], [REFERENCE])


@pytest.mark.parametrize("trial", PAST)
def test_fails_just_past_a_limit(trial):
    assert not constraint.passes([trial], [REFERENCE])


@pytest.mark.parametrize("bad", PAST)
def test_one_failing_case_fails_the_trial_in_either_order(bad):
    good = INSIDE[0]
    assert constraint.passes([good, good], [REFERENCE, REFERENCE])
    assert not constraint.passes([good, bad], [REFERENCE, REFERENCE])
    assert not constraint.passes([bad, good], [REFERENCE, REFERENCE])


def test_each_case_is_judged_against_its_own_reference():
    fast, slow = (40 * PS, 0.02), (80 * PS, 0.02)
    assert constraint.passes([fast, slow], [fast, slow])
    assert not constraint.passes([fast, slow], [slow, fast])


@pytest.mark.parametrize("trials, references", [([REFERENCE], [REFERENCE, REFERENCE]),
                                                ([REFERENCE, REFERENCE], [REFERENCE]), ([], [])])
def test_passes_refuses_mismatched_counts(trials, references):
    with pytest.raises(MeasureError):
        constraint.passes(trials, references)


@pytest.mark.parametrize("trial", [(float("nan"), REFERENCE[1]), (REFERENCE[0], float("nan"))])
def test_a_trial_that_is_no_number_does_not_pass(trial):
    try:
        verdict = constraint.passes([trial], [REFERENCE])
    except MeasureError:
        verdict = False
    assert verdict is False


# CONSTRAINT SEARCH
FLOOR, CEILING, RESOLUTION = spec.CONSTRAINT_FLOOR_NS, spec.CONSTRAINT_REFERENCE_NS, spec.RESOLUTION_NS
MOST_PROBES = 1 + 2 * constraint.SEED_WIDENINGS + constraint.STEP_LIMIT


class Step:
    """A probe that passes from a boundary up, and keeps every offset it was asked for."""

    def __init__(self, boundary):
        self.boundary, self.offsets = boundary, []

    def __call__(self, offset):
        self.offsets.append(offset)
        return offset >= self.boundary


# Seeds near the boundary, half a ns off, and the extremes that constraint.predict can give.
SEEDS = {"none": None, "below": -0.004, "at": 0.0, "above": 0.004, "far below": -0.5, "far above": 0.5,
         "least": FLOOR + FLOOR - CEILING, "most": CEILING + CEILING - FLOOR}


@pytest.mark.parametrize("seed", SEEDS.values(), ids=SEEDS.keys())
@pytest.mark.parametrize("boundary", [-0.2876, -0.05, 0.0, 0.4567, 1.3021, 1.9973])
def test_search_lands_within_resolution_above_the_boundary(boundary, seed):
    probe = Step(boundary)
    if seed is not None and seed not in (SEEDS["least"], SEEDS["most"]):
        seed += boundary
    value, bound = constraint.search(probe, seed)
    assert boundary <= value <= boundary + RESOLUTION
    assert not bound
    assert len(probe.offsets) <= MOST_PROBES


PASSING_SEEDS = {"none": None, "floor": FLOOR, "zero": 0.0, "one": 1.0, "ceiling": CEILING, "most": SEEDS["most"]}
@pytest.mark.parametrize("seed", list(PASSING_SEEDS.values()) + [-1.0, SEEDS["least"]],
                         ids=list(PASSING_SEEDS) + ["below floor", "least"])
def test_search_gives_the_floor_when_the_floor_passes(seed):
    probe = Step(-0.5)
    assert constraint.search(probe, seed) == (FLOOR, True)
    assert FLOOR <= min(probe.offsets) and max(probe.offsets) <= CEILING


@pytest.mark.parametrize("seed", [None, 0.0, 1.0])
def test_search_gives_the_floor_for_a_probe_that_always_passes(seed):
    assert constraint.search(lambda offset: True, seed) == (FLOOR, True)


@pytest.mark.parametrize("seed", [None, 0.5, 1.995, SEEDS["most"]])
def test_search_fails_when_no_offset_passes(seed):
    with pytest.raises(MeasureError):
        constraint.search(lambda offset: False, seed)


def test_search_is_limited_by_the_count_of_probes(monkeypatch):
    probe = Step(0.4567)
    constraint.search(probe)
    assert len(probe.offsets) <= 1 + constraint.STEP_LIMIT

    monkeypatch.setattr(constraint, "STEP_LIMIT", 3)
    probe = Step(0.4567)
    with pytest.raises(MeasureError, match="bisection left"):
        constraint.search(probe)
    assert len(probe.offsets) == 1 + 3


# WORST-CASE PICKS
def test_slowest_picks_the_greatest_delay_in_either_order():
    early = ("a_last", {"delay": 0.041, "slew": 0.020, "energy": 0.003})
    late = ("b_last", {"delay": 0.043, "slew": 0.010, "energy": 0.002})
    assert runner.slowest([early, late]) == late
    assert runner.slowest([late, early]) == late


@pytest.mark.parametrize("values", [[0.1, 0.3], [-0.2, -0.1], [0.1, 0.3, 0.2]])
def test_greatest_in_either_order(values):
    assert runner.greatest(values) == max(values)
    assert runner.greatest(values[::-1]) == max(values)


@pytest.mark.parametrize("pick", [runner.slowest, runner.greatest])
def test_picks_refuse_empty_input(pick):
    with pytest.raises(CharacterisationError):
        pick([])


# SESSIONS
def shut(session):
    session.process.kill()
    session.process.wait()
    for stream in (session.process.stdin, session.process.stdout):
        try:
            stream.close()
        except OSError:
            pass
    session.log.close()


def open_session(folder, monkeypatch, mode):
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    return simulate.Session(folder, "* test deck\nvvdd vdd 0 1.2\n.end\n", program=str(FAKE))


def test_session_with_a_sound_fake(kit, tmp_path, monkeypatch):
    session = open_session(tmp_path / "run", monkeypatch, "")
    assert session.send(["echo one", "echo two"]) == ["one", "two"]
    session.close()
    assert session.process.returncode == 0


def test_session_close_releases_the_pipes(kit, tmp_path, monkeypatch):
    session = open_session(tmp_path / "run", monkeypatch, "")
    session.close()
    assert session.process.stdin.closed and session.process.stdout.closed


@pytest.mark.parametrize("mode, message", [("error", "circuit not parsed"), ("exit", "ended"),
                                           ("garbage", "ended")])
def test_session_fault_raises(kit, tmp_path, monkeypatch, mode, message):
    session = open_session(tmp_path / "run", monkeypatch, mode)
    try:
        with pytest.raises(SimulationError, match=message):
            session.send(["tran 0.01n 1n 0 0.04n"])
    finally:
        shut(session)


def test_session_without_ngspice(kit, tmp_path):
    with pytest.raises(SimulationError, match="not installed"):
        simulate.Session(tmp_path / "run", "* test deck\n.end\n", program=str(tmp_path / "nothing"))


def test_schedule_refuses_a_measured_step_that_moves_two_pins():
    start = spec.levels(("A", "B"))
    rise = (spec.Arc("B", "Q", "rise"),)
    edges, stop = simulate.schedule(spec.Vector("one", start, (spec.Step({"A": 1}), spec.Step({"B": 1}, rise))),
                                    0.08, 0.012)
    assert [edge.pin for edge in edges] == ["A", "B"] and stop > edges[-1].window[0]
    for step in (spec.Step({"A": 1, "B": 1}, rise), spec.Step({"A": 1}, rise)):
        with pytest.raises(SimulationError, match="exactly"):
            simulate.schedule(spec.Vector("two", start, (step,)), 0.08, 0.012)


# LIBERTY WRITER
def test_area_reads_the_lef_size(tmp_path):
    lef = ROOT / "lef" / "gu_c2_x1.lef"
    assert writer.area(lef) == pytest.approx(4.32 * 3.78)

    text = lef.read_text()
    assert "SIZE 4.32 BY 3.78 ;" in text
    unsized = tmp_path / "gu_c2_x1.lef"
    unsized.write_text(text.replace("SIZE 4.32 BY 3.78 ;", ""))
    with pytest.raises(ValueError, match="no SIZE"):
        writer.area(unsized)


def test_delay_table_round_trips_through_the_liberty_reader():
    cell = spec.cell("gu_c2_x1")
    arcs = {}
    for number, arc in enumerate(cell.arcs()):
        arcs[arc] = [[{"delay": 0.0123456789 * (1 + number) + 0.0104 * row + 0.00137 * column,
                       "slew": 0.00876543 + 0.01 * row, "energy": -0.000123456 + 0.001 * column}
                      for column in range(len(spec.LOADS))] for row in range(len(spec.SLEWS))]
    figures = {"arcs": arcs, "capacitance": {pin: (0.00123456, 0.00134567) for pin in cell.inputs},
               "leakage": [(state.when, 12.3456789) for state in cell.leakage], "constraints": {}}
    text = writer.library(spec.CORNERS["typ"], [(cell, figures, writer.area(ROOT / "lef" / "gu_c2_x1.lef"))])

    library = liberty.parse(text)
    timing = [group for group in library.child("cell", "gu_c2_x1").child("pin", "Q").children("timing")
              if group.value("related_pin") == "B"]
    assert len(timing) == 1
    table = timing[0].child("cell_rise").table
    assert table.indices == [list(spec.SLEWS), list(spec.LOADS)]
    written = [point["delay"] for row in arcs[spec.Arc("B", "Q", "rise")] for point in row]
    assert table.flat() == [float(writer.number(value)) for value in written]
    assert table.flat() == pytest.approx(written, rel=1e-5)


# RECORD CHECK WITH A FAKE NGSPICE
def run_fake(tmp_path, monkeypatch, mode):
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    cell = spec.cell("gu_c2_x1")
    vector = cell.vectors[0]
    folder = tmp_path / vector.name
    groups.run_vector(cell, spec.CORNERS["typ"], NETLIST, vector, folder, program=str(FAKE))
    return folder / "records.jsonl"


def test_fake_grid_passes_the_record_check(kit, tmp_path, monkeypatch):
    found = groups.read_records(run_fake(tmp_path, monkeypatch, ""), groups.grid_points())
    figures = found[(2, 2)]["arcs"]["B>Q>rise"]
    assert figures["delay"] == pytest.approx(0.030, abs=1e-6)
    assert figures["slew"] == pytest.approx(spec.SLEWS[2], abs=1e-6)


def test_missing_column_fails_the_run(kit, tmp_path, monkeypatch):
    # runner.run gathers whatever a job raises and then checks its records, and so does this test.
    try:
        run_fake(tmp_path, monkeypatch, "drop=v(q)")
    except Exception:
        pass
    with pytest.raises(RecordError):
        groups.read_records(tmp_path / "b_last" / "records.jsonl", groups.grid_points())


def test_missing_column_is_charged_to_its_point(kit, tmp_path, monkeypatch):
    path = run_fake(tmp_path, monkeypatch, "drop=v(q)")
    with pytest.raises(RecordError, match=r"v\(q\)"):
        groups.read_records(path, groups.grid_points())
