import re
from collections import Counter

import klayout.db as db
import pytest

from gudrel import cdl, layers, primitives, template
from gudrel.cells import PCELLS
from gudrel.library import library
from gudrel.primitives import LayoutError
from gudrel.rules import RULES

SPLIT = 2000                # dbu between the NMOS and PMOS rows
NMOS_TOP = round((template.NWELL_Y[0] - RULES["NW_d"]) * 1000)
PMOS_BOTTOM = round((template.NWELL_Y[0] + RULES["NW_c"]) * 1000)


# LAYOUT HELPERS

@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


def produce(layout, declaration, **parameters):
    """Runs a PCell's own code, so that its LayoutError reaches the test."""
    pcell = declaration()
    values = [parameters.pop(item.name, item.default) for item in pcell.get_parameters()]
    assert not parameters, f"unknown parameters {parameters}"
    cell = layout.create_cell(f"probe{layout.cells()}")
    pcell.produce(layout, [], values, cell)
    return cell


def region(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec)))


def gate_boxes(cell):
    gates = (region(cell, layers.GATPOLY) & region(cell, layers.ACTIV)).merged()
    boxes = []
    for polygon in gates.each():
        assert polygon.is_box(), f"gate {polygon} is not a rectangle"
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def contact_boxes(cell):
    return [polygon.bbox() for polygon in region(cell, layers.CONT).each()]


def metal_groups(cell):
    """Contact centres held by each merged Metal1 polygon."""
    contacts = region(cell, layers.CONT)
    groups = []
    for polygon in region(cell, layers.METAL1).merged().each():
        inside = contacts.inside(db.Region(polygon))
        groups.append(sorted(box.bbox().center() for box in inside.each()))
    return [group for group in groups if group]


def drawn_empty(cell):
    layout = cell.layout()
    return all(cell.bbox_per_layer(index).empty() for index in layout.layer_indexes())


def error_texts(cell):
    return [shape.text_string for shape in cell.shapes(cell.layout().error_layer()).each() if shape.is_text()]


def um(value):
    return round(value * 1000)


# MOS STACK

@pytest.mark.parametrize("kind, w, l, fingers, shared, per_column", [
    ("n", 0.74, 0.13, 1, False, 2),
    ("p", 0.74, 0.13, 1, False, 2),
    ("n", 0.3, 0.13, 3, False, 1),
    ("p", 0.3, 0.5, 3, True, 1),
    ("n", 0.15, 0.13, 2, True, 1),
    ("p", 0.15, 0.13, 2, False, 1),
    ("n", 0.635, 0.13, 2, False, 1),
    ("n", 0.64, 0.13, 2, False, 2),
    ("p", 0.975, 0.13, 2, False, 2),
    ("p", 0.98, 0.13, 2, False, 3),
    ("n", 0.96, 2.0, 1, False, 2),
    ("p", 1.24, 0.13, 4, True, 3),
    ("n", 0.5, 0.13, 32, False, 1),
    ("p", 0.5, 0.13, 32, True, 1),
])
def test_stack_geometry(layout, kind, w, l, fingers, shared, per_column):
    cell = produce(layout, primitives.MosStack, kind=kind, w=w, l=l, fingers=fingers, shared=shared)

    # GATES
    gates = gate_boxes(cell)
    assert len(gates) == fingers
    assert {(box.width(), box.height()) for box in gates} == {(um(l), um(w))}
    if kind == "n":
        assert all(um(primitives.N_BOTTOM) <= box.bottom and box.top <= NMOS_TOP for box in gates)
        assert all(box.top < SPLIT for box in gates)
    else:
        assert all(PMOS_BOTTOM <= box.bottom and box.top <= um(primitives.P_TOP) for box in gates)
        assert all(box.bottom > SPLIT for box in gates)

    # CONTACTS
    contacts = contact_boxes(cell)
    assert {(box.width(), box.height()) for box in contacts} == {(160, 160)}
    columns = Counter(box.center().x for box in contacts)
    assert len(columns) == (2 if shared else fingers + 1)
    assert set(columns.values()) == {per_column}
    if shared:
        assert all(x < gates[0].left or x > gates[-1].right for x in columns)
    else:
        between = [next(x for x in columns if left.right < x < right.left) for left, right in zip(gates, gates[1:])]
        assert len(set(between)) == fingers - 1

    # ENCLOSURES
    activ = region(cell, layers.ACTIV)
    assert activ.merged().count() == 1
    assert (region(cell, layers.CONT).sized(um(RULES["Cnt_c"])) - activ).is_empty()
    assert (region(cell, layers.CONT) - region(cell, layers.METAL1)).is_empty()


