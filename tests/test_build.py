import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from gudrel import build, cdl, lef, pinaccess, primitives
from gudrel.cells import PCELLS, base, dynamic, gu_ac2p_x1, gu_c2_x1, gu_cd2_x1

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


@pytest.mark.parametrize("cell, device", [("gu_dcvsl_xor2", "MNF"), ("gu_c2_x1", "MNK2"), ("gu_c2_x1", "MPKA")])
def test_schematic_without_device_fails(tmp_path, capsys, monkeypatch, cell, device):
    schematic_copy(tmp_path, monkeypatch, cell, lambda text: re.sub(rf"^{device} .*\n", "", text, flags=re.MULTILINE))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 1 and f"{cell} has no device {device}" in error
    assert contents(out) == []


# SIZES OUTSIDE THE PRIMITIVES' RANGE

@pytest.mark.parametrize("cell, device, field, value", [
    ("gu_c2_x1", "MN1", "w", "5.0"),
    ("gu_c2_x1", "MPO", "w", "5.0"),
    ("gu_c2_x1", "MNK1", "w", "0.145"),
    ("gu_c2_x1", "MPKB", "l", "0.125"),
    ("gu_c2_x1", "MN2", "w", "0.601"),
    ("gu_dcvsl_xor2", "MNF", "w", "5.0"),
    ("gu_dcvsl_xor2", "MN1", "w", "0.965"),
    ("gu_dcvsl_xor2", "MPP1", "w", "1.245"),
    ("gu_dcvsl_xor2", "MWP1", "l", "2.005"),
    ("gu_ac2p_x1", "MNK", "w", "0.145"),
    ("gu_ac2p_x1", "MPK", "l", "2.005"),
    ("gu_cd2_x1", "MPBN", "w", "1.245"),
    ("gu_cd2_x1", "MNK", "l", "0.125"),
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
    ("gu_dcvsl_xor2", "MNF", "0.96"), ("gu_tgedcvsl_xor2", "MNT1", "0.75"), ("gu_tgedcvsl_xor2", "MNF", "1.5"),
    ("gu_tgedcvsl_xor2", "MTN3", "0.5"), ("gu_tgedcvsl_xor2", "MIN2", "0.5"), ("gu_tgedcvsl_xor2", "MTP2", "0.65"),
    ("gu_tgedcvsl_xor2", "MIP1", "0.6"), ("gu_cd2_x1", "MNK", "0.3"), ("gu_cd2_x1", "MPK", "0.3"),
    ("gu_cd2_x1", "MNKB", "0.3"), ("gu_cd2_x1", "MPKAN", "0.3"),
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
    ("gu_tgedcvsl_xor2", "MNF", "1.51"),
    ("gu_tgedcvsl_xor2", "MTN3", "0.505"), ("gu_tgedcvsl_xor2", "MIN2", "0.505"),
    ("gu_tgedcvsl_xor2", "MTP2", "0.655"), ("gu_tgedcvsl_xor2", "MIP1", "0.605"),
    ("gu_cd2_x1", "MNK", "0.96"), ("gu_cd2_x1", "MNK", "0.305"), ("gu_cd2_x1", "MPK", "0.305"),
    ("gu_cd2_x1", "MNKB", "0.305"), ("gu_cd2_x1", "MPKAN", "0.305"),
])
def test_size_past_routing_limit_fails(tmp_path, capsys, monkeypatch, cell, device, value):
    schematic_copy(tmp_path, monkeypatch, cell, set_size(device, "w", value))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 1
    assert f"{cell}: {device} w = {value} leaves no room for the routing levels" in error
    assert contents(out) == []


@pytest.mark.parametrize("cell", ["gu_dcvsl_xor2", "gu_tgedcvsl_xor2"])
def test_foot_off_the_finger_grid_fails(tmp_path, capsys, monkeypatch, cell):
    schematic_copy(tmp_path, monkeypatch, cell, set_size("MNF", "w", "0.745"))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 1
    assert f"{cell}: MNF w = 0.745 cannot be split into two fingers on the grid" in error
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


