import re
import subprocess
from pathlib import Path

import pytest

from gudrel import liberty, verilog
from gudrel.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYP = CASES / "liberty" / "typ.lib"
SLOW = CASES / "liberty" / "slow.lib"
CELLS = ["gu_c2_x1", "gu_tgedcvsl_xor2"]
COUNT = re.compile(r"^(tb_\w+): (\d+) checks, (\d+) mismatches$", re.M)
SPECIFY = re.compile(r"\n  // Each delay.*?  endspecify\n\n", re.S)

C2_SPECIFY = """\
  specify
    (A => Q) = (0.0951, 0.0824);
    (B => Q) = (0.1017, 0.0893);
  endspecify
"""
TG_LINES = [
    "    (PRE => Y) = (0.0736, 0.1142);",
    "    (PRE => Y_N) = (0.0741, 0.1158);",
    "    $setup(posedge A, posedge PRE, 0.0734);",
    "    $hold(posedge PRE, negedge A, 0.0583);",
    "    $setup(posedge A_N, posedge PRE, 0.0729);",
    "    $hold(posedge PRE, negedge A_N, 0.0586);",
    "    $setup(posedge B, posedge PRE, 0.0716);",
    "    $hold(posedge PRE, negedge B, 0.0579);",
    "    $setup(posedge B_N, posedge PRE, 0.0752);",
    "    $hold(posedge PRE, negedge B_N, 0.0611);",
]


def patched(path, tmp_path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"the patch no longer fits {path.name}"
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, count))
    return copy


def cut(text, start, end):
    """text without the part from start up to end, each searched after the one before."""
    first = text.index(start)
    last = text.index(end, first)
    return text[:first] + text[last:]


def run(command, folder):
    done = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"{command[0]} exited with {done.returncode}\n{done.stdout}{done.stderr}"
    return done


def written(tmp_path, libraries=(TYP, SLOW), cells=CELLS):
    path = tmp_path / "gudrel.v"
    path.write_text(verilog.generate([str(library) for library in libraries], cells, ROOT / "cells"))
    return path


def comment(text):
    return " ".join(line.strip(" /") for line in text.splitlines() if line.strip().startswith("//"))


def module(text, cell):
    start = text.index(f"module {cell} ")
    return text[start : text.index("endmodule", start)]


# VALUES
def test_delays_are_middle_and_limits_greatest_entries(tmp_path):
    text = written(tmp_path).read_text()
    assert C2_SPECIFY in module(text, "gu_c2_x1")
    tg = module(text, "gu_tgedcvsl_xor2")
    for line in TG_LINES:
        assert line + "\n" in tg
    assert tg.count("$setup(") == 4 and tg.count("$hold(") == 4


def test_comment_names_the_entry_taken(tmp_path):
    text = module(written(tmp_path).read_text(), "gu_tgedcvsl_xor2")
    words = comment(text)
    assert "middle entry of its cell_rise or cell_fall table in gudrel_case_typ" in words
    assert "(input_net_transition 0.08 ns, total_output_net_capacitance 0.012 pF)" in words
    assert "each limit the greatest entry of its constraint table, kept negative" in words
    assert "related_pin_transition" not in words
    assert "differ only by their when" not in words

    # Written values against the point and the entry the comment names
    library = liberty.read(TYP)
    cell = library.child("cell", "gu_tgedcvsl_xor2")
    table = cell.child("pin", "Y_N").child("timing").child("cell_fall").table
    row, column = table.indices[0].index(0.08), table.indices[1].index(0.012)
    assert f"(PRE => Y_N) = (0.0741, {table.values[row][column]:g});" in text
    hold = [group for group in cell.child("pin", "B_N").children("timing") if group.value("timing_type") == "hold_rising"]
    assert f"$hold(posedge PRE, negedge B_N, {max(hold[0].child('fall_constraint').table.flat()):g});" in text


def test_comment_names_no_limit_without_checks(tmp_path):
    words = comment(module(written(tmp_path).read_text(), "gu_c2_x1"))
    assert words.startswith("Each delay is the middle entry")
    assert "limit" not in words


