import dataclasses
import os
import re
import shutil
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gudrel import liberty
from gudrel.char import constraint, spec

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "crosscheck"
EXTRACTED = REPO / "build" / "extracted"
TYP = "gudrel_typ_1p20V_25C.lib"
VDD = 1.2
SLEW_SHARE = 0.6                  # a straight ramp's 20 to 80% time over its whole length
WORKERS = 4

# SETUP CRITERION
# The library's comment must state exactly these figures and the 1 fF load that setup.sp puts on each rail.
CRITERION = ("sg13g2_inv_1 and 1 fF", "within 5% of VDD", "2 ns of setup", "no more than 10% slower")
REFERENCE_SETUP_NS = 2.0
PUSHOUT = 0.10
GLITCH_MARGIN = 0.05
SETTLE_NS = 0.6                   # after the last edge, for the falling rail to reach 10% of VDD


# LIBRARY
def library_path():
    folder = REPO / "lib" if (REPO / "lib").is_dir() else REPO / "build" / "lib"
    path = folder / TYP
    assert path.is_file(), f"{path} is missing; run the characteriser first"
    return path


@pytest.fixture(scope="module")
def typ():
    return liberty.read(library_path())


def at(table, first, second):
    """Entry of a two-index table at exactly these index values."""
    assert len(table.indices) == 2, "a two-index table is expected"
    rows, columns = table.indices
    assert first in rows and second in columns, f"({first}, {second}) is no grid point of {rows} x {columns}"
    return table.entry((rows.index(first), columns.index(second)))


def timing(library, cell, pin, related, kind="combinational"):
    found = [group for group in library.child("cell", cell).child("pin", pin).children("timing")
             if group.value("related_pin") == related and group.value("timing_type", "combinational") == kind]
    assert len(found) == 1, f"{cell} {pin}: {len(found)} {kind} arcs from {related}"
    return found[0]


def internal_power(library, cell, pin, related):
    found = [group for group in library.child("cell", cell).child("pin", pin).children("internal_power")
             if group.value("related_pin") == related]
    assert len(found) == 1, f"{cell} {pin}: {len(found)} internal_power groups from {related}"
    return found[0]


def leakage(library, cell, when):
    found = [group for group in library.child("cell", cell).children("leakage_power") if group.value("when") == when]
    assert len(found) == 1, f"{cell}: {len(found)} leakage_power groups for {when}"
    return float(found[0].value("value"))


# SIMULATION
def spiceinit():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert path.is_file(), f"{path} is missing"
    return path.read_text() + "\nset num_threads=1\n"


def simulate(deck, folder, **values):
    """Runs a deck of tests/cases/crosscheck with its placeholders filled; returns every printed `name = number`."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    # The transient runs 10 ps past stop, because a find at its very last point is out of interval.
    if "stop" in values:
        values["end"] = f"{float(values['stop']) + 0.01:.5f}"

    # $PDK_ROOT is left for ngspice to expand, so only braced placeholders are ours.
    text = string.Template((CASES / deck).read_text()).safe_substitute(extracted=EXTRACTED, **values)
    assert "${" not in text, f"{deck}: a placeholder is left unfilled"
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        assert Path(name).is_file(), f"{name} is missing; run make extract"
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    assert result.returncode == 0, f"ngspice failed on {deck}: {output[-600:]}"
    assert not re.search(r"(?im)^\s*error|singular matrix|timestep too small", output), \
        f"ngspice reported an error on {deck}; see {folder / 'deck.log'}"
    return {name.lower(): float(value)
            for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", output)}


def wanted(figures, *names):
    missing = [name for name in names if name not in figures]
    assert not missing, f"no result for {', '.join(missing)}"
    return [figures[name] for name in names]


def ramp(slew):
    return slew / SLEW_SHARE


def settle(load):
    """Step length after an arc's ramp, as the characteriser gives it: 0.6 ns plus 0.05 ns per fF."""
    return 0.6 + 0.05 * load * 1e3


# SETUP OF A DATA PIN TO PRE RISING
def rails(code):
    """(falling, staying) rails of an XOR2 code: Y falls on equal bits, Y_N on unequal ones."""
    equal = (code[0] == "A") == (code[1] == "B")
    return ("y", "y_n") if equal else ("y_n", "y")


def codes_with(pin):
    return [code for code in (("A", "B"), ("A", "B_N"), ("A_N", "B"), ("A_N", "B_N")) if pin in code]