# HANDSHAKE CELLS

HANDSHAKE = {
    "gu_ac2p_x1": ("MP1", "MN1", "MN2", "MPO", "MNO", "MPK", "MNK"),
    "gu_cd2_x1": ("MNA", "MNAN", "MNB", "MNBN", "MPA", "MPAN", "MPB", "MPBN", "MPO", "MNO"),
}
# The keeper devices of gu_cd2_x1 keep their contacts within one contacted Activ height (0.3 um), so they take
# their own narrow and wide ends.
KEEPERS = {"gu_ac2p_x1": (), "gu_cd2_x1": gu_cd2_x1.KEEPER}
# Ends of the size ranges that these cells are drawn for (NMOS 0.15 to 0.74 um wide, PMOS 0.15 to 1.0 um, keeper
# L 0.13 to 2.0 um), with the keeper lengths as (MNK, MPK), and the cell width that each one gives, in sites.
EXTREMES = {
    "narrow": (0.15, 0.15, (0.13, 0.13), {"gu_ac2p_x1": 7, "gu_cd2_x1": 19}),
    "narrow_long_keeper": (0.15, 0.15, (2.0, 2.0), {"gu_ac2p_x1": 10, "gu_cd2_x1": 23}),
    "wide": (0.74, 1.0, (2.0, 2.0), {"gu_ac2p_x1": 10, "gu_cd2_x1": 22}),
    "wide_short_keeper": (0.74, 1.0, (0.13, 0.13), {"gu_ac2p_x1": 6, "gu_cd2_x1": 18}),
    "unequal_odd_keeper": (0.3, 0.5, (1.995, 0.135), {"gu_ac2p_x1": 10, "gu_cd2_x1": 22}),
    "longer_pmos_keeper": (0.74, 1.0, (0.135, 0.5), {"gu_ac2p_x1": 7, "gu_cd2_x1": 19}),
}


def set_sizes(devices, nmos, pmos, keeper, keepers=()):
    def edit(text):
        for device in devices:
            text = set_size(device, "w", nmos if device.startswith("MN") else pmos)(text)
        for device in keepers:
            text = set_size(device, "w", 0.15 if min(nmos, pmos) <= 0.15 else gu_cd2_x1.KEEPER_LIMIT)(text)
        for device, length in zip(("MNK", "MPK"), keeper):
            text = set_size(device, "l", length)(text)
        return text
    return edit


@pytest.mark.parametrize("extreme", sorted(EXTREMES))
@pytest.mark.parametrize("cell", sorted(HANDSHAKE))
def test_handshake_cell_extremes_keep_pin_access(tmp_path, monkeypatch, cell, extreme):
    nmos, pmos, keeper, sites = EXTREMES[extreme]
    copy = schematic_copy(tmp_path, monkeypatch, cell,
                          set_sizes(HANDSHAKE[cell], nmos, pmos, keeper, KEEPERS[cell]))
    gds = build.build_cell(cell, tmp_path / "gds")
    layout = read_gds(gds)
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    assert boundary.width() == sites[cell] * 480
    out = tmp_path / f"{cell}.lef"
    lef.write_lef(str(gds), cell, str(out), lef.cdl_directions(str(copy), cell))
    assert pinaccess.check(out) == []


@pytest.mark.parametrize("cell, device, value", [
    ("gu_ac2p_x1", "MNO", "0.87"), ("gu_ac2p_x1", "MP1", "1.13"), ("gu_cd2_x1", "MNB", "0.87"),
    ("gu_cd2_x1", "MPO", "1.13"),
])
def test_handshake_size_at_channel_limit_builds(tmp_path, capsys, monkeypatch, cell, device, value):
    widest = set_sizes(HANDSHAKE[cell], 0.74, 1.0, (1.0, 1.0))
    schematic_copy(tmp_path, monkeypatch, cell, lambda text: set_size(device, "w", value)(widest(text)))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 0, error
    assert contents(out) == [f"{cell}.gds"]