def test_first_library_gives_the_values(tmp_path):
    text = written(tmp_path, (SLOW, TYP)).read_text()
    assert "    (A => Q) = (0.1623, 0.1391);\n" in text
    assert "    $setup(posedge B_N, posedge PRE, 0.1279);\n" in text
    assert "    $hold(posedge PRE, negedge A, 0.0994);\n" in text
    assert comment(text).count("cell_rise or cell_fall table in gudrel_case_slow") == 2


def test_picoseconds_are_written_in_the_model_unit(tmp_path):
    text = TYP.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace("0.0951,", "95.1,").replace("0.0824,", "82.4,").replace("0.01, 0.08, 0.5", "10, 80, 500")
    library = tmp_path / "typ_ps.lib"
    library.write_text(text)
    written_text = written(tmp_path, (library,), ["gu_c2_x1"]).read_text()
    assert "    (A => Q) = (0.0951, 0.0824);\n" in written_text
    assert "input_net_transition 0.08 ns" in comment(written_text)


# GREATEST OVER WHEN STATES
def twin_arc(tmp_path, first, second):
    """gu_c2_x1 with its A to Q arc split into two when states whose middle rise entries are first and second."""
    text = TYP.read_text()
    start = text.index('      timing () {\n        related_pin : "A";')
    end = text.index('      timing () {\n        related_pin : "B";')
    arc = text[start:end]
    one = arc.replace("0.0951,", f"{first},").replace("timing_type : combinational;", 'timing_type : combinational;\n        when : "B";')
    two = arc.replace("0.0951,", f"{second},").replace("timing_type : combinational;", 'timing_type : combinational;\n        when : "!B";')
    path = tmp_path / "twin.lib"
    path.write_text(text[:start] + one + two + text[end:])
    return path


@pytest.mark.parametrize("first, second", [(0.0951, 0.1203), (0.1203, 0.0951)])
def test_greatest_when_state_is_written(first, second, tmp_path):
    text = written(tmp_path, (twin_arc(tmp_path, first, second),), ["gu_c2_x1"]).read_text()
    assert "    (A => Q) = (0.1203, 0.0824);\n" in text
    assert "the greatest where timing groups differ only by their when" in comment(text)


@pytest.mark.parametrize("first, second", [(0.0734, 0.0857), (0.0857, 0.0734)])
def test_greatest_setup_is_written(first, second, tmp_path):
    text = TYP.read_text()
    start = text.index("    pin (A) {\n      direction : input;\n      capacitance : 0.0018;")
    setup_start = text.index("      timing () {", start)
    setup_end = text.index("      timing () {", setup_start + 1)
    setup = text[setup_start:setup_end]
    assert setup.count("0.0734") == 1
    one = setup.replace("0.0734", f"{first}").replace("setup_rising;", 'setup_rising;\n        when : "B";')
    two = setup.replace("0.0734", f"{second}").replace("setup_rising;", 'setup_rising;\n        when : "!B";')
    path = tmp_path / "twin_setup.lib"
    path.write_text(text[:setup_start] + one + two + text[setup_end:])
    written_text = written(tmp_path, (path,), ["gu_tgedcvsl_xor2"]).read_text()
    assert "    $setup(posedge A, posedge PRE, 0.0857);\n" in written_text
    assert "the greatest where timing groups differ only by their when" in comment(written_text)


# BEHAVIOUR KEPT
def test_behaviour_text_is_unchanged(tmp_path):
    text = written(tmp_path).read_text()
    first, rest = text.split("\n", 1)
    assert first.startswith("// Generated by gudrel/verilog.py")
    models = "".join("\n" + (ROOT / "cells" / cell / f"{cell}.v").read_text() for cell in CELLS)
    assert SPECIFY.sub("\n", rest) == models


@pytest.mark.parametrize("cell", CELLS)
def test_written_file_compiles_and_reads(cell, tmp_path):
    path = written(tmp_path)
    done = run(["iverilog", "-g2012", "-Wall", "-s", cell, "-o", tmp_path / "model.vvp", path], tmp_path)
    assert done.stdout + done.stderr == ""
    for define in ([], ["-DSYNTHESIS"]):
        done = run(["yosys", "-q", "-p", f"read_verilog {' '.join(define)} {path}; hierarchy -check -top {cell}"], tmp_path)
        assert done.stdout + done.stderr == ""


