import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from gudrel import build, cdl
from gudrel.cells import PCELLS

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(PCELLS)
UNKNOWN = "gu_nosuch_x1"
BOUNDARY = (189, 4)


def run(capsys, *arguments):
    code = build.main([str(item) for item in arguments])
    return code, capsys.readouterr().err


def contents(folder):
    return sorted(item.name for item in folder.iterdir()) if folder.exists() else []


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def schematic_copy(tmp_path, monkeypatch, cell, edit=None):
    """Points the reader at an edited copy of one cell's schematic, leaving the others in place."""
    copy = tmp_path / "cells" / cell / f"{cell}.cdl"
    copy.parent.mkdir(parents=True, exist_ok=True)
    text = cdl.cdl_path(cell).read_text()
    copy.write_text(edit(text) if edit else text)
    original = cdl.cdl_path
    monkeypatch.setattr(cdl, "cdl_path", lambda name: copy if name == cell else original(name))
    return copy


def set_size(device, field, value):
    def edit(text):
        pattern = rf"^({re.escape(device)} .*\b{field}=)\S+"
        edited, count = re.subn(pattern, rf"\g<1>{value}u", text, flags=re.MULTILINE)
        assert count == 1, f"{device} has no {field} in the schematic"
        return edited
    return edit


# GOOD BUILDS

@pytest.mark.parametrize("cell", CELLS)
def test_builds_cell(tmp_path, capsys, cell):
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 0, error
    assert contents(out) == [f"{cell}.gds"]

    layout = read_gds(out / f"{cell}.gds")
    assert [top.name for top in layout.top_cells()] == [cell]
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*BOUNDARY)))
    assert boundary.count() == 1
    box = boundary.bbox()
    assert layout.dbu == pytest.approx(0.001)
    assert (box.left, box.bottom, box.height()) == (0, 0, 3780)
    assert box.width() > 0 and box.width() % 480 == 0


def test_builds_every_cell_by_default(tmp_path, capsys):
    out = tmp_path / "gds"
    code, error = run(capsys, "--out", out)
    assert code == 0, error
    assert contents(out) == [f"{cell}.gds" for cell in CELLS]


def test_build_needs_no_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "gds"
    code, error = run(capsys, *CELLS, "--out", out)
    assert code == 0, error
    assert contents(out) == [f"{cell}.gds" for cell in CELLS]


# UNKNOWN CELL

@pytest.mark.parametrize("names", [[UNKNOWN], ["gu_c2_x1", UNKNOWN], [UNKNOWN, "gu_c2_x1"]])
def test_unknown_cell_fails_before_writing(tmp_path, capsys, names):
    out = tmp_path / "gds"
    code, error = run(capsys, *names, "--out", out)
    assert code == 1
    assert f"unknown cell {UNKNOWN}" in error
    assert not out.exists()


def test_unknown_cell_leaves_existing_folder_empty(tmp_path, capsys):
    out = tmp_path / "gds"
    out.mkdir()
    code, error = run(capsys, *CELLS, UNKNOWN, "--out", out)
    assert code == 1 and UNKNOWN in error
    assert contents(out) == []


# SCHEMATIC PROBLEMS

@pytest.mark.parametrize("cell", CELLS)
def test_missing_schematic_fails(tmp_path, capsys, monkeypatch, cell):
    missing = tmp_path / "cells" / cell / f"{cell}.cdl"
    monkeypatch.setattr(cdl, "cdl_path", lambda name: missing)
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 1
    assert f"schematic {missing} is missing" in error
    assert contents(out) == []


def test_missing_second_schematic_keeps_first_cell_whole(tmp_path, capsys, monkeypatch):
    # Cells are written one by one, so the cell built before the failure stays, complete.
    missing = tmp_path / "cells" / "gu_dcvsl_xor2" / "gu_dcvsl_xor2.cdl"
    original = cdl.cdl_path
    monkeypatch.setattr(cdl, "cdl_path", lambda name: missing if name == "gu_dcvsl_xor2" else original(name))
    out = tmp_path / "gds"
    code, error = run(capsys, "gu_c2_x1", "gu_dcvsl_xor2", "--out", out)
    assert code == 1 and str(missing) in error
    assert contents(out) == ["gu_c2_x1.gds"]
    assert read_gds(out / "gu_c2_x1.gds").top_cell().name == "gu_c2_x1"


def test_garbled_schematic_fails(tmp_path, capsys, monkeypatch):
    copy = schematic_copy(tmp_path, monkeypatch, "gu_c2_x1",
                          lambda text: re.sub(r"^MN1 .*$", "MN1 n2 A VSS", text, flags=re.MULTILINE))
    out = tmp_path / "gds"
    code, error = run(capsys, "gu_c2_x1", "--out", out)
    assert code == 1
    assert str(copy) in error and "cannot read the device line" in error
    assert contents(out) == []


def test_schematic_without_device_fails(tmp_path, capsys, monkeypatch):
    schematic_copy(tmp_path, monkeypatch, "gu_dcvsl_xor2",
                   lambda text: re.sub(r"^MNF .*\n", "", text, flags=re.MULTILINE))
    out = tmp_path / "gds"
    code, error = run(capsys, "gu_dcvsl_xor2", "--out", out)
    assert code == 1 and "gu_dcvsl_xor2 has no device MNF" in error
    assert contents(out) == []


