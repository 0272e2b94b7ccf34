import os
from pathlib import Path

import pytest

from gudrel import liberty
from gudrel.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
TYP = CASES / "typ.lib"
KIT_TYP = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def garbled(tmp_path, old, new, count=1):
    text = TYP.read_text()
    assert text.count(old) >= count, f"the patch no longer fits {TYP.name}"
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path


def arc(library, cell, pin, related, kind="combinational"):
    pin_group = library.child("cell", cell).child("pin", pin)
    found = [
        group
        for group in pin_group.children("timing")
        if group.value("related_pin") == related and group.value("timing_type", "combinational") == kind
    ]
    assert len(found) == 1
    return found[0]


# WELL-FORMED FILES
def test_reads_groups_and_attributes():
    library = liberty.read(TYP)
    assert library.name == "gudrel_case_typ"
    assert [cell.name for cell in library.children("cell")] == ["gu_c2_x1", "gu_tgedcvsl_xor2"]
    assert library.value("time_unit") == "1ns"
    assert library.complex["capacitive_load_unit"][0][0] == ["1", "pf"]
    cell = library.child("cell", "gu_c2_x1")
    assert cell.value("area") == "14.515"
    assert [pin.name for pin in cell.children("pin")] == ["A", "B", "Q"]
    assert cell.child("statetable").names == ["A B", "IQ"]


def test_backslash_continuation_inside_a_string():
    table = liberty.read(TYP).child("cell", "gu_c2_x1").child("statetable").value("table")
    rows = [row.strip() for row in table.split(",")]
    assert rows == ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]


def test_table_takes_its_index_from_the_template():
    timing = arc(liberty.read(TYP), "gu_c2_x1", "Q", "A")
    table = timing.child("cell_rise").table
    assert table.indices == [[0.01, 0.08, 0.5], [0.001, 0.012, 0.06]]
    assert table.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert table.values[1] == [0.072, 0.0951, 0.164]
    assert table.entry((2, 0)) == 0.118


def test_table_own_index_is_read():
    table = arc(liberty.read(TYP), "gu_c2_x1", "Q", "A").child("cell_fall").table
    assert table.indices == [[0.01, 0.08, 0.5], [0.001, 0.012, 0.06]]
    assert table.middle() == ((1, 1), (0.08, 0.012), 0.0824)


def test_every_table_is_read():
    library = liberty.read(TYP)
    power = library.child("cell", "gu_c2_x1").child("pin", "Q").child("internal_power").child("rise_power").table
    assert power.flat()[-1] == 0.0035
    hold = arc(library, "gu_tgedcvsl_xor2", "A", "PRE", "hold_rising").child("fall_constraint").table
    assert hold.middle()[2] == 0.0213
    assert len(hold.flat()) == 9


def test_comment_between_tokens_keeps_line_numbers(tmp_path):
    path = garbled(tmp_path, "  delay_model : table_lookup;\n", "  delay_model /* a\n\n comment */ : table_lookup;\n")
    library = liberty.read(path)
    assert library.value("delay_model") == "table_lookup"
    assert library.child("cell", "gu_c2_x1").line == liberty.read(TYP).child("cell", "gu_c2_x1").line + 2


def test_line_end_closes_a_simple_attribute():
    library = liberty.parse('library (x) {\n  a : "1"\n  b : 2;\n}\n')
    assert library.value("a") == "1"
    assert library.value("b") == "2"


def test_one_dimension_and_scalar_tables():
    library = liberty.parse(
        'library (x) {\n lu_table_template (line_4) { variable_1 : input_net_transition; index_1 ("1, 2, 3, 4"); }\n'
        ' cell (c) { pin (y) { timing () {\n'
        '  cell_rise (line_4) { values ("0.1, 0.2, 0.3, 0.4"); }\n'
        '  cell_fall (scalar) { values ("0.25"); }\n'
        ' } } }\n}\n'
    )
    timing = library.child("cell", "c").child("pin", "y").child("timing")
    assert timing.child("cell_rise").table.middle() == ((1,), (2.0,), 0.2)
    assert timing.child("cell_fall").table.middle() == ((), (), 0.25)


def test_bus_range_is_one_name():
    library = liberty.parse("library (x) {\n cell (c) { bus (D[7:0]) { direction : input; } }\n}\n")
    assert library.child("cell", "c").child("bus").name == "D[7:0]"


def test_kit_library_reads():
    library = liberty.read(KIT_TYP)
    cells = {cell.name for cell in library.children("cell")}
    assert len(cells) == 84
    assert "sg13g2_inv_1" in cells


# GARBLED FILES
GARBLED = {
    "unclosed_group": ("      timing () {\n        related_pin : \"B\";", "      timing () \n        related_pin : \"B\";", r":\d+: "),
    "extra_brace": ("    area : 14.515;\n", "    area : 14.515;\n  }\n", r":\d+: "),
    "short_row": ('"0.072, 0.0951, 0.164"', '"0.072, 0.0951"', r":79: cell_rise holds 3 rows \(3 \+ 2 \+ 3 values\)"),
    "missing_row": (
        '"0.072, 0.0951, 0.164", \\\n                  "0.118, 0.141, 0.209"',
        '"0.072, 0.0951, 0.164"',
        r":79: cell_rise holds 2 rows",
    ),
    "extra_value": ('"0.0019, 0.0020, 0.0023"', '"0.0019, 0.0020, 0.0023, 0.0031"', r":69: fall_power holds 3 rows"),
    "not_a_number": ("0.0951,", "0.0951x,", r":80: .*is not a list of numbers"),
    "empty_entry": ("0.0951,", "0.0951, ,", r":80: .*is not a list of numbers"),
    "unclosed_comment": ("is seen. */", "is seen.", r":1: comment is not closed"),
    "unclosed_string": ('related_pin : "B";', 'related_pin : "B;', r":\d+: string is not closed"),
    "missing_semicolon": ("    area : 14.515;", "    area : 14.515 leakage : 3;", r":\d+: attribute area is not closed"),
    "unknown_template": ("cell_fall (delay_3x3) {\n          index_1", "cell_fall (delay_4x4) {\n          index_1", r"delay_4x4"),
    "decreasing_index": ('index_1 ("0.01, 0.08, 0.5");\n          index_2', 'index_1 ("0.08, 0.01, 0.5");\n          index_2', r"does not increase"),
    "stray_backslash": ("area : 14.515;", "area : 14.515; \\ x", r"backslash"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_fails(name, tmp_path):
    old, new, message = GARBLED[name]
    with pytest.raises(LibertyError, match=message):
        liberty.read(garbled(tmp_path, old, new))


@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.99])
def test_truncated_file_fails(fraction, tmp_path):
    text = TYP.read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[: int(len(text) * fraction)])
    with pytest.raises(LibertyError, match=r"truncated.lib:\d+: "):
        liberty.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read the Liberty file"):
        liberty.read(tmp_path / "absent.lib")


def test_second_library_fails(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text(TYP.read_text() + TYP.read_text())
    with pytest.raises(LibertyError, match="exactly one library"):
        liberty.read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("/* nothing */\n")
    with pytest.raises(LibertyError, match="exactly one library"):
        liberty.read(path)
