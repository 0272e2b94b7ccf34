import os
import re

import klayout.db as db
import pytest

from gudrel import lef
from gudrel.lef import LefError, write_lef

KIT_STDCELL = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
FAKE = "gu_fake_x1"
FAKE_DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}

M1, M1_PIN, M1_TEXT, M2, VIA1, BOUNDARY = (8, 0), (8, 2), (8, 25), (10, 0), (19, 0), (189, 4)


# LAYOUT BUILDING
def fake_shapes():
    return {
        M1: [
            (0, -220, 1920, 220),  # VSS rail
            (330, 220, 590, 1200),  # VSS strap
            (0, 3560, 1920, 4000),  # VDD rail
            (300, 1500, 560, 1900),  # A
            (1400, 600, 1660, 3200),  # Y, drawn as two boxes forming an L
            (1100, 600, 1660, 860),
            (800, 2200, 1060, 3100),  # internal island
        ],
        M1_PIN: [(300, 1500, 560, 1900), (1400, 600, 1660, 3200)],
        M2: [(700, 2400, 1300, 2600)],
        VIA1: [(835, 2405, 1025, 2595)],
        BOUNDARY: [(0, 0, 1920, 3780)],
    }


def fake_labels():
    return [("VSS", 960, 0), ("VDD", 960, 3780), ("A", 430, 1700), ("Y", 1530, 1900)]


def make_gds(path, shapes, labels, cell_name=FAKE, polygons=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    for (layer, datatype), points in (polygons or {}).items():
        cell.shapes(layout.layer(layer, datatype)).insert(db.Polygon([db.Point(x, y) for x, y in points]))
    text_index = layout.layer(*M1_TEXT)
    for name, x, y in labels:
        cell.shapes(text_index).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    return str(path)


def fake_gds(tmp_path, shapes=None, labels=None, polygons=None):
    return make_gds(
        tmp_path / f"{FAKE}.gds",
        fake_shapes() if shapes is None else shapes,
        fake_labels() if labels is None else labels,
        polygons=polygons,
    )


# LEF READING
def read_macro(text, name):
    body = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.M | re.S)
    assert body, f"no MACRO {name}"
    macro = {"pins": {}, "obs": {}}
    owner, layer = None, None
    for line in body.group(1).splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif keyword == "SITE":
            macro["site"] = words[1]
        elif keyword in ("CLASS", "SYMMETRY", "ORIGIN", "FOREIGN") and owner is None:
            macro[keyword.lower()] = " ".join(words[1:])
        elif keyword == "PIN":
            owner = macro["pins"].setdefault(words[1], {"rects": {}})
        elif keyword == "OBS":
            owner = {"rects": macro["obs"]}
        elif keyword in ("DIRECTION", "USE", "SHAPE") and owner is not None:
            owner[keyword.lower()] = words[1]
        elif keyword == "LAYER" and len(words) == 2:
            layer = words[1]
        elif keyword == "RECT":
            owner["rects"].setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
    return macro


def region_of(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*(round(value * 1000) for value in rect)))
    return region.merged()


def run_fake(tmp_path, directions=None, **changes):
    gds = fake_gds(tmp_path, **changes)
    out = tmp_path / "lef" / f"{FAKE}.lef"
    write_lef(gds, FAKE, str(out), FAKE_DIRECTIONS if directions is None else directions)
    return out.read_text()


# FAKE CELL
def test_fake_cell_header_and_size(tmp_path):
    text = run_fake(tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("#") and "gudrel/lef.py" in lines[0]
    assert lines[1:4] == ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert lines[-1] == "END LIBRARY"
    macro = read_macro(text, FAKE)
    assert macro["size"] == (1.92, 3.78)
    assert macro["site"] == "CoreSite"
    assert macro["class"] == "CORE"
    assert macro["origin"] == "0 0"
    assert macro["foreign"] == f"{FAKE} 0 0"
    assert macro["symmetry"] == "X Y"


def test_fake_cell_pins(tmp_path):
    pins = read_macro(run_fake(tmp_path), FAKE)["pins"]
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]
    assert (pins["A"]["direction"], pins["A"]["use"]) == ("INPUT", "SIGNAL")
    assert (pins["Y"]["direction"], pins["Y"]["use"]) == ("OUTPUT", "SIGNAL")
    assert (pins["VDD"]["direction"], pins["VDD"]["use"], pins["VDD"]["shape"]) == ("INOUT", "POWER", "ABUTMENT")
    assert (pins["VSS"]["direction"], pins["VSS"]["use"], pins["VSS"]["shape"]) == ("INOUT", "GROUND", "ABUTMENT")
    assert pins["A"]["rects"] == {"Metal1": [(0.3, 1.5, 0.56, 1.9)]}
    assert pins["VDD"]["rects"] == {"Metal1": [(0.0, 3.56, 1.92, 4.0)]}
    assert pins["VSS"]["rects"] == {"Metal1": [(0.0, -0.22, 1.92, 0.22), (0.33, 0.22, 0.59, 1.2)]}
    assert pins["Y"]["rects"] == {"Metal1": [(1.1, 0.6, 1.66, 0.86), (1.4, 0.86, 1.66, 3.2)]}