# A previous token 11 or 10 is evaluated and returns to spacer, one pair first, before the trial's code
# arrives. Its edges take 50 ps, and the trial's window opens at WINDOW_NS.
HISTORY_RAMP_NS = 0.05 / SLEW_SHARE
HISTORY_NS = {"pre_rise": 0.5, "first": 1.5, "second": 2.0, "pre_fall": 2.5, "other_arrives": 3.5}
WINDOW_NS = 4.0
PRE_MIDDLE_NS = 6.5


def pair_of(pin):
    return ("A", "A_N") if pin in ("A", "A_N") else ("B", "B_N")


def flipped(code, pin):
    pair = pair_of(pin)
    return tuple(pair[1 - pair.index(name)] if name in pair else name for name in code)


def history_waves(pin, code, previous, first, offset, pre_slew, data_slew):
    """PWL points of every input: the previous code evaluated, its pairs back to spacer with first's pair
    leading, PRE low, the other pair at its new code, then the pin and PRE of the trial."""
    own = pair_of(pin)
    other = ("B", "B_N") if own == ("A", "A_N") else ("A", "A_N")
    leading, trailing = (own, other) if first == "own" else (other, own)
    edges = {name: [] for name in ("PRE", "A", "A_N", "B", "B_N")}
    edges["PRE"] += [(HISTORY_NS["pre_rise"], 1, HISTORY_RAMP_NS), (HISTORY_NS["pre_fall"], 0, HISTORY_RAMP_NS)]
    for pair, moment in ((leading, HISTORY_NS["first"]), (trailing, HISTORY_NS["second"])):
        edges.update({name: [(moment, 0, HISTORY_RAMP_NS)] for name in pair if name in previous})
    edges.update({name: edges[name] + [(HISTORY_NS["other_arrives"], 1, HISTORY_RAMP_NS)]
                  for name in other if name in code})
    edges["PRE"].append((PRE_MIDDLE_NS - ramp(pre_slew) / 2, 1, ramp(pre_slew)))
    edges[pin].append((PRE_MIDDLE_NS - offset - ramp(data_slew) / 2, 1, ramp(data_slew)))
    waves = {}
    for name, moves in edges.items():
        level = 1 if name in previous else 0
        points = [(0.0, level)]
        for start, target, length in sorted(moves):
            assert target != level and start > points[-1][0], f"{name}: edge at {start} ns does not follow"
            points += [(start, level), (start + length, target)]
            level = target
        waves[name] = "pwl(" + " ".join(f"{moment:.5f}n {VDD * value:g}" for moment, value in points) + ")"
    return waves


def setup_trial(cell, pin, code, offset, pre_slew, data_slew, folder, history):
    """Data pin rising offset ns ahead of PRE's 50% point after a previous token; (delay, glitch, rail end)
    or None if the rail never falls."""
    previous, first = history
    data_middle = PRE_MIDDLE_NS - offset
    assert data_middle - ramp(data_slew) / 2 > WINDOW_NS, "the data edge would fall inside the history"
    stop = max(PRE_MIDDLE_NS + ramp(pre_slew) / 2, data_middle + ramp(data_slew) / 2) + SETTLE_NS
    sources = history_waves(pin, code, previous, first, offset, pre_slew, data_slew)
    falling, staying = rails(code)
    figures = simulate("setup.sp", folder, cell=cell, rail=falling, stay=staying, stop=f"{stop:.5f}",
                       window=f"{WINDOW_NS:.5f}", **sources)
    start_level, peak, rail_end = wanted(figures, "glitch_start", "glitch_peak", "rail_end")
    if "delay" not in figures:
        return None
    return figures["delay"] * 1e9, (peak - start_level) / VDD, rail_end / VDD


def passes(trial, reference):
    if trial is None:
        return False
    delay, glitch, rail_end = trial
    return delay <= (1 + PUSHOUT) * reference[0] and glitch <= reference[1] + GLITCH_MARGIN and rail_end <= 0.1


def histories(pin, code):
    """The previous token of the same code with the other pair leaving first, which leaves a TG-EDCVSL's f
    and fn low, and the code with pin's bit inverted with the pin's pair leaving first, which leaves them
    holding the opposite code."""
    return [(code, "other"), (flipped(code, pin), "own")]


