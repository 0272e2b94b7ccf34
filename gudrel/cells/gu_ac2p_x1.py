import klayout.db as db

from gudrel import layers, template
from gudrel.cells.base import TRACK, CellPCell, gate_contact, join_rows, rail_strap, sites_for, track
from gudrel.primitives import (CONTACTED_ACTIV, EDGE_ACTIV, EDGE_METAL1, GRID, JOG_GAP, N_BOTTOM, P_TOP, Column,
                               Device, Drawer, LayoutError, Matrix, Node, contact_row, frame, midpoint, snap)
from gudrel.rules import RULES

NAME = "gu_ac2p_x1"
DEVICES = ("MP1", "MN1", "MN2", "MPO", "MNO", "MPK", "MNK")

# SPACINGS
HALF_WIRE = RULES["M1_a"] / 2
M1_SPACE = RULES["M1_b"]
CONTACT_CAP = RULES["Cnt_a"] / 2 + RULES["M1_c1"]      # half length of the Metal1 over a single contact
POLY_PAD = RULES["Cnt_a"] / 2 + RULES["Cnt_d"]         # half side of a poly contact pad
PAD_PITCH = 2 * POLY_PAD + RULES["Gat_b"]              # two poly contacts side by side at one level
ENCLOSURE = RULES["Cnt_a"] / 2 + RULES["Cnt_c"]        # contact centre to the Activ edge
LANDING_HALF = 0.105                                    # Via1_YY Metal1, half width
LANDING_HEIGHT = 0.29
LANDING_STEP = LANDING_HEIGHT + 0.09                    # pad centres on neighbouring tracks, Mn_b at the corner
PIN_OVERLAP = 0.25                                      # a pin reaches this far past the input contacts

# CHANNEL CLEARANCE
POLY_CONTACT_REACH = RULES["Cnt_e"] + RULES["Cnt_a"] / 2
# A wire here passes contact strips, which stop at most 0.02 um inside their Activ.
CLEARANCE = max(POLY_CONTACT_REACH, M1_SPACE + HALF_WIRE + 0.02)
# The output wire passes over the output gate contact, whose Metal1 stands up from the qn wire.
CHANNEL = CONTACT_CAP + M1_SPACE + HALF_WIRE


def sized(sizes):
    def device(name, gate):
        w, l = sizes[name]
        return Device(name, w, l, gate)
    return device


def columns(sizes):
    device = sized(sizes)
    return [
        Column("diffusion", nmos=Node("VSS"), pmos=Node("VDD")),
        Column("gate", nmos=device("MN1", "A"), pmos=device("MP1", "A")),
        Column("diffusion", nmos=Node("n1", contact=False), pmos=Node("qn", contact=False)),
        Column("gate", nmos=device("MN2", "P")),
        Column("diffusion", nmos=Node("qn"), pmos=Node("qn", contact=False)),
        Column("gate", nmos=device("MNK", "Q"), pmos=device("MPK", "Q")),
        Column("diffusion", nmos=Node("VSS"), pmos=Node("VDD")),
        Column("gate", nmos=device("MNO", "qn"), pmos=device("MPO", "qn")),
        Column("diffusion", nmos=Node("Q"), pmos=Node("Q")),
    ]


# PLACEMENT HELPERS

def trial(cols):
    """Places and draws the matrix in a scratch layout, for the positions that the padding depends on."""
    matrix = Matrix(cols)
    matrix.place(EDGE_ACTIV)
    layout = db.Layout()
    layout.dbu = 0.001
    return matrix.draw(Drawer(layout.create_cell("trial")))


def contact_gap(device_width, activ_height):
    """Contact to gate distance, with room for the jog where the Activ is taller than the device."""
    return JOG_GAP + RULES["Cnt_c"] if activ_height > device_width + 1e-9 else RULES["Cnt_f"]


def tracks_near(x):
    nearest = round((x - template.M2_TRACK_OFFSET) / TRACK)
    return sorted(range(nearest - 2, nearest + 3), key=lambda index: (round(abs(track(index) - x), 6), index))


def landing_span(x, index):
    """X range of a pin over a wire at x that also covers a Via1 landing on Metal2 track index."""
    return snap(min(track(index) - LANDING_HALF, x - HALF_WIRE)), snap(max(track(index) + LANDING_HALF, x + HALF_WIRE))


def pin_span(x):
    return landing_span(x, tracks_near(x)[0])


def spacing(*spans):
    """Metal1 space beside these pins: a pin box as wide as M1_e_w keeps M1_e from metal that runs beside it."""
    return RULES["M1_e"] if any(x1 - x0 >= RULES["M1_e_w"] - 1e-9 for x0, x1 in spans) else M1_SPACE


def widen(column):
    column.width = snap(column.x1 - column.x0 + GRID)