def test_fake_cell_obstructions(tmp_path):
    text = run_fake(tmp_path)
    assert read_macro(text, FAKE)["obs"] == {
        "Metal1": [(0.8, 2.2, 1.06, 3.1)],
        "Via1": [(0.835, 2.405, 1.025, 2.595)],
        "Metal2": [(0.7, 2.4, 1.3, 2.6)],
    }
    obstruction = text[text.index("  OBS") :]
    assert obstruction.index("LAYER Metal1") < obstruction.index("LAYER Via1") < obstruction.index("LAYER Metal2")


def test_every_metal_shape_is_written(tmp_path):
    macro = read_macro(run_fake(tmp_path), FAKE)
    written = [rect for pin in macro["pins"].values() for rect in pin["rects"]["Metal1"]]
    written += macro["obs"]["Metal1"]
    drawn = db.Region()
    for box in fake_shapes()[M1]:
        drawn.insert(db.Box(*box))
    assert (region_of(written) ^ drawn.merged()).is_empty()
    assert region_of(written).area() == sum(db.Box(*(round(v * 1000) for v in rect)).area() for rect in written)


def test_no_obstruction_block_without_unlabelled_metal(tmp_path):
    shapes = fake_shapes()
    shapes[M1].remove((800, 2200, 1060, 3100))
    shapes[M2] = []
    shapes[VIA1] = []
    text = run_fake(tmp_path, shapes=shapes)
    assert "OBS" not in text


def test_output_is_deterministic(tmp_path):
    first = run_fake(tmp_path)
    shapes = {layer: list(reversed(boxes)) for layer, boxes in fake_shapes().items()}
    again = tmp_path / "again"
    again.mkdir()
    second = run_fake(again, shapes=shapes, labels=list(reversed(fake_labels())))
    assert first == second


def test_island_with_hole_is_written_whole(tmp_path):
    shapes = fake_shapes()
    shapes[M1].remove((800, 2200, 1060, 3100))
    shapes[M1] += [(700, 2000, 1300, 2100), (700, 3000, 1300, 3100), (700, 2100, 800, 3000), (1200, 2100, 1300, 3000)]
    rects = read_macro(run_fake(tmp_path, shapes=shapes), FAKE)["obs"]["Metal1"]
    assert region_of(rects).area() == 600 * 1100 - 400 * 900
    ring = db.Region(db.Box(700, 2000, 1300, 3100)) - db.Region(db.Box(800, 2100, 1200, 3000))
    assert (region_of(rects) ^ ring).is_empty()


# DECOMPOSITION
def comb(horizontal):
    if horizontal:
        return [(700, 2000, 1300, 2100), (700, 2100, 800, 2600), (950, 2100, 1050, 2600), (1200, 2100, 1300, 2600)]
    return [(700, 2000, 800, 2600), (800, 2000, 1300, 2100), (800, 2250, 1300, 2350), (800, 2500, 1300, 2600)]


@pytest.mark.parametrize("horizontal, expected", [(True, 4), (False, 4)])
def test_decomposition_keeps_the_shorter_slicing(tmp_path, horizontal, expected):
    shapes = fake_shapes()
    shapes[M1].remove((800, 2200, 1060, 3100))
    shapes[M1] += comb(horizontal)
    shapes[M2], shapes[VIA1] = [], []
    rects = read_macro(run_fake(tmp_path, shapes=shapes), FAKE)["obs"]["Metal1"]
    assert len(rects) == expected
    bar = (0.7, 2.0, 1.3, 2.1) if horizontal else (0.7, 2.0, 0.8, 2.6)
    assert bar in rects


@pytest.mark.parametrize("strap", [None, (1700, 220, 1920, 1200), (0, 220, 220, 1200)])
def test_rail_with_strap_stays_one_rectangle(tmp_path, strap):
    shapes = fake_shapes()
    if strap:
        shapes[M1].append(strap)
    rects = read_macro(run_fake(tmp_path, shapes=shapes), FAKE)["pins"]["VSS"]["rects"]["Metal1"]
    assert (0.0, -0.22, 1.92, 0.22) in rects