@pytest.mark.parametrize("cell, device, value", [
    ("gu_ac2p_x1", "MNO", "0.875"), ("gu_ac2p_x1", "MP1", "1.135"), ("gu_cd2_x1", "MNB", "0.875"),
    ("gu_cd2_x1", "MPO", "1.135"),
])
def test_handshake_size_past_channel_limit_fails(tmp_path, capsys, monkeypatch, cell, device, value):
    widest = set_sizes(HANDSHAKE[cell], 0.74, 1.0, (1.0, 1.0))
    schematic_copy(tmp_path, monkeypatch, cell, lambda text: set_size(device, "w", value)(widest(text)))
    out = tmp_path / "gds"
    code, error = run(capsys, cell, "--out", out)
    assert code == 1
    assert re.search(rf"{cell}: the channel between y=\S+ and y=\S+ is too narrow", error)
    assert contents(out) == []


# Channel levels: 0.39 um from the qn wire to the output wire, plus twice the clearance (0.28 um) to the rows.
@pytest.mark.parametrize("p_bottom, fits", [(2.15, True), (2.145, False)])
def test_narrowest_channel(p_bottom, fits):
    if fits:
        assert gu_ac2p_x1.channel_levels("x", 1.2, p_bottom) == pytest.approx((1.48, 1.675, 1.87))
    else:
        with pytest.raises(build.LayoutError, match="x: the channel between y=1.200 and y=2.145 is too narrow"):
            gu_ac2p_x1.channel_levels("x", 1.2, p_bottom)


@pytest.mark.parametrize("floor, low", [(1.5, 1.5), (1.45, 1.48)])
def test_channel_floor_takes_the_higher_level(floor, low):
    assert gu_ac2p_x1.channel_levels("x", 1.2, 2.5, floor=floor)[0] == pytest.approx(low)


def strips(*rows):
    return {"contacts": {f"net{index}": [row] for index, row in enumerate(rows)}}


# Input pins: the lowest landing of a low pin and the highest of a high pin are 0.38 um apart at least.
@pytest.mark.parametrize("p_strip, fits", [(2.23, True), (2.225, False)])
def test_input_pins_need_two_landings(p_strip, fits):
    geometry = strips(("n", 0.3, 0.5, 1.2), ("p", 0.3, p_strip, 3.2))
    levels = (1.5, 1.7, 1.9)
    if fits:
        assert gu_ac2p_x1.pin_limits("x", geometry, levels) == (pytest.approx((1.38, 1.95)),
                                                               pytest.approx((1.45, 2.05)))
    else:
        with pytest.raises(build.LayoutError, match="x: no room for the input pins"):
            gu_ac2p_x1.pin_limits("x", geometry, levels)


@pytest.mark.parametrize("order", [1, -1])
def test_input_pins_clear_the_highest_and_lowest_strips(order):
    rows = [("n", 0.3, 0.5, 1.0), ("n", 1.3, 0.5, 1.15), ("p", 0.3, 2.4, 3.2), ("p", 1.3, 2.35, 3.2)]
    geometry = strips(*rows[::order])
    low_pin, high_pin = gu_ac2p_x1.pin_limits("x", geometry, (1.5, 1.75, 2.0))
    assert (low_pin[0], high_pin[1]) == pytest.approx((1.33, 2.17))


def test_input_pins_clear_a_wire_above_the_strips():
    geometry = strips(("n", 0.3, 0.5, 0.76), ("p", 0.3, 2.4, 3.2))
    assert gu_ac2p_x1.pin_limits("x", geometry, (1.5, 1.75, 2.0), metal_top=1.1)[0][0] == pytest.approx(1.28)


def test_input_pins_without_pmos_strip_fail():
    with pytest.raises(build.LayoutError, match="x: no PMOS contact strip"):
        gu_ac2p_x1.pin_limits("x", strips(("n", 0.3, 0.5, 1.2)), (1.5, 1.7, 1.9))