def align_inputs(cols, inputs):
    """Widens the diffusion before each input gate until its poly contact and pin clear the previous input's;
    returns the last pin's x range."""
    previous = None
    for index in inputs:
        for _ in range(2 * round(TRACK / GRID)):
            Matrix(cols).place(EDGE_ACTIV)
            x = cols[index].centre
            span = pin_span(x)
            if previous is None or (x - previous[0] >= PAD_PITCH - 1e-9
                                    and span[0] - previous[1][1] >= spacing(span, previous[1]) - 1e-9):
                break
            widen(cols[index - 1])
        else:
            raise LayoutError(f"input {cols[index].nmos.gate} finds no place for its pin")
        previous = (x, span)
    return previous[1]


def contact_x(geometry, net, row):
    return [x for kind, x, _, _ in geometry["contacts"][net] if kind == row][0]


def fit_output(name, cols, inputs, qn_index, out_index, qn_extra=None):
    """Pads the qn column clear of the last input pin and the keeper contact, then the output column clear of
    the output gate contact and wide enough for its pin. qn_extra(geometry) gives any further gap the qn
    column needs on its right."""
    last_pin = align_inputs(cols, inputs)
    qn, out = cols[qn_index], cols[out_index]
    keeper = cols[qn_index + 1].nmos.name
    output = cols[out_index - 1].nmos.name
    for _ in range(400):
        geometry = trial(cols)
        gates = geometry["gates"]
        x_qn = contact_x(geometry, "qn", "n")
        x_keeper = midpoint(gates[keeper][0], gates[keeper][1])
        short = max(last_pin[1] + spacing(last_pin) + HALF_WIRE - x_qn, 0.0)
        if short > 1e-9:
            qn.pad = snap(qn.pad + short)
            continue
        short = max(x_qn + HALF_WIRE + M1_SPACE + CONTACT_CAP - x_keeper, 0.0)
        if qn_extra:
            short = max(short, qn_extra(geometry))
        if short > 1e-9:
            qn.pad_right = snap(qn.pad_right + short)
            continue
        x_out = contact_x(geometry, cols[out_index].nmos.net, "n")
        x_gate = midpoint(gates[output][0], gates[output][1])
        short = max(x_gate + 2 * HALF_WIRE + M1_SPACE - x_out, 0.0)
        if short > 1e-9:
            out.pad = snap(out.pad + short)
            continue
        if output_pin_span(cols, geometry) is None:
            out.pad = snap(out.pad + GRID)
            continue
        return
    raise LayoutError(f"{name}: no padding gives the output pin a Metal2 track")


def output_pin_span(cols, geometry):
    """Pin x range on the output column, clear of the supply strip beside the output gate and of the cell side."""
    _, cell_width = sites_for(cols[-1].x1 + EDGE_ACTIV)
    x_out = contact_x(geometry, cols[-1].nmos.net, "n")
    x_supply = max(x for row, x, _, _ in geometry["contacts"][cols[-3].nmos.net] if row == "n" and x < x_out)
    low, high = x_supply + HALF_WIRE + M1_SPACE, cell_width - EDGE_METAL1
    for index in tracks_near(x_out):
        x0, x1 = landing_span(x_out, index)
        extra = spacing((x0, x1)) - M1_SPACE
        if low + extra - 1e-9 <= x0 and x1 <= high - extra + 1e-9:
            return x0, x1
    return None


# CHANNEL

def channel_levels(name, n_top, p_bottom, floor=0.0):
    """Levels of the qn wire, the input contacts and the output wire between the NMOS and PMOS Activ."""
    low = max(snap(n_top + CLEARANCE), floor)
    high = snap(p_bottom - CLEARANCE)
    if high - low < CHANNEL - 1e-9:
        raise LayoutError(f"{name}: the channel between y={n_top:.3f} and y={p_bottom:.3f} is too narrow")
    return low, snap((low + high) / 2), high


def pin_limits(name, geometry, levels, metal_top=0.0):
    """Lowest and highest y of an input pin, clear of every contact strip and of metal_top below."""
    strips = [strip for net in geometry["contacts"].values() for strip in net]
    p_bottoms = [bottom for row, _, bottom, _ in strips if row == "p"]
    if not p_bottoms:
        raise LayoutError(f"{name}: no PMOS contact strip bounds the input pins")
    n_top = max([top for row, _, _, top in strips if row == "n"] + [metal_top])
    p_bottom = min(p_bottoms)
    lowest, highest = snap(n_top + M1_SPACE), snap(p_bottom - M1_SPACE)
    _, middle, _ = levels
    low_pin = (lowest, snap(middle + PIN_OVERLAP))
    high_pin = (snap(middle - PIN_OVERLAP), highest)

    # Pins on neighbouring tracks land apart only if the low pin's lowest landing and the high pin's highest
    # are one pad and the Metal2 corner space apart.
    if (highest - LANDING_HEIGHT / 2) - (lowest + LANDING_HEIGHT / 2) < LANDING_STEP - 1e-9 \
            or min(low_pin[1] - low_pin[0], high_pin[1] - high_pin[0]) < LANDING_HEIGHT - 1e-9:
        raise LayoutError(f"{name}: no room for the input pins between y={lowest:.3f} and y={highest:.3f}")
    return low_pin, high_pin


