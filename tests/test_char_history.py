from pathlib import Path

import pytest

from gudrel.char import constraint, simulate, spec
from gudrel.char.measure import MeasureError
from gudrel.char.simulate import SimulationError

ROOT = Path(__file__).resolve().parents[1]
RESOLUTION = spec.RESOLUTION_NS


# HISTORIES
def final_levels(history):
    levels = dict(history.start)
    for step in history.steps:
        levels.update(step.levels)
    return levels


def test_every_dynamic_constraint_has_eight_histories_with_and_without_a_stall():
    for name in ("gu_dcvsl_xor2", "gu_tgedcvsl_xor2"):
        for item in spec.cell(name).constraints:
            starts = {(case.history.name, case.stall) for case in item.cases}
            assert len(item.cases) == len(starts) == 16, f"{name} {item.kind} {item.pin}: {sorted(starts)}"
            assert {stall for _, stall in starts} == {0.0, spec.HISTORY_STALL_NS}


def test_setup_history_of_a_returns_its_own_pair_first_after_the_opposite_code():
    item = next(item for item in spec.cell("gu_tgedcvsl_xor2").constraints if (item.kind, item.pin) == ("setup", "A"))
    case = next(case for case in item.cases if case.history.name == "after_a_n_b_own_first")
    assert case.history.start == {"PRE": 0, "A": 0, "A_N": 1, "B": 1, "B_N": 0}
    assert [step.levels for step in case.history.steps] == [{"PRE": 1}, {"A_N": 0}, {"B": 0}, {"PRE": 0}, {"B": 1}]
    assert (case.rail, case.stay) == ("Y", "Y_N")


def test_setup_history_of_a_returns_the_other_pair_first_after_the_same_code():
    item = next(item for item in spec.cell("gu_tgedcvsl_xor2").constraints if (item.kind, item.pin) == ("setup", "A"))
    case = next(case for case in item.cases if case.history.name == "after_a_b_n_other_first")
    assert case.history.start == {"PRE": 0, "A": 1, "A_N": 0, "B": 0, "B_N": 1}
    assert [step.levels for step in case.history.steps] == [{"PRE": 1}, {"B_N": 0}, {"A": 0}, {"PRE": 0}, {"B_N": 1}]
    assert (case.rail, case.stay) == ("Y_N", "Y")


def test_a_hold_history_ends_with_the_whole_code_and_a_setup_history_without_the_pin():
    for item in spec.cell("gu_tgedcvsl_xor2").constraints:
        for case in item.cases:
            assert final_levels(case.history) == constraint.start_levels(item, case)
            if item.kind == "hold":
                assert final_levels(case.history)[item.pin] == 1
            else:
                assert final_levels(case.history)[item.pin] == final_levels(case.history)[spec.partner(item.pin)] == 0


def test_every_history_evaluates_a_valid_code_and_returns_it_to_spacer():
    for item in spec.cell("gu_dcvsl_xor2").constraints:
        for case in item.cases:
            start = case.history.start
            assert start["PRE"] == 0
            assert sum(start[name] for name in ("A", "A_N")) == 1 and sum(start[name] for name in ("B", "B_N")) == 1
            levels = dict(start)
            for step in case.history.steps[:4]:
                levels.update(step.levels)
            assert levels == {name: 0 for name in start}


# INNER NETS
SUBCKT = """* stand-in
.subckt cell A Y VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.4u
+ l=0.13u
X1 Y n1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
C0 n2 VSS 1f
M3 Y n2 VSS VSS nmos
.ends
.subckt other A Y VDD VSS
X0 hidden A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
"""


def test_inner_nodes_lists_every_net_that_is_no_port(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SUBCKT)
    assert simulate.inner_nodes(netlist, "cell") == ["n1", "n2"]