def setup_check(typ, cell, pin, pre_slew, data_slew, folder):
    comment = typ.value("comment", "")
    assert all(part in comment for part in CRITERION), f"the library states another setup criterion: {comment!r}"
    setup = at(timing(typ, cell, pin, "PRE", "setup_rising").child("rise_constraint").table, pre_slew, data_slew)
    late = setup - max(0.3 * abs(setup), 0.04)
    runs = [(code, history, offset) for code in codes_with(pin) for history in histories(pin, code)
            for offset in (REFERENCE_SETUP_NS, setup + 0.015, late)]

    def run(number):
        code, history, offset = runs[number]
        return setup_trial(cell, pin, code, offset, pre_slew, data_slew, folder / f"run_{number}", history)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, range(len(runs))))
    found = dict(zip(runs, results))
    early_pass, late_pass = [], []
    for code in codes_with(pin):
        for history in histories(pin, code):
            reference = found[(code, history, REFERENCE_SETUP_NS)]
            assert reference is not None, f"{cell} {'/'.join(code)} after {history}: the reference rail never falls"
            early_pass.append(passes(found[(code, history, setup + 0.015)], reference))
            late_pass.append(passes(found[(code, history, late)], reference))
    return setup, found, early_pass, late_pass


def test_setup_of_b_at_slow_pre_and_sharp_data_tgedcvsl(typ, tmp_path):
    setup, found, early, late = setup_check(typ, "gu_tgedcvsl_xor2", "B", 0.5, 0.01, tmp_path)
    assert all(early), f"setup {setup:.4f} ns: data 15 ps earlier fails in {found}"
    assert not all(late), f"setup {setup:.4f} ns: data {max(0.3 * abs(setup), 0.04) * 1e3:.0f} ps later passes"


def test_setup_of_a_at_the_centre_tgedcvsl(typ, tmp_path):
    setup, found, early, late = setup_check(typ, "gu_tgedcvsl_xor2", "A", 0.08, 0.08, tmp_path)
    assert all(early), f"setup {setup:.4f} ns: data 15 ps earlier fails in {found}"
    assert not all(late), f"setup {setup:.4f} ns: data {max(0.3 * abs(setup), 0.04) * 1e3:.0f} ps later passes"


def test_setup_of_a_at_sharp_pre_and_slow_data_dcvsl(typ, tmp_path):
    setup, found, early, late = setup_check(typ, "gu_dcvsl_xor2", "A", 0.01, 0.5, tmp_path)
    assert all(early), f"setup {setup:.4f} ns: data 15 ps earlier fails in {found}"
    assert not all(late), f"setup {setup:.4f} ns: data {max(0.3 * abs(setup), 0.04) * 1e3:.0f} ps later passes"


def test_a_trial_from_its_history_state_matches_the_history_run_inline(tmp_path):
    """The characteriser starts a trial from an operating point that holds the nets its history left; the
    deck here runs the same previous token in the trial's own transient."""
    cell = spec.cell("gu_tgedcvsl_xor2")
    item = next(item for item in cell.constraints if (item.kind, item.pin) == ("setup", "A"))
    case = next(case for case in item.cases if case.history.name == "after_a_n_b_own_first" and case.stall == 0)
    single = dataclasses.replace(item, cases=(case,))
    inverter = (EXTRACTED / "sg13g2_inv_1.spice", "sg13g2_inv_1")
    sessions, suffixes = constraint.case_sessions(cell, spec.CORNERS["typ"], EXTRACTED / f"{cell.name}.spice",
                                                  inverter, single, tmp_path / "char")
    try:
        started = {offset: constraint.trial(sessions[0], cell, spec.CORNERS["typ"], single, case, suffixes[0], offset,
                                            0.08, 0.08, tmp_path / "char" / f"trial_{index}.txt")
                   for index, offset in enumerate((REFERENCE_SETUP_NS, 0.05))}
    finally:
        sessions[0].close()
    for index, offset in enumerate((REFERENCE_SETUP_NS, 0.05)):
        inline = setup_trial(cell.name, "A", ("A", "B"), offset, 0.08, 0.08, tmp_path / f"inline_{index}",
                             (("A_N", "B"), "own"))
        assert inline is not None, f"the inline run at {offset} ns never falls"
        delay = started[offset][0] * 1e9
        assert delay == pytest.approx(inline[0], rel=0.02), f"at {offset} ns: {delay:.4f} against {inline[0]:.4f} ns"
    assert started[0.05][0] > 1.2 * started[REFERENCE_SETUP_NS][0], "the opposite code left by the history is gone"