@pytest.mark.parametrize("cell, checks", [("gu_c2_x1", 6144), ("gu_tgedcvsl_xor2", 416)])
def test_bench_passes_on_written_file(cell, checks, tmp_path):
    path = written(tmp_path)
    bench = CASES / f"tb_{cell}.v"
    run(["iverilog", "-g2012", "-Wall", "-s", bench.stem, "-o", tmp_path / "bench.vvp", bench, path], tmp_path)
    counts = COUNT.findall(run(["vvp", "-n", tmp_path / "bench.vvp"], tmp_path).stdout)
    assert counts == [(bench.stem, str(checks), "0")]


# MISSING OR WRONG LIBERTY
def test_missing_arc_in_both_corners_fails(tmp_path):
    old = '      timing () {\n        related_pin : "B";'
    typ = patched(TYP, tmp_path, old, '      timing () {\n        related_pin : "A";')
    with pytest.raises(VerilogError, match="gu_c2_x1/B has neither a delay arc nor a timing check"):
        written(tmp_path, (typ,), ["gu_c2_x1"])


def test_output_without_arc_fails(tmp_path):
    text = TYP.read_text()
    start = text.index("timing () {", text.index("    pin (Y_N) {"))
    end = text.index("\n    }\n  }\n}", start)
    typ = tmp_path / "typ.lib"
    typ.write_text(text[:start] + text[end:])
    with pytest.raises(VerilogError, match="gu_tgedcvsl_xor2/Y_N has no delay arc"):
        written(tmp_path, (typ,), ["gu_tgedcvsl_xor2"])


def test_input_with_arc_to_one_output_only_fails(tmp_path):
    old = '        related_pin : "PRE";\n        timing_sense : negative_unate;'
    typ = patched(TYP, tmp_path, old, '        related_pin : "PRE A";\n        timing_sense : negative_unate;')
    with pytest.raises(VerilogError, match="has arcs from A but none to Y_N"):
        written(tmp_path, (typ,), ["gu_tgedcvsl_xor2"])


def test_arc_missing_in_one_corner_fails(tmp_path):
    text = SLOW.read_text()
    start = text.index("      timing () {\n        related_pin : \"PRE\";\n        timing_type : hold_rising;")
    end = text.index("    pin (A_N) {")
    slow = tmp_path / "slow.lib"
    slow.write_text(text[:start] + "    }\n" + text[end:])
    with pytest.raises(VerilogError, match=r"differ in arcs \('\$hold', 'posedge', 'PRE', 'negedge', 'A'\)"):
        written(tmp_path, (TYP, slow), ["gu_tgedcvsl_xor2"])


@pytest.mark.parametrize("libraries", [(TYP, SLOW), (SLOW, TYP)])
def test_cell_absent_from_liberty_fails(libraries, tmp_path):
    with pytest.raises(VerilogError, match="0 cells named gu_ac2p_x1"):
        written(tmp_path, libraries, ["gu_c2_x1", "gu_ac2p_x1"])


def test_cell_absent_from_one_corner_fails(tmp_path):
    slow = patched(SLOW, tmp_path, "cell (gu_c2_x1)", "cell (gu_c2_x2)")
    with pytest.raises(VerilogError, match="0 cells named gu_c2_x1 in library gudrel_case_slow"):
        written(tmp_path, (TYP, slow), ["gu_c2_x1"])


@pytest.mark.parametrize("edge, delays", [("rise", "(0.0824, 0.0824)"), ("fall", "(0.0951, 0.0951)")])
def test_arc_with_one_edge_gives_it_to_both(edge, delays, tmp_path):
    typ = tmp_path / "typ.lib"
    typ.write_text(cut(TYP.read_text(), f"        cell_{edge} (delay_3x3) {{", f"        {edge}_transition"))
    text = written(tmp_path, (typ,), ["gu_c2_x1"]).read_text()
    assert f"    (A => Q) = {delays};\n    (B => Q) = (0.1017, 0.0893);\n" in text