@pytest.mark.parametrize("cell", ["gu_dcvsl_xor2", "gu_tgedcvsl_xor2"])
def test_inner_nodes_of_the_extraction_are_the_schematic_nets(cell):
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert extracted.is_file(), f"{extracted} is missing; run make extract"
    schematic = simulate.inner_nodes(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    assert sorted(simulate.inner_nodes(extracted, cell)) == sorted(schematic) and "foot" in schematic


@pytest.mark.parametrize("text, message", [
    (SUBCKT.replace(".subckt cell", ".subckt elsewhere"), "0 definitions"),
    (SUBCKT + ".subckt cell A\n.ends\n", "2 definitions"),
    (SUBCKT.replace("C0 n2", "Q0 n2"), "no nets known"),
    (SUBCKT.split(".ends")[0], "no .ends"),
])
def test_inner_nodes_fails_on_a_garbled_netlist(tmp_path, text, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(SimulationError, match=message):
        simulate.inner_nodes(netlist, "cell")


# SEARCH OVER INSTANCES
class Instances:
    """Instances that hold from their own boundary up, and every (instance, offset) that was run."""

    def __init__(self, boundaries):
        self.boundaries, self.runs = boundaries, []

    def __call__(self, index, offset):
        self.runs.append((index, offset))
        return offset >= self.boundaries[index]


def everyone(boundaries, seed):
    return constraint.search(lambda offset: all(offset >= boundary for boundary in boundaries), seed)


@pytest.mark.parametrize("boundaries", [[0.05, 0.31], [0.31, 0.05], [0.05, -0.1, 0.2, 0.31, 0.0, 0.1, 0.12, 0.3]])
@pytest.mark.parametrize("first", [[0], [1]])
@pytest.mark.parametrize("seed", [None, 0.1, 0.3])
def test_growing_set_lands_within_resolution_of_the_latest_instance(boundaries, first, seed):
    holds = Instances(boundaries)
    value, bound, binding = constraint.least_for_all(holds, len(boundaries), first, seed)
    latest = max(boundaries)
    assert latest <= value <= latest + RESOLUTION and not bound
    assert all(holds(index, value) for index in range(len(boundaries)))
    assert binding == [boundaries.index(latest)]


def test_growing_set_runs_fewer_instances_than_a_search_over_all():
    boundaries = [0.05, -0.1, 0.2, 0.31, 0.0, 0.1, 0.12, 0.3]
    holds = Instances(boundaries)
    constraint.least_for_all(holds, len(boundaries), [3], 0.3)
    probes = []
    everyone_probe = lambda offset: probes.append(offset) or all(offset >= boundary for boundary in boundaries)
    constraint.search(everyone_probe, 0.3)
    assert len(holds.runs) < len(probes) * len(boundaries)


@pytest.mark.parametrize("boundaries", [[-0.5, -0.4], [-0.4, -0.5]])
def test_growing_set_gives_the_floor_when_every_instance_holds_there(boundaries):
    assert constraint.least_for_all(Instances(boundaries), 2, [0], None)[:2] == (spec.CONSTRAINT_FLOOR_NS, True)


def test_growing_set_fails_when_an_instance_never_holds():
    with pytest.raises(MeasureError):
        constraint.least_for_all(Instances([0.1, 5.0]), 2, [0], None)


@pytest.mark.parametrize("first", [[], [2], [-1]])
def test_growing_set_refuses_unknown_instances(first):
    with pytest.raises(MeasureError):
        constraint.least_for_all(Instances([0.1, 0.2]), 2, first, None)


def test_search_above_a_known_failing_floor():
    value, bound = constraint.search(lambda offset: offset >= 0.2, 0.15, floor=0.15)
    assert 0.2 <= value <= 0.2 + RESOLUTION and not bound


def test_growing_set_agrees_with_a_search_over_every_instance():
    boundaries = [0.05, 0.31, 0.2]
    value = constraint.least_for_all(Instances(boundaries), 3, [0], None)[0]
    reference = everyone(boundaries, None)[0]
    assert abs(value - reference) <= RESOLUTION