# Pin spans: the wire and a Via1 landing (0.21 um of Metal1) on the nearest 0.48 um track.
@pytest.mark.parametrize("x, span", [(0.48, (0.375, 0.585)), (0.515, (0.375, 0.595)), (0.72, (0.375, 0.8)),
                                     (0.725, (0.645, 1.065))])
def test_pin_span_takes_the_nearest_track(x, span):
    assert gu_ac2p_x1.pin_span(x) == pytest.approx(span)


def test_inputs_are_spread_for_their_contacts_and_pins():
    device = gu_ac2p_x1.sized({"MA": (0.5, 0.13), "MB": (0.5, 0.13)})
    cols = [
        primitives.Column("diffusion", nmos=primitives.Node("VSS")),
        primitives.Column("gate", nmos=device("MA", "A")),
        primitives.Column("diffusion", nmos=primitives.Node("n1", contact=False)),
        primitives.Column("gate", nmos=device("MB", "B")),
        primitives.Column("diffusion", nmos=primitives.Node("Y")),
    ]
    last = gu_ac2p_x1.align_inputs(cols, [1, 3])
    first = gu_ac2p_x1.pin_span(cols[1].centre)
    assert cols[3].centre - cols[1].centre >= 0.48 - 1e-9
    assert last[0] - first[1] >= 0.18 - 1e-9
    assert cols[2].x1 - cols[2].x0 == pytest.approx(0.35)


@pytest.mark.parametrize("spans, space", [
    ([(0.0, 0.295)], 0.18), ([(0.0, 0.3)], 0.22), ([(0.0, 0.21), (1.0, 1.3)], 0.22), ([(1.0, 1.3), (0.0, 0.21)], 0.22),
])
def test_wide_pin_keeps_the_wide_line_space(spans, space):
    assert gu_ac2p_x1.spacing(*spans) == pytest.approx(space)


# The joining line keeps the shorter gate's length whichever row holds it, and an odd length takes its
# contact on the grid point left of the middle.
@pytest.mark.parametrize("nmos, pmos, line, x", [
    ((1.0, 3.0), (1.935, 2.065), (1935, 2065), 2.0),
    ((1.935, 2.065), (1.0, 3.0), (1935, 2065), 2.0),
    ((1.0, 3.0), (1.935, 2.07), (1935, 2070), 2.0),
    ((1.935, 2.07), (1.0, 3.0), (1935, 2070), 2.0),
])
def test_joined_gates_keep_the_shorter_length(layout_cell, nmos, pmos, line, x):
    drawer = primitives.Drawer(layout_cell)
    gates = {"MN": (*nmos, 0.3, 1.4), "MP": (*pmos, 2.5, 3.48)}
    assert base.join_gates(drawer, gates, "MN", "MP") == pytest.approx(x)
    poly = db.Region(layout_cell.begin_shapes_rec(layout_cell.layout().layer(5, 0)))
    assert poly.bbox() == db.Box(line[0], 1390, line[1], 2510)


@pytest.mark.parametrize("nmos, pmos, shared", [
    ((1.0, 1.5), (1.0, 1.13), True), ((1.0, 1.5), (0.995, 1.125), False),
    ((1.0, 1.13), (1.0, 1.5), True), ((0.995, 1.125), (1.0, 1.5), False),
])
def test_joined_gates_that_are_not_nested_fail(layout_cell, nmos, pmos, shared):
    drawer = primitives.Drawer(layout_cell)
    gates = {"MN": (*nmos, 0.3, 1.4), "MP": (*pmos, 2.5, 3.48)}
    if shared:
        base.join_gates(drawer, gates, "MN", "MP")
    else:
        with pytest.raises(primitives.LayoutError, match="MN and MP are not nested"):
            base.join_gates(drawer, gates, "MN", "MP")