# SIZES OUTSIDE THE PRIMITIVES' RANGE

@pytest.mark.parametrize("cell, device, field, value", [
    ("gu_c2_x1", "MN1", "w", "5.0"),
    ("gu_c2_x1", "MPO", "w", "5.0"),
    ("gu_c2_x1", "MNK", "w", "0.145"),
    ("gu_c2_x1", "MPK", "l", "0.125"),
    ("gu_c2_x1", "MN2", "w", "0.601"),
    ("gu_dcvsl_xor2", "MNF", "w", "5.0"),
    ("gu_dcvsl_xor2", "MN1", "w", "0.965"),
    ("gu_dcvsl_xor2", "MPP1", "w", "1.245"),
    ("gu_dcvsl_xor2", "MWP1", "l", "2.005"),
])
def test_size_outside_range_fails(tmp_path, capsys, monkeypatch, cell, device, field, value):
    schematic_copy(tmp_path, monkeypatch, cell, set_size(device, field, value))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 1
    assert f"{cell}: {device} {field} = {value}" in error
    assert contents(out) == []


@pytest.mark.parametrize("cell, device, value", [
    ("gu_dcvsl_xor2", "MN1", "0.75"), ("gu_dcvsl_xor2", "MPP1", "0.75"), ("gu_dcvsl_xor2", "MNX2", "0.75"),
    ("gu_dcvsl_xor2", "MNF", "0.96"), ("gu_tgedcvsl_xor2", "MNT1", "0.75"), ("gu_tgedcvsl_xor2", "MNF", "0.75"),
    ("gu_tgedcvsl_xor2", "MTN3", "0.5"), ("gu_tgedcvsl_xor2", "MIN2", "0.5"), ("gu_tgedcvsl_xor2", "MTP2", "0.65"),
    ("gu_tgedcvsl_xor2", "MIP1", "0.6"),
])
def test_size_at_routing_limit_builds(tmp_path, capsys, monkeypatch, cell, device, value):
    schematic_copy(tmp_path, monkeypatch, cell, set_size(device, "w", value))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 0, error
    assert contents(out) == [f"{cell}.gds"]


@pytest.mark.parametrize("cell, device, value", [
    ("gu_dcvsl_xor2", "MN1", "0.755"), ("gu_dcvsl_xor2", "MPP1", "0.755"), ("gu_dcvsl_xor2", "MSP2", "0.755"),
    ("gu_dcvsl_xor2", "MN1", "0.96"), ("gu_dcvsl_xor2", "MPP1", "1.24"), ("gu_tgedcvsl_xor2", "MNT2", "0.755"),
    ("gu_tgedcvsl_xor2", "MNF", "0.755"),
    ("gu_tgedcvsl_xor2", "MTN3", "0.505"), ("gu_tgedcvsl_xor2", "MIN2", "0.505"),
    ("gu_tgedcvsl_xor2", "MTP2", "0.655"), ("gu_tgedcvsl_xor2", "MIP1", "0.605"),
])
def test_size_past_routing_limit_fails(tmp_path, capsys, monkeypatch, cell, device, value):
    schematic_copy(tmp_path, monkeypatch, cell, set_size(device, "w", value))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 1
    assert f"{cell}: {device} w = {value} leaves no room for the routing levels" in error
    assert contents(out) == []


def test_foot_off_the_finger_grid_fails(tmp_path, capsys, monkeypatch):
    schematic_copy(tmp_path, monkeypatch, "gu_dcvsl_xor2", set_size("MNF", "w", "0.745"))
    out = tmp_path / "gds"
    code, error = run(capsys, "gu_dcvsl_xor2", "--out", out)
    assert code == 1
    assert "gu_dcvsl_xor2: MNF w = 0.745 cannot be split into two fingers on the grid" in error
    assert contents(out) == []


def test_size_check_raises_layout_error(monkeypatch, tmp_path):
    schematic_copy(tmp_path, monkeypatch, "gu_c2_x1", set_size("MNO", "w", "5.0"))
    with pytest.raises(build.LayoutError, match=r"gu_c2_x1: MNO w = 5\.0 is outside"):
        build.build_cell("gu_c2_x1", tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


# WRITE FAILURE

def test_failed_write_leaves_no_partial_file(tmp_path, capsys, monkeypatch):
    def write_half(layout, path, *arguments):
        Path(path).write_bytes(b"\x00\x06\x00\x02\x02\x58")
        raise RuntimeError("disk full in Layout.write")

    monkeypatch.setattr(db.Layout, "write", write_half)
    out = tmp_path / "gds"
    code, error = run(capsys, "gu_c2_x1", "--out", out)
    assert code == 1 and "disk full" in error
    assert contents(out) == []


# KIT ROOT

def test_template_tool_with_wrong_kit_root_fails(tmp_path, capsys, monkeypatch):
    spec = importlib.util.spec_from_file_location("measure_template_kit", ROOT / "tools" / "measure_template.py")
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "template.py"
    code = tool.main(["--out", str(out)])
    error = capsys.readouterr().err
    assert code == 1
    assert "GDS not found" in error and str(tmp_path / "nokit") in error
    assert not out.exists()