# KIT CELL
def kit_inv(tmp_path):
    layout = db.Layout()
    layout.read(os.path.join(KIT_STDCELL, "gds", "sg13g2_stdcell.gds"))
    path = tmp_path / "sg13g2_inv_1.gds"
    layout.cell("sg13g2_inv_1").write(str(path))
    return str(path)


def test_kit_inverter_matches_kit_lef(tmp_path):
    out = tmp_path / "sg13g2_inv_1.lef"
    write_lef(kit_inv(tmp_path), "sg13g2_inv_1", str(out), {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    ours = read_macro(out.read_text(), "sg13g2_inv_1")
    with open(os.path.join(KIT_STDCELL, "lef", "sg13g2_stdcell.lef")) as stream:
        kit = read_macro(stream.read(), "sg13g2_inv_1")
    assert ours["size"] == kit["size"] == (1.44, 3.78)
    assert ours["site"] == kit["site"]
    for pin in ("A", "Y"):
        assert sorted(ours["pins"][pin]["rects"]["Metal1"]) == sorted(kit["pins"][pin]["rects"]["Metal1"])
        assert ours["pins"][pin]["direction"] == kit["pins"][pin]["direction"]
    for pin in ("VDD", "VSS"):
        difference = region_of(ours["pins"][pin]["rects"]["Metal1"]) ^ region_of(kit["pins"][pin]["rects"]["Metal1"])
        assert difference.is_empty()
    assert ours["obs"] == {}


# FAILURES
def expect_failure(tmp_path, message, gds=None, cell=FAKE, directions=None):
    out = tmp_path / "out" / f"{cell}.lef"
    with pytest.raises(LefError, match=message):
        write_lef(gds or fake_gds(tmp_path), cell, str(out), FAKE_DIRECTIONS if directions is None else directions)
    assert not out.exists()
    assert not (out.parent.exists() and os.listdir(out.parent))


def test_missing_gds_fails(tmp_path):
    expect_failure(tmp_path, "no GDS file at", gds=str(tmp_path / "absent.gds"))


@pytest.mark.parametrize("content", [b"not a stream file\n" * 4, b""])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    expect_failure(tmp_path, "cannot read GDS", gds=str(path))


def test_unknown_cell_fails(tmp_path):
    expect_failure(tmp_path, "cell gu_other_x1 is not in", gds=fake_gds(tmp_path), cell="gu_other_x1")


def test_port_without_label_fails(tmp_path):
    expect_failure(tmp_path, "no Metal1 label for ports: B", directions={**FAKE_DIRECTIONS, "B": "INPUT"})


def test_label_naming_no_port_fails(tmp_path):
    gds = fake_gds(tmp_path, labels=fake_labels() + [("C", 930, 2600)])
    expect_failure(tmp_path, "labels that name no port: C", gds=gds)


@pytest.mark.parametrize("labels", [[("Y", 430, 1600)], [("VDD", 1530, 1000)], [("A", 930, 2600), ("Y", 930, 2700)]])
def test_short_between_ports_fails(tmp_path, labels):
    gds = fake_gds(tmp_path, labels=fake_labels() + labels)
    expect_failure(tmp_path, "shorts", gds=gds)


def test_two_labels_of_one_port_on_one_region_pass(tmp_path):
    pins = read_macro(run_fake(tmp_path, labels=fake_labels() + [("VSS", 460, 1000)]), FAKE)["pins"]
    assert len(pins["VSS"]["rects"]["Metal1"]) == 2


def test_one_port_on_two_regions_writes_both(tmp_path):
    text = run_fake(tmp_path, labels=fake_labels() + [("A", 930, 2600)])
    macro = read_macro(text, FAKE)
    assert macro["pins"]["A"]["rects"]["Metal1"] == [(0.3, 1.5, 0.56, 1.9), (0.8, 2.2, 1.06, 3.1)]
    assert "Metal1" not in macro["obs"]


def test_missing_boundary_fails(tmp_path):
    shapes = fake_shapes()
    del shapes[BOUNDARY]
    expect_failure(tmp_path, "no prBoundary", gds=fake_gds(tmp_path, shapes=shapes))


@pytest.mark.parametrize("boxes", [[(5, 0, 1925, 3780)], [(0, 0, 960, 3780), (1000, 0, 1920, 3780)]])
def test_misplaced_boundary_fails(tmp_path, boxes):
    shapes = fake_shapes()
    shapes[BOUNDARY] = boxes
    expect_failure(tmp_path, "prBoundary", gds=fake_gds(tmp_path, shapes=shapes))


def test_label_off_metal_fails(tmp_path):
    gds = fake_gds(tmp_path, labels=fake_labels() + [("A", 1300, 1700)])
    expect_failure(tmp_path, "label A at \\(1300, 1700\\) is on no Metal1", gds=gds)


@pytest.mark.parametrize("left, fails", [(805, False), (801, True)])
def test_grid(tmp_path, left, fails):
    shapes = fake_shapes()
    shapes[M1].remove((800, 2200, 1060, 3100))
    shapes[M1].append((left, 2200, 1060, 3100))
    if fails:
        expect_failure(tmp_path, "off the 0.005 um grid", gds=fake_gds(tmp_path, shapes=shapes))
    else:
        assert (0.805, 2.2, 1.06, 3.1) in read_macro(run_fake(tmp_path, shapes=shapes), FAKE)["obs"]["Metal1"]


def test_non_manhattan_metal_fails(tmp_path):
    gds = fake_gds(tmp_path, polygons={M2: [(1400, 3300), (1600, 3300), (1500, 3400)]})
    expect_failure(tmp_path, "not Manhattan", gds=gds)


@pytest.mark.parametrize("layer", [(30, 0), (10, 2), (8, 22)])
def test_metal_outside_the_abstract_fails(tmp_path, layer):
    shapes = fake_shapes()
    shapes[layer] = [(700, 2400, 1300, 2600)]
    expect_failure(tmp_path, f"shapes on {layer[0]}/{layer[1]}", gds=fake_gds(tmp_path, shapes=shapes))


def test_pin_shape_outside_drawing_fails(tmp_path):
    shapes = fake_shapes()
    shapes[M1_PIN].append((1300, 1500, 1350, 1550))
    expect_failure(tmp_path, "pin shapes outside Metal1 drawing", gds=fake_gds(tmp_path, shapes=shapes))


@pytest.mark.parametrize(
    "directions, message",
    [({**FAKE_DIRECTIONS, "A": "IN"}, "direction IN"), ({**FAKE_DIRECTIONS, "VDD": "INPUT"}, "must be INOUT")],
)
def test_bad_direction_fails(tmp_path, directions, message):
    expect_failure(tmp_path, message, directions=directions)


def test_failure_keeps_an_earlier_output(tmp_path):
    out = tmp_path / "kept.lef"
    out.write_text("earlier\n")
    with pytest.raises(LefError):
        write_lef(str(tmp_path / "absent.gds"), FAKE, str(out), FAKE_DIRECTIONS)
    assert out.read_text() == "earlier\n"
    assert os.listdir(tmp_path) == ["kept.lef"]


# COMMAND LINE
FAKE_CDL = f"""* {FAKE}
.SUBCKT {FAKE} A Y
+ VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
"""


def run_command(tmp_path, cdl_text, capsys):
    cdl = tmp_path / f"{FAKE}.cdl"
    cdl.write_text(cdl_text)
    out = tmp_path / "build" / "lef" / f"{FAKE}.lef"
    status = lef.main(["--gds", fake_gds(tmp_path), "--cdl", str(cdl), "--out", str(out), FAKE])
    return status, out, capsys.readouterr().err


def test_command_line_writes_lef(tmp_path, capsys):
    status, out, error = run_command(tmp_path, FAKE_CDL, capsys)
    assert (status, error) == (0, "")
    pins = read_macro(out.read_text(), FAKE)["pins"]
    assert {name: pin["direction"] for name, pin in pins.items()} == FAKE_DIRECTIONS


@pytest.mark.parametrize(
    "cdl_text, message",
    [
        (FAKE_CDL.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""), "no \\*.PININFO"),
        (FAKE_CDL.replace("Y:O", "Y:X"), "cannot read PININFO entry 'Y:X'"),
        (FAKE_CDL.replace("Y:O", "Y"), "cannot read PININFO entry 'Y'"),
        (FAKE_CDL.replace(" Y:O", ""), "differ from the .SUBCKT ports"),
        (FAKE_CDL.replace("VSS:B", "VSS:B A:I"), "lists A twice"),
        (FAKE_CDL.replace(f".SUBCKT {FAKE}", ".SUBCKT gu_other_x1"), f"has no .SUBCKT {FAKE}"),
    ],
)
def test_command_line_bad_cdl_fails(tmp_path, capsys, cdl_text, message):
    status, out, error = run_command(tmp_path, cdl_text, capsys)
    assert status == 1
    assert re.search(message, error)
    assert not out.exists()


def test_command_line_missing_cdl_fails(tmp_path, capsys):
    out = tmp_path / f"{FAKE}.lef"
    status = lef.main(["--gds", fake_gds(tmp_path), "--cdl", str(tmp_path / "absent.cdl"), "--out", str(out), FAKE])
    assert status == 1
    assert "cannot read CDL file" in capsys.readouterr().err
    assert not out.exists()