def diffusion_contact(drawer, x, y0, y1):
    """Activ around a contact column at x between y0 and y1, with its contacts; returns the Metal1 extent."""
    drawer.box(layers.ACTIV, x - ENCLOSURE, y0, x + ENCLOSURE, y1)
    return contact_row(drawer, x, y0, y1)


# SHARED WIRING

def draw_inputs(drawer, cols, inputs, geometry, levels, pins):
    """Poly contacts of the inputs at the middle level, and their pins, low and high in turn."""
    _, middle, _ = levels
    gates = geometry["gates"]
    for order, index in enumerate(inputs):
        column = cols[index]
        if column.pmos is not None:
            x = gate_contact(drawer, gates, column.nmos.name, column.pmos.name, middle, "vertical")
        else:
            x0, x1, _, top = gates[column.nmos.name]
            drawer.box(layers.GATPOLY, x0, top - 0.01, x1, middle)
            x = midpoint(x0, x1)
            drawer.poly_contact(x, middle)
        y0, y1 = pins[order % 2]
        x0, x1 = pin_span(x)
        drawer.pin(column.nmos.gate, x0, y0, x1, y1)


def draw_output(drawer, cols, geometry, levels, x_qn):
    """qn to the output gate on the low wire, the output back to the keeper gate on the high wire, and the
    output pin above the qn wire."""
    low, _, high = levels
    gates, contacts = geometry["gates"], geometry["contacts"]
    keeper, output = cols[-4], cols[-2]
    net = cols[-1].nmos.net

    x_gate = gate_contact(drawer, gates, output.nmos.name, output.pmos.name, low, "vertical")
    drawer.metal1([(x_qn, low), (x_gate, low)])

    x_out = join_rows(drawer, contacts, net)
    x_keeper = gate_contact(drawer, gates, keeper.nmos.name, keeper.pmos.name, high, "horizontal")
    drawer.metal1([(x_keeper, high), (x_out, high)])

    top = max(strip_top for row, _, _, strip_top in contacts[net] if row == "p")
    x0, x1 = output_pin_span(cols, geometry)
    drawer.pin(net, x0, snap(low + CONTACT_CAP + M1_SPACE), x1, top)


def draw_supplies(drawer, contacts):
    for row, x, bottom, top in contacts.get("VSS", []):
        rail_strap(drawer, x, top - 0.08, "VSS")
    for row, x, bottom, top in contacts.get("VDD", []):
        rail_strap(drawer, x, bottom + 0.08, "VDD")


# CELL

def bridge_height(sizes):
    return max(sizes["MP1"][0], CONTACTED_ACTIV)


def draw(drawer, sizes):
    height = bridge_height(sizes)
    n_top = N_BOTTOM + max(CONTACTED_ACTIV, *(sizes[name][0] for name in ("MN1", "MN2", "MNO", "MNK")))
    p_bottom = P_TOP - max(height, *(sizes[name][0] for name in ("MP1", "MPO", "MPK")))
    levels = channel_levels(NAME, n_top, p_bottom)
    cols = columns(sizes)
    common, plus, qn_column, out_column = 1, 3, 4, 8

    # The qn contact of the PMOS row is drawn by hand above the NMOS one, so it keeps its own gap to MPK.
    def pmos_gap(geometry):
        x_qn = contact_x(geometry, "qn", "n")
        x_keeper_left = geometry["gates"]["MPK"][0]
        need = contact_gap(sizes["MPK"][0], height)
        return need - (x_keeper_left - x_qn - RULES["Cnt_a"] / 2)

    fit_output(NAME, cols, [common, plus], qn_column, out_column, pmos_gap)
    matrix = Matrix(cols)
    width = matrix.place(EDGE_ACTIV)
    _, cell_width = sites_for(width + EDGE_ACTIV)
    frame(drawer, cell_width)
    geometry = matrix.draw(drawer)
    gates, contacts = geometry["gates"], geometry["contacts"]

    # PMOS QN DIFFUSION
    # MP1 drains into one diffusion that runs past the plus gate, which has no PMOS, to the keeper.
    x_qn = contact_x(geometry, "qn", "n")
    x_left = gates["MP1"][1] + (JOG_GAP if height > sizes["MP1"][0] + 1e-9 else 0.0)
    x_right = gates["MPK"][0] - (JOG_GAP if height > sizes["MPK"][0] + 1e-9 else 0.0)
    drawer.box(layers.ACTIV, x_left, P_TOP - height, x_right, P_TOP)
    bottom, top = contact_row(drawer, x_qn, P_TOP - height, P_TOP)
    contacts["qn"].append(("p", x_qn, bottom, top))

    pins = pin_limits(NAME, geometry, levels)

    draw_supplies(drawer, contacts)
    draw_inputs(drawer, cols, [common, plus], geometry, levels, pins)
    join_rows(drawer, contacts, "qn")
    draw_output(drawer, cols, geometry, levels, x_qn)
    return cell_width


class GuAc2pX1(CellPCell):
    schematic_name = NAME
    devices = DEVICES

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