def test_stack_shared_leaves_inner_diffusions_bare(layout):
    plain = produce(layout, primitives.MosStack, kind="n", w=0.74, fingers=3, shared=False)
    shared = produce(layout, primitives.MosStack, kind="n", w=0.74, fingers=3, shared=True)
    assert len(contact_boxes(plain)) == 4 * 2
    assert len(contact_boxes(shared)) == 2 * 2

    # Without inner contacts the gates close up to the GatPoly space.
    def gaps(cell):
        gates = gate_boxes(cell)
        return {right.left - left.right for left, right in zip(gates, gates[1:])}

    assert {(box.width(), box.height()) for box in gate_boxes(shared)} == {(130, 740)}
    assert gaps(shared) == {um(RULES["Gat_b"])}
    assert min(gaps(plain)) >= um(RULES["Cnt_a"] + 2 * RULES["Cnt_f"])


def test_build_stack_matches_pcell(layout):
    cell = layout.create_cell("direct")
    geometry = primitives.build_stack(primitives.Drawer(cell), "p", 0.5, 0.2, 2, False)
    assert sorted(geometry["gates"]) == ["m0", "m1"]
    assert sorted(geometry["contacts"]) == ["d0", "d1", "d2"]
    assert gate_boxes(cell) == gate_boxes(produce(layout, primitives.MosStack, kind="p", w=0.5, l=0.2, fingers=2))


# TRANSMISSION GATE PAIR

@pytest.mark.parametrize("wn, wp, l", [
    (0.5, 0.5, 0.13),
    (0.15, 1.24, 0.13),
    (0.96, 0.15, 0.5),
    (0.15, 0.15, 2.0),
])
def test_tg_pair_geometry(layout, wn, wp, l):
    cell = produce(layout, primitives.TGPair, wn=wn, wp=wp, l=l)

    # GATES
    gates = gate_boxes(cell)
    assert len(gates) == 2
    nmos = [box for box in gates if box.top < SPLIT]
    pmos = [box for box in gates if box.bottom > SPLIT]
    assert len(nmos) == 1 and len(pmos) == 1
    assert (nmos[0].width(), nmos[0].height()) == (um(l), um(wn))
    assert (pmos[0].width(), pmos[0].height()) == (um(l), um(wp))

    # DIFFUSION NETS ON METAL1
    groups = metal_groups(cell)
    assert len(groups) == 2
    assert sum(len(group) for group in groups) == len(contact_boxes(cell))
    left, right = sorted(groups, key=lambda group: group[0].x)
    gate_left = min(box.left for box in gates)
    gate_right = max(box.right for box in gates)
    assert all(point.x < gate_left for point in left)
    assert all(point.x > gate_right for point in right)
    for group in (left, right):
        assert any(point.y < SPLIT for point in group) and any(point.y > SPLIT for point in group)


# CONTACT ROW

@pytest.mark.parametrize("layer", ["Activ", "GatPoly"])
@pytest.mark.parametrize("contacts", [1, 2, 7, 64])
def test_contact_row_geometry(layout, layer, contacts):
    cell = produce(layout, primitives.ContactRow, layer=layer, contacts=contacts)
    boxes = sorted(contact_boxes(cell), key=lambda box: box.bottom)
    assert len(boxes) == contacts
    assert {(box.width(), box.height()) for box in boxes} == {(160, 160)}
    assert len({box.center().x for box in boxes}) == 1
    assert {upper.bottom - lower.bottom for lower, upper in zip(boxes, boxes[1:])} <= {340}

    # ENCLOSURE
    base = region(cell, layers.NAMES[layer]).merged()
    other = region(cell, layers.GATPOLY if layer == "Activ" else layers.ACTIV)
    assert base.count() == 1 and base[0].is_box()
    assert base.bbox() == region(cell, layers.CONT).bbox().enlarged(70, 70)
    assert other.is_empty()
    assert (region(cell, layers.CONT) - region(cell, layers.METAL1)).is_empty()


# TAP

@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("sites", [1, 2, 5, 256])
def test_tap_geometry(layout, kind, sites):
    cell = produce(layout, primitives.Tap, kind=kind, sites=sites)
    width = sites * 480
    activ = region(cell, layers.ACTIV).bbox()
    assert (activ.left, activ.right) == (0, width)
    assert activ.center().y == (0 if kind == "p" else 3780)
    rail = region(cell, layers.METAL1).bbox()
    assert (rail.left, rail.right) == (0, width)

    # IMPLANT
    implant = region(cell, layers.PSD)
    if kind == "p":
        assert (region(cell, layers.ACTIV) - implant).is_empty()
    else:
        assert implant.is_empty()

    # CONTACTS
    boxes = sorted(contact_boxes(cell), key=lambda box: box.left)
    assert {(box.width(), box.height()) for box in boxes} == {(160, 160)}
    assert [box.center().x for box in boxes] == [240 + 480 * site for site in range(sites)]