def test_arc_without_delay_tables_fails(tmp_path):
    text = cut(TYP.read_text(), "        cell_rise (delay_3x3) {", "        rise_transition")
    typ = tmp_path / "typ.lib"
    typ.write_text(cut(text, "        cell_fall (delay_3x3) {", "        fall_transition"))
    with pytest.raises(VerilogError, match="arc A to gu_c2_x1/Q has no cell_rise or cell_fall"):
        written(tmp_path, (typ,), ["gu_c2_x1"])


def test_unknown_timing_type_fails(tmp_path):
    typ = patched(TYP, tmp_path, "timing_type : hold_rising;", "timing_type : min_pulse_width;")
    with pytest.raises(VerilogError, match="timing_type min_pulse_width"):
        written(tmp_path, (typ,), ["gu_tgedcvsl_xor2"])


def test_negative_limit_is_kept(tmp_path):
    old = '''("0.017, 0.024, 0.0583", \\
                  "0.011, 0.0213, 0.052", \\
                  "0.004, 0.009, 0.041")'''
    new = '''("-0.029, -0.022, -0.0004", \\
                  "-0.035, -0.0213, -0.011", \\
                  "-0.046, -0.038, -0.017")'''
    path = written(tmp_path, (patched(TYP, tmp_path, old, new),), ["gu_tgedcvsl_xor2"])
    assert "    $hold(posedge PRE, negedge A, -0.0004);\n" in path.read_text()
    done = run(["iverilog", "-g2012", "-Wall", "-o", tmp_path / "model.vvp", path], tmp_path)
    assert done.stdout + done.stderr == ""
    done = run(["yosys", "-q", "-p", f"read_verilog {path}; hierarchy -check -top gu_tgedcvsl_xor2"], tmp_path)
    assert done.stdout + done.stderr == ""


@pytest.mark.parametrize("old, edge", [("0.0951,", "rise"), ("0.0824,", "fall")])
def test_negative_delay_fails(old, edge, tmp_path):
    typ = patched(TYP, tmp_path, old, "-0.0001,")
    with pytest.raises(VerilogError, match=f"{edge} delay of gudrel_case_typ gu_c2_x1 A to Q is -0.0001"):
        written(tmp_path, (typ,), ["gu_c2_x1"])


def test_zero_delay_is_written(tmp_path):
    typ = patched(TYP, tmp_path, "0.0951,", "0,")
    assert "    (A => Q) = (0, 0.0824);\n" in written(tmp_path, (typ,), ["gu_c2_x1"]).read_text()


def test_pin_unknown_to_the_model_fails(tmp_path):
    typ = patched(TYP, tmp_path, "pin (B) {", "pin (C) {")
    with pytest.raises(VerilogError, match="pins of gu_c2_x1"):
        written(tmp_path, (typ,), ["gu_c2_x1"])


def test_garbled_liberty_fails(tmp_path):
    typ = patched(TYP, tmp_path, "0.0951,", "0.09.51,")
    with pytest.raises(liberty.LibertyError, match=r"typ.lib:80: "):
        written(tmp_path, (typ, SLOW))


def test_model_with_specify_fails(tmp_path):
    models = tmp_path / "cells"
    (models / "gu_c2_x1").mkdir(parents=True)
    source = (ROOT / "cells/gu_c2_x1/gu_c2_x1.v").read_text()
    (models / "gu_c2_x1/gu_c2_x1.v").write_text(source.replace("\nendmodule", "\n  specify\n  endspecify\nendmodule"))
    with pytest.raises(VerilogError, match="already has a specify block"):
        verilog.generate([str(TYP)], ["gu_c2_x1"], models)


# COMMAND
def test_command_writes_one_file(tmp_path):
    out = tmp_path / "verilog"
    assert verilog.main(["--lib", str(TYP), "--lib", str(SLOW), "--out", str(out), *CELLS]) == 0
    assert [path.name for path in out.iterdir()] == ["gudrel.v"]


def test_failed_command_leaves_no_file(tmp_path, capsys):
    out = tmp_path / "verilog"
    assert verilog.main(["--lib", str(TYP), "--lib", str(tmp_path / "absent.lib"), "--out", str(out), *CELLS]) == 1
    assert "cannot read the Liberty file" in capsys.readouterr().err
    assert not out.exists()