def test_history_waves_of_a_pin_pair_first_history():
    waves = history_waves("A", ("A", "B"), ("A_N", "B"), "own", 0.05, 0.08, 0.08)
    ramp_end = HISTORY_NS["first"] + HISTORY_RAMP_NS
    assert waves["A_N"].startswith(f"pwl(0.00000n 1.2 {HISTORY_NS['first']:.5f}n 1.2 {ramp_end:.5f}n 0)")
    assert waves["B"].startswith(f"pwl(0.00000n 1.2 {HISTORY_NS['second']:.5f}n 1.2")
    assert f"{HISTORY_NS['other_arrives']:.5f}n 0 " in waves["B"] and waves["B_N"] == "pwl(0.00000n 0)"
    assert waves["A"].endswith(" 1.2)") and waves["PRE"].count(" 1.2") == 3


# DELAY AND SLEW OFF THE CENTRE
SIDE_END_NS = 0.28333             # end of the side pin's ramp in cd2_rise.sp


def slowest(sides):
    """(delay, slew) of the side state with the greatest delay."""
    assert sides, "no side state was simulated"
    return sides[max(sides, key=lambda side: sides[side][0])]


def test_cd2_done_rise_at_slow_input_and_largest_load(typ, tmp_path):
    slew, load = 0.5, 0.06
    a_start = SIDE_END_NS + settle(load) + 0.2
    a_end = a_start + ramp(slew)
    figures = simulate("cd2_rise.sp", tmp_path, load=f"{load:g}", a_start=f"{a_start:.5f}",
                       a_end=f"{a_end:.5f}", stop=f"{a_end + settle(load) + 1.0:.5f}")
    sides = {}
    for side in ("b", "bn"):
        delay, low, high = wanted(figures, f"delay_{side}", f"low_{side}", f"high_{side}")
        sides[side] = (delay * 1e9, (high - low) * 1e9)
    delay, transition = slowest(sides)
    arc = timing(typ, "gu_cd2_x1", "DONE", "A")
    table_delay = at(arc.child("cell_rise").table, slew, load)
    table_slew = at(arc.child("rise_transition").table, slew, load)
    assert delay == pytest.approx(table_delay, rel=0.03), f"sides {sides}"
    assert transition == pytest.approx(table_slew, rel=0.03), f"sides {sides}"


# SWITCHING ENERGY
def c2_rise(folder, slew, load):
    """(delay ns, slew ns, internal energy pJ) of gu_c2_x1 Q rising on B, A having risen first."""
    b_start = 1.0
    b_end = b_start + ramp(slew)
    stop = b_end + settle(load)
    tail_start = stop - 0.1 * (stop - b_start)
    figures = simulate("c2_rise.sp", folder, load=f"{load:g}", b_start=f"{b_start:.5f}", b_end=f"{b_end:.5f}",
                       stop=f"{stop:.5f}", tail_start=f"{tail_start:.5f}")
    delay, low, high, charge, tail, q_end = wanted(figures, "delay", "low", "high", "charge", "tail", "q_end")
    assert q_end >= 0.9 * VDD, f"Q ends at {q_end:.3f} V"
    drawn = -VDD * (charge - tail * (stop - b_start) * 1e-9)
    return delay * 1e9, (high - low) * 1e9, (drawn - load * 1e-12 * VDD ** 2) * 1e12


def test_c2_b_rise_energy_off_the_centre(typ, tmp_path):
    slew, load = 0.03, 0.03
    _, _, energy = c2_rise(tmp_path, slew, load)
    table = at(internal_power(typ, "gu_c2_x1", "Q", "B").child("rise_power").table, slew, load)
    assert energy == pytest.approx(table, rel=0.10)

    # Hand bound: each rise draws from VDD the charge of Q's extracted wiring to nets other than VDD and of the
    # oxide of the gates on Q, at the models' oxide thicknesses (2.24 nm n, 1.97 nm p).
    netlist = (EXTRACTED / "gu_c2_x1.spice").read_text()
    wiring = sum(float(value) * 1e15 for first, second, value in re.findall(r"(?m)^C\w+ (\S+) (\S+) (\S+)$", netlist)
                 if "Q" in (first, second) and "VDD" not in (first, second))
    oxide = {"sg13_lv_nmos": 3.9 * 8.854e-3 / 2.24e-3, "sg13_lv_pmos": 3.9 * 8.854e-3 / 1.97e-3}  # fF/um2
    devices = re.findall(r"(?m)^X\w+ \S+ (\S+) \S+ \S+ (\S+) .*\bw=([\d.]+)u l=([\d.]+)u", netlist)
    gates = sum(oxide[model] * float(width) * float(length) for gate, model, width, length in devices if gate == "Q")
    assert wiring > 0.5 and gates > 1.0, f"Q shows {wiring:.2f} fF of wiring and {gates:.2f} fF of gates"
    estimate = (wiring + gates) * 1e-3 * VDD ** 2
    assert estimate < table < 10 * estimate, f"{table * 1e3:.2f} fJ against a hand estimate of {estimate * 1e3:.2f} fJ"