# GATE MATRIX

def matrix_geometry(layout, lengths, start=0.0, nets=("a", "b")):
    """A gate column between two diffusions, with a gate of each given length in its row (None for none)."""
    rows = {row: length for row, length in zip(("nmos", "pmos"), lengths) if length is not None}
    columns = [
        primitives.Column("diffusion", **{row: primitives.Node(nets[0]) for row in rows}),
        primitives.Column("gate", **{row: primitives.Device(f"m{row[0]}", 0.5, length, "g")
                                     for row, length in rows.items()}),
        primitives.Column("diffusion", **{row: primitives.Node(net) for row, net in zip(rows, nets[1:] * 2)}),
    ]
    matrix = primitives.Matrix(columns)
    matrix.place(start)
    cell = layout.create_cell(f"matrix{layout.cells()}")
    geometry = matrix.draw(primitives.Drawer(cell))
    return columns, geometry, cell


def contacts_of(geometry, net):
    return {row: x for row, x, _, _ in geometry["contacts"][net]}


@pytest.mark.parametrize("x0, x1, middle", [
    (0.0, 0.13, 0.065), (0.0, 0.135, 0.065), (0.005, 0.14, 0.07), (1.0, 1.005, 1.0), (-0.135, 0.0, -0.07),
])
def test_midpoint_takes_the_step_left_of_an_odd_span(x0, x1, middle):
    assert primitives.midpoint(x0, x1) == pytest.approx(middle)


@pytest.mark.parametrize("start", [0.0, 0.005])
@pytest.mark.parametrize("length", [0.13, 0.135, 0.995, 1.0, 1.005, 2.0])
def test_gate_lies_inside_its_column(layout, length, start):
    columns, geometry, cell = matrix_geometry(layout, (length, None), start)
    x0, x1, _, _ = geometry["gates"]["mn"]
    assert columns[1].x0 - 1e-9 <= x0 and x1 <= columns[1].x1 + 1e-9
    assert x1 - x0 == pytest.approx(length)
    assert [(box.left, box.right) for box in gate_boxes(cell)] == [(um(x0), um(x1))]

    # Contact to gate, Cnt_f on both sides
    half = RULES["Cnt_a"] / 2
    assert x0 - (contacts_of(geometry, "a")["n"] + half) >= RULES["Cnt_f"] - 1e-9
    assert (contacts_of(geometry, "b")["n"] - half) - x1 >= RULES["Cnt_f"] - 1e-9


@pytest.mark.parametrize("start", [0.0, 0.005])
@pytest.mark.parametrize("lengths", [(0.13, 0.135), (0.135, 0.13), (1.0, 0.135), (0.135, 1.0), (2.0, 1.005),
                                     (1.005, 2.0)])
def test_gates_of_different_lengths_share_the_column_centre(layout, lengths, start):
    columns, geometry, _ = matrix_geometry(layout, lengths, start)
    gates = [geometry["gates"][name] for name in ("mn", "mp")]
    for (x0, x1, _, _), length in zip(gates, lengths):
        assert columns[1].x0 - 1e-9 <= x0 and x1 <= columns[1].x1 + 1e-9
        assert x1 - x0 == pytest.approx(length)
    assert {round(primitives.midpoint(x0, x1), 6) for x0, x1, _, _ in gates} == {round(columns[1].centre, 6)}

    # One contact column per net, clear of the longer gate
    half = RULES["Cnt_a"] / 2
    left, right = contacts_of(geometry, "a"), contacts_of(geometry, "b")
    assert left["n"] == pytest.approx(left["p"]) and right["n"] == pytest.approx(right["p"])
    assert min(x0 for x0, _, _, _ in gates) - (left["n"] + half) >= RULES["Cnt_f"] - 1e-9
    assert (right["n"] - half) - max(x1 for _, x1, _, _ in gates) >= RULES["Cnt_f"] - 1e-9


@pytest.mark.parametrize("lengths, shift", [((2.0, 1.0), 0.5), ((1.0, 2.0), -0.5)])
def test_contacts_of_different_nets_keep_their_own_gate_gap(layout, lengths, shift):
    _, geometry, _ = matrix_geometry(layout, lengths, nets=("a", "VSS", "VDD"))
    assert contacts_of(geometry, "VSS")["n"] - contacts_of(geometry, "VDD")["p"] == pytest.approx(shift)