def test_ac2p_contacts_gates_with_the_shared_definition():
    assert gu_ac2p_x1.gate_contact is base.gate_contact


@pytest.fixture
def layout_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("probe")


# A gate longer than the line that joins it to the other row, ending less than Gat_b (0.18 um) from the contact pad
# (y 1.87 to 2.17 here), has the gap filled.
@pytest.mark.parametrize("longer, end, filled", [
    ("MP", 2.345, True), ("MP", 2.35, False), ("MN", 1.695, True), ("MN", 1.69, False),
])
def test_gate_contact_fills_a_gap_beside_a_longer_gate(layout_cell, longer, end, filled):
    short, long = (1.935, 2.065), (1.75, 2.25)
    nmos_top, pmos_bottom = (1.4, end) if longer == "MP" else (end, 2.6)
    gates = {"MN": (*(long if longer == "MN" else short), 0.3, nmos_top),
             "MP": (*(long if longer == "MP" else short), pmos_bottom, 3.48)}
    drawer = primitives.Drawer(layout_cell)
    assert base.gate_contact(drawer, gates, "MN", "MP", 2.02, "horizontal") == pytest.approx(2.0)
    poly = db.Region(layout_cell.begin_shapes_rec(layout_cell.layout().layer(5, 0))).merged()
    y0, y1 = (2170, round(end * 1000)) if longer == "MP" else (round(end * 1000), 1870)
    assert (db.Region(db.Box(1870, y0, 2130, y1)) - poly).is_empty() == filled


# A strap from the left meets the line above a longer NMOS, or from the right below a longer PMOS, and the gap
# is filled between the gate and the strap over the x range they share.
@pytest.mark.parametrize("longer, gap, filled", [
    ("MN", 0.175, True), ("MN", 0.18, False), ("MN", 0.185, False),
    ("MP", 0.175, True), ("MP", 0.18, False), ("MP", 0.185, False),
])
def test_strap_beside_a_longer_gate_is_filled_below_gat_b(layout_cell, longer, gap, filled):
    short, long = (1.935, 2.065), (1.75, 2.25)
    gates = {"MN": (*(long if longer == "MN" else short), 0.3, 1.0),
             "MP": (*(long if longer == "MP" else short), 2.5, 3.48)}
    if longer == "MN":
        box, fill = (0.5, 1.0 + gap, 2.0, 1.16 + gap), db.Box(1750, 990, 2000, round((1.01 + gap) * 1000))
    else:
        box, fill = (2.0, 2.34 - gap, 3.0, 2.5 - gap), db.Box(2000, round((2.49 - gap) * 1000), 2250, 2510)
    base.fill_notches(primitives.Drawer(layout_cell), gates, "MN", "MP", box)
    poly = db.Region(layout_cell.begin_shapes_rec(layout_cell.layout().layer(5, 0))).merged()
    assert (poly ^ (db.Region(fill) if filled else db.Region())).is_empty()


@pytest.mark.parametrize("gates, box", [
    ({"MN": (1.935, 2.065, 0.3, 1.0), "MP": (1.935, 2.065, 2.5, 3.48)}, (0.5, 1.1, 2.0, 1.26)),
    ({"MN": (1.75, 2.25, 0.3, 1.0), "MP": (1.935, 2.065, 2.5, 3.48)}, (2.3, 1.1, 3.0, 1.26)),
    ({"MN": (1.75, 2.25, 0.3, 1.0), "MP": (1.935, 2.065, 2.5, 3.48)}, (0.5, 1.0, 2.0, 1.16)),
    ({"MN": (1.75, 2.25, 0.3, 1.0), "MP": (1.935, 2.065, 2.5, 3.48)}, (0.5, 0.9, 2.0, 1.06)),
])
def test_no_fill_beside_a_gate_no_longer_than_the_line_or_apart_from_the_box(layout_cell, gates, box):
    base.fill_notches(primitives.Drawer(layout_cell), gates, "MN", "MP", box)
    assert db.Region(layout_cell.begin_shapes_rec(layout_cell.layout().layer(5, 0))).is_empty()