# LEAKAGE
def test_c2_leakage_held_high_by_operating_point(typ, tmp_path):
    power, q_level = wanted(simulate("c2_leakage.sp", tmp_path), "leakage_pw", "q_level")
    assert q_level > 0.9 * VDD, "the operating point did not hold Q high"
    assert power == pytest.approx(leakage(typ, "gu_c2_x1", "!A&B&Q"), rel=0.10)


# TABLE INTERPOLATION IN OPENSTA
def dcalc_rise(output, pin, to, slew):
    """(delay, slew) of the rising arc in a report_dcalc printout, which must show the set input slew."""
    start = output.find(f"{pin} ^ -> {to} ^")
    assert start >= 0, f"no rising {pin} to {to} arc in the report:\n{output[-1200:]}"
    stop = output.find(f"{pin} v -> {to} v", start)
    rising = output[start:stop if stop > 0 else None]
    assert f"input_net_transition = {slew:.5f}" in rising, "OpenSTA did not take the set input slew"
    figures = dict(re.findall(r"(?m)^(Delay|Slew) = ([-\d.]+)$", rising))
    return tuple(float(value) for value in wanted(figures, "Delay", "Slew"))


def test_sta_interpolates_c2_b_rise_between_grid_points(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    slew, load = 0.14, 0.02
    environment = dict(os.environ, CROSSCHECK_LIBERTY=str(library_path()), CROSSCHECK_CASES=str(CASES),
                       CROSSCHECK_SLEW=f"{slew:g}", CROSSCHECK_LOAD=f"{load:g}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "c2_dcalc.tcl")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    (tmp_path / "sta.log").write_text(output)
    assert result.returncode == 0 and "Error" not in output, output[-600:]
    sta_delay, sta_slew = dcalc_rise(output, "B", "Q", slew)

    delay, transition, _ = c2_rise(tmp_path / "direct", slew, load)
    assert sta_delay == pytest.approx(delay, rel=0.10)
    assert sta_slew == pytest.approx(transition, rel=0.10)


# HELPERS
def test_trial_just_past_each_limit_fails():
    reference = (0.2, 0.01, 0.0)
    assert passes((0.2 * 1.0999, 0.0599, 0.0999), reference)
    assert not passes((0.2 * 1.1001, 0.01, 0.0), reference)
    assert not passes((0.2, 0.0601, 0.0), reference)
    assert not passes((0.2, 0.01, 0.1001), reference)
    assert not passes(None, reference)


def test_slowest_side_in_either_order():
    assert slowest({"b": (0.46, 0.31), "bn": (0.45, 0.33)}) == (0.46, 0.31)
    assert slowest({"b": (0.45, 0.33), "bn": (0.46, 0.31)}) == (0.46, 0.31)
    with pytest.raises(AssertionError):
        slowest({})


def test_off_grid_entry_fails():
    table = liberty.Table([[0.01, 0.5], [0.001, 0.06]], [None, None], [[1.0, 2.0], [3.0, 4.0]])
    assert at(table, 0.5, 0.001) == 3.0
    with pytest.raises(AssertionError):
        at(table, 0.2, 0.001)


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "REPO", tmp_path)
    with pytest.raises(AssertionError, match="missing"):
        library_path()


def test_garbled_deck_and_missing_netlist_fail(tmp_path, monkeypatch):
    with pytest.raises(AssertionError, match="placeholder"):
        simulate("c2_rise.sp", tmp_path, load="0.01")
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path / "nothing")
    with pytest.raises(AssertionError, match="missing"):
        simulate("c2_leakage.sp", tmp_path)


def test_report_without_the_arc_or_its_slew_fails():
    report = "B ^ -> Q ^\n------- input_net_transition = 0.14000\nDelay = 0.11971\nSlew = 0.08876\nB v -> Q v\n"
    assert dcalc_rise(report, "B", "Q", 0.14) == (0.11971, 0.08876)
    with pytest.raises(AssertionError):
        dcalc_rise(report, "A", "Q", 0.14)
    with pytest.raises(AssertionError):
        dcalc_rise(report, "B", "Q", 0.2)
    with pytest.raises(AssertionError):
        dcalc_rise(report.replace("Slew = 0.08876\n", ""), "B", "Q", 0.14)