@pytest.mark.parametrize("length, fits", [(0.13, True), (0.135, False)])
def test_gate_one_step_longer_than_its_column_fails(length, fits):
    column = primitives.Column("gate")
    column.x0, column.x1 = 1.0, 1.13
    device = primitives.Device("m1", 0.5, length, "g")
    if fits:
        assert column.gate_span(device) == (pytest.approx(1.0), pytest.approx(1.13))
    else:
        with pytest.raises(LayoutError, match="m1 of l = 0.135 does not fit"):
            column.gate_span(device)


# PARAMETER LIMITS

LIMITS = [
    (primitives.MosStack, {"w": 0.15}, {"w": 0.145}, "w"),
    (primitives.MosStack, {"kind": "p", "w": 0.15}, {"kind": "p", "w": 0.145}, "w"),
    (primitives.MosStack, {"kind": "n", "w": 0.96}, {"kind": "n", "w": 0.965}, "w"),
    (primitives.MosStack, {"kind": "p", "w": 1.24}, {"kind": "p", "w": 1.245}, "w"),
    (primitives.MosStack, {"w": 0.155}, {"w": 0.151}, "w"),
    (primitives.MosStack, {"l": 0.13}, {"l": 0.125}, "l"),
    (primitives.MosStack, {"l": 2.0}, {"l": 2.005}, "l"),
    (primitives.MosStack, {"l": 0.135}, {"l": 0.131}, "l"),
    (primitives.MosStack, {"fingers": 1}, {"fingers": 0}, "fingers"),
    (primitives.MosStack, {"fingers": 32}, {"fingers": 33}, "fingers"),
    (primitives.MosStack, {"kind": "p"}, {"kind": "x"}, "kind"),
    (primitives.TGPair, {"wn": 0.15}, {"wn": 0.145}, "wn"),
    (primitives.TGPair, {"wn": 0.96}, {"wn": 0.965}, "wn"),
    (primitives.TGPair, {"wp": 0.15}, {"wp": 0.145}, "wp"),
    (primitives.TGPair, {"wp": 1.24}, {"wp": 1.245}, "wp"),
    (primitives.TGPair, {"wn": 0.155}, {"wn": 0.151}, "wn"),
    (primitives.TGPair, {"l": 0.13}, {"l": 0.125}, "l"),
    (primitives.TGPair, {"l": 2.0}, {"l": 2.005}, "l"),
    (primitives.ContactRow, {"contacts": 1}, {"contacts": 0}, "contacts"),
    (primitives.ContactRow, {"contacts": 64}, {"contacts": 65}, "contacts"),
    (primitives.ContactRow, {"layer": "GatPoly"}, {"layer": "Metal9"}, "layer"),
    (primitives.Tap, {"sites": 1}, {"sites": 0}, "sites"),
    (primitives.Tap, {"sites": 256}, {"sites": 257}, "sites"),
    (primitives.Tap, {"kind": "n"}, {"kind": "x"}, "kind"),
]


def limit_id(case):
    declaration, _, bad, _ = case
    return f"{declaration.__name__}-" + "-".join(f"{key}={value}" for key, value in bad.items())


def message_pattern(name, value):
    return rf"\b{name}\b.*\b{re.escape(str(value))}"


@pytest.mark.parametrize("declaration, good, bad, name", LIMITS, ids=[limit_id(case) for case in LIMITS])
def test_limit_passes(layout, declaration, good, bad, name):
    cell = produce(layout, declaration, **good)
    assert not drawn_empty(cell)


@pytest.mark.parametrize("declaration, good, bad, name", LIMITS, ids=[limit_id(case) for case in LIMITS])
def test_past_limit_fails(layout, declaration, good, bad, name):
    with pytest.raises(LayoutError, match=message_pattern(name, bad[name])):
        produce(layout, declaration, **bad)


@pytest.mark.parametrize("row, width", [("nmos", 0.965), ("pmos", 1.245)])
def test_matrix_refuses_gate_wider_than_its_row(row, width):
    def columns(w):
        return [primitives.Column("diffusion", **{row: primitives.Node("a")}),
                primitives.Column("gate", **{row: primitives.Device("m1", w, 0.13, "g")}),
                primitives.Column("diffusion", **{row: primitives.Node("b")})]

    primitives.Matrix(columns(round(width - 0.005, 3)))
    with pytest.raises(LayoutError, match=r"\bm1 w = " + re.escape(str(width))):
        primitives.Matrix(columns(width))