@pytest.mark.parametrize("box", [(2.0, 1.1, 0.5, 1.26), (0.5, 1.26, 2.0, 1.1), (0.5, 1.1, 0.5, 1.26)])
def test_empty_strap_box_fails(layout_cell, box):
    gates = {"MN": (1.75, 2.25, 0.3, 1.0), "MP": (1.935, 2.065, 2.5, 3.48)}
    with pytest.raises(primitives.LayoutError, match="is empty"):
        base.fill_notches(primitives.Drawer(layout_cell), gates, "MN", "MP", box)


def test_strap_beside_an_unknown_gate_fails(layout_cell):
    gates = {"MN": (1.75, 2.25, 0.3, 1.0)}
    with pytest.raises(KeyError, match="MP"):
        base.fill_notches(primitives.Drawer(layout_cell), gates, "MN", "MP", (0.5, 1.1, 2.0, 1.26))


# Another net's Metal1 stands at x 1.0 to 1.16, so a contact's Metal1 must end by 0.82 or start from 1.34.
@pytest.mark.parametrize("net, x, metal, refused", [
    ("ys", 1.42, "vertical", False), ("ys", 1.415, "vertical", True),
    ("ys", 0.74, "vertical", False), ("ys", 0.745, "vertical", True),
    ("ys", 1.47, "horizontal", False), ("ys", 1.465, "horizontal", True),
    ("Y", 1.3, "vertical", False),
])
def test_poly_contact_keeps_m1_space_from_other_nets(layout_cell, net, x, metal, refused):
    wiring = dynamic.Wiring("probe", primitives.Drawer(layout_cell), {"gates": {}, "contacts": {}})
    wiring.box("Y", 1.0, 0.0, 1.16, 3.0)
    if refused:
        with pytest.raises(primitives.LayoutError, match=f"probe: the {net} poly contact at x={x:.3f}"):
            wiring.poly_contact(net, x, 2.0, metal=metal)
    else:
        wiring.poly_contact(net, x, 2.0, metal=metal)


@pytest.mark.parametrize("length, refused", [(0.34, False), (0.335, True)])
def test_short_weak_keeper_is_refused(tmp_path, length, refused):
    declaration = PCELLS["gu_dcvsl_xor2"]
    sizes = build.sizes_from_schematic("gu_dcvsl_xor2", declaration.devices, declaration.fingers)
    sizes.update(MWN2=(0.15, length), MWP2=(0.15, length))
    if refused:
        with pytest.raises(primitives.LayoutError, match="the yns poly contact"):
            build.build_cell("gu_dcvsl_xor2", tmp_path, sizes=sizes)
    else:
        assert build.build_cell("gu_dcvsl_xor2", tmp_path, sizes=sizes).is_file()


# The keeper series nodes of gu_cd2_x1 run on Metal2, which goes to OBS, so it keeps a Metal2 space plus the
# overhang of a router's Via1 pad (0.04 um past a 0.21 um pin) from every input and output pin.
def test_completion_metal2_keeps_off_the_pins(tmp_path):
    layout = read_gds(build.build_cell("gu_cd2_x1", tmp_path / "gds"))
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0)))
    pins = db.Region(top.begin_shapes_rec(layout.layer(8, 2)))
    signals = db.Region([box for box in pins.each() if 500 < box.bbox().center().y < 3280])
    assert not metal2.is_empty() and signals.count() >= 5
    assert (metal2 & signals.sized(round((0.21 + 0.04) * 1000))).is_empty()


# C-ELEMENT

C2_KEEPER = ("MPK1", "MPK2", "MNK1", "MNK2")
# Ends of the size range (NMOS 0.15 to 0.74 um wide, PMOS 0.15 to 1.0 um, L of the devices on Q 0.13 to 2.0 um),
# and the cell width that each gives, in sites.
C2_EXTREMES = {
    "narrow": (0.15, 0.15, 0.13, 9),
    "narrow_long_keeper": (0.15, 0.15, 2.0, 17),
    "wide": (0.74, 1.0, 0.13, 9),
    "wide_long_keeper": (0.74, 1.0, 2.0, 16),
    "odd_keeper": (0.3, 0.5, 0.135, 9),
}


def c2_sizes(nmos, pmos, keeper):
    def edit(text):
        for device in gu_c2_x1.DEVICES:
            text = set_size(device, "w", nmos if device.startswith("MN") else pmos)(text)
        for device in C2_KEEPER:
            text = set_size(device, "l", keeper)(text)
        return text
    return edit


@pytest.mark.parametrize("extreme", sorted(C2_EXTREMES))
def test_c2_extremes_keep_pin_access(tmp_path, monkeypatch, extreme):
    nmos, pmos, keeper, sites = C2_EXTREMES[extreme]
    copy = schematic_copy(tmp_path, monkeypatch, "gu_c2_x1", c2_sizes(nmos, pmos, keeper))
    gds = build.build_cell("gu_c2_x1", tmp_path / "gds")
    layout = read_gds(gds)
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
    assert boundary.width() == sites * 480
    out = tmp_path / "gu_c2_x1.lef"
    lef.write_lef(str(gds), "gu_c2_x1", str(out), lef.cdl_directions(str(copy), "gu_c2_x1"))
    assert pinaccess.check(out) == []


# The least channel is 0.39 um from the B wire to the Q wire, plus 0.28 um to each row: with the widest NMOS at
# 0.74 um the widest PMOS is 1.13 um, and with the widest PMOS at 1.0 um the widest NMOS is 0.87 um.
@pytest.mark.parametrize("device, value", [("MPO", "1.13"), ("MP1", "1.13"), ("MPKB", "1.13"), ("MNO", "0.87"),
                                           ("MN2", "0.87"), ("MNK1", "0.87")])
def test_c2_size_at_channel_limit_builds(tmp_path, capsys, monkeypatch, device, value):
    schematic_copy(tmp_path, monkeypatch, "gu_c2_x1", set_size(device, "w", value))
    out = tmp_path / "gds"
    code, error = run(capsys, "gu_c2_x1", "--out", out)
    assert code == 0, error
    assert contents(out) == ["gu_c2_x1.gds"]


@pytest.mark.parametrize("device, value", [("MPO", "1.135"), ("MP1", "1.135"), ("MPKB", "1.135"), ("MNO", "0.875"),
                                           ("MN2", "0.875"), ("MNK1", "0.875")])
def test_c2_size_past_channel_limit_fails(tmp_path, capsys, monkeypatch, device, value):
    schematic_copy(tmp_path, monkeypatch, "gu_c2_x1", set_size(device, "w", value))
    out = tmp_path / "gds"
    code, error = run(capsys, "gu_c2_x1", "--out", out)
    assert code == 1
    assert re.search(r"gu_c2_x1: the channel between y=\S+ and y=\S+ is too narrow", error)
    assert contents(out) == []


def c2_levels(widest, pmos):
    """Channel levels with every NMOS at 0.74 um and one PMOS, first or last in the table, at pmos."""
    sizes = {name: (0.74 if name.startswith("MN") else 0.15, 0.13) for name in gu_c2_x1.DEVICES}
    sizes[widest] = (pmos, 0.13)
    return gu_c2_x1.channel_levels(sizes)


@pytest.mark.parametrize("widest", ["MP1", "MPKB"])
@pytest.mark.parametrize("pmos, fits", [(1.13, True), (1.135, False)])
def test_c2_narrowest_channel(widest, pmos, fits):
    if fits:
        assert c2_levels(widest, pmos) == pytest.approx((1.5, 1.95, 1.89))
    else:
        with pytest.raises(build.LayoutError, match="gu_c2_x1: the channel between y=1.220 and y=2.165 is too narrow"):
            c2_levels(widest, pmos)