@pytest.mark.parametrize("kind, w, l, message", [
    ("n", 0.96, 0.13, None),
    ("n", 0.965, 0.13, "MX w = 0.965"),
    ("p", 1.24, 2.0, None),
    ("p", 1.245, 0.13, "MX w = 1.245"),
    ("p", 0.3, 2.005, "MX l = 2.005"),
    ("x", 0.3, 0.13, "MX kind must be n or p"),
])
def test_check_device(kind, w, l, message):
    if message is None:
        primitives.check_device("MX", kind, w, l)
    else:
        with pytest.raises(LayoutError, match=re.escape(message)):
            primitives.check_device("MX", kind, w, l)


@pytest.mark.parametrize("w, message", [(1.92, None), (1.925, "MX w = 1.925"), (0.3, None), (0.295, "MX w = 0.295")])
def test_check_device_allows_a_row_width_per_finger(w, message):
    if message is None:
        primitives.check_device("MX", "n", w, 0.13, fingers=2)
    else:
        with pytest.raises(LayoutError, match=re.escape(message)):
            primitives.check_device("MX", "n", w, 0.13, fingers=2)


# THROUGH THE LIBRARY

def library_cell(layout, name, parameters):
    return layout.create_cell(name, "Gudrel", parameters)


@pytest.mark.parametrize("name, parameters", [
    ("MosStack", {"kind": "p", "w": 0.5, "l": 0.13, "fingers": 3}),
    ("TGPair", {"wn": 0.3, "wp": 0.6}),
    ("ContactRow", {"layer": "GatPoly", "contacts": 3}),
    ("Tap", {"kind": "n", "sites": 4}),
])
def test_library_places_primitive(layout, name, parameters):
    cell = library_cell(layout, name, parameters)
    assert cell is not None and not drawn_empty(cell)
    assert error_texts(cell) == []


def test_library_stack_honours_parameters(layout):
    cell = library_cell(layout, "MosStack", {"kind": "p", "w": 0.5, "l": 0.2, "fingers": 3})
    gates = gate_boxes(cell)
    assert len(gates) == 3 and {(box.width(), box.height()) for box in gates} == {(200, 500)}
    assert all(box.bottom > SPLIT for box in gates)


@pytest.mark.parametrize("name, parameters, parameter", [
    ("MosStack", {"w": 0.145}, "w"),
    ("MosStack", {"kind": "x"}, "kind"),
    ("MosStack", {"fingers": 33}, "fingers"),
    ("TGPair", {"wp": 1.245}, "wp"),
    ("ContactRow", {"layer": "Metal9"}, "layer"),
    ("Tap", {"sites": 0}, "sites"),
])
def test_library_bad_parameter_gives_empty_cell(layout, name, parameters, parameter):
    # KLayout reports the error as a text at the origin on its error layer, so the cell's own bbox is a point
    # and only the drawing layers are checked for emptiness.
    cell = library_cell(layout, name, parameters)
    assert cell is not None and drawn_empty(cell)
    assert cell.bbox().area() == 0
    texts = error_texts(cell)
    assert len(texts) == 1 and "LayoutError" in texts[0]
    assert re.search(message_pattern(parameter, parameters[parameter]), texts[0])


@pytest.mark.parametrize("name", sorted(PCELLS))
def test_library_places_cell_with_schematic_sizes(layout, name):
    cell = library_cell(layout, name, {})
    assert cell is not None and not drawn_empty(cell)
    boundary = region(cell, layers.PR_BOUNDARY)
    assert boundary.count() == 1
    assert (boundary.bbox().bottom, boundary.bbox().height()) == (0, 3780)
    assert boundary.bbox().width() % 480 == 0


@pytest.mark.parametrize("name", sorted(PCELLS))
def test_library_cell_parameters_are_schematic_sizes(name):
    schematic = cdl.read(name)
    parameters = library.layout().pcell_declaration(name).get_parameters()
    expected = {}
    for device in PCELLS[name].devices:
        expected[f"w_{device}"] = schematic.device(device).w
        expected[f"l_{device}"] = schematic.device(device).l
    assert {item.name: item.default for item in parameters} == expected
    assert set(PCELLS[name].devices) == set(schematic.devices)


@pytest.mark.parametrize("name, device", [("gu_c2_x1", "MN1"), ("gu_dcvsl_xor2", "MNF")])
def test_library_cell_bad_size_gives_empty_cell(layout, name, device):
    cell = library_cell(layout, name, {f"w_{device}": 5.0})
    assert cell is not None and drawn_empty(cell)
    assert len(error_texts(cell)) == 1
