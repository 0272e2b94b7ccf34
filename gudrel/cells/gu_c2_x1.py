import klayout.db as db

from gudrel import layers, template
from gudrel.cells.base import TRACK, CellPCell, join_gates, rail_strap, sites_for, track
from gudrel.cells.gu_ac2p_x1 import (CONTACT_CAP, HALF_WIRE, LANDING_HALF, LANDING_HEIGHT, M1_SPACE,
                                     POLY_CONTACT_REACH, POLY_PAD, contact_gap, diffusion_contact,
                                     landing_span, sized, spacing, tracks_near)
from gudrel.primitives import (CONTACTED_ACTIV, EDGE_ACTIV, EDGE_METAL1, GRID, JOG_GAP, N_BOTTOM, P_TOP, Column, Drawer,
                               LayoutError, Matrix, Node, frame, snap)
from gudrel.rules import RULES

NAME = "gu_c2_x1"
DEVICES = ("MP1", "MP2", "MN1", "MN2", "MPO", "MNO",
           "MPK1", "MPKA", "MPK2", "MPKB", "MNK1", "MNKA", "MNK2", "MNKB")

# ROW WIRES
# qn runs along the top of the NMOS row and the bottom of the PMOS row, over supply contacts that are kept to
# the rail side, so the channel between the rows is left to the inputs and to Q.
LOW_CONTACT = (N_BOTTOM, snap(N_BOTTOM + CONTACTED_ACTIV))
HIGH_CONTACT = (snap(P_TOP - CONTACTED_ACTIV), P_TOP)
N_WIRE = snap(LOW_CONTACT[1] - RULES["Cnt_c"] + RULES["M1_c1"] + M1_SPACE + HALF_WIRE)
P_WIRE = snap(HIGH_CONTACT[0] + RULES["Cnt_c"] - RULES["M1_c1"] - M1_SPACE - HALF_WIRE)

# CHANNEL
# A wire in the channel passes contact strips, which stop at most 0.02 um inside their Activ.
CLEARANCE = max(POLY_CONTACT_REACH, M1_SPACE + HALF_WIRE + 0.02)
# The Q wire passes over the output gate contact, whose Metal1 stands up from the qn stub.
CHANNEL = CONTACT_CAP + M1_SPACE + HALF_WIRE
PIN_TOP = snap(P_WIRE - HALF_WIRE - M1_SPACE)
PIN_BOTTOM = snap(N_WIRE + HALF_WIRE + M1_SPACE)
PIN_LENGTH = snap(RULES["M1_d"] / (2 * LANDING_HALF) + GRID)    # the A pin stands alone, so it needs M1_d

# COLUMNS
QN_STACK, B_STACK, STACK_NODE, A_STACK, A_SUPPLY, A_KEEPER, A_PATH = 0, 1, 2, 3, 4, 5, 6
Q_FIRST, QN_KEEPER, Q_SECOND, B_PATH, B_KEEPER, OUT_SUPPLY, OUT_GATE, OUT = 7, 8, 9, 10, 11, 12, 13, 14
HAND_CONTACTS = (A_SUPPLY, OUT_SUPPLY)


def columns(sizes):
    device = sized(sizes)
    return [
        Column("diffusion", nmos=Node("qn"), pmos=Node("qn")),
        Column("gate", nmos=device("MN2", "B"), pmos=device("MP2", "B")),
        Column("diffusion", nmos=Node("n2", contact=False), pmos=Node("n1", contact=False)),
        Column("gate", nmos=device("MN1", "A"), pmos=device("MP1", "A")),
        Column("diffusion", nmos=Node("VSS", contact=False), pmos=Node("VDD", contact=False)),
        Column("gate", nmos=device("MNKA", "A"), pmos=device("MPKA", "A")),
        Column("diffusion", nmos=Node("kn1", contact=False), pmos=Node("kp1", contact=False)),
        Column("gate", nmos=device("MNK1", "Q"), pmos=device("MPK1", "Q")),
        Column("diffusion", nmos=Node("qn"), pmos=Node("qn")),
        Column("gate", nmos=device("MNK2", "Q"), pmos=device("MPK2", "Q")),
        Column("diffusion", nmos=Node("kn2", contact=False), pmos=Node("kp2", contact=False)),
        Column("gate", nmos=device("MNKB", "B"), pmos=device("MPKB", "B")),
        Column("diffusion", nmos=Node("VSS", contact=False), pmos=Node("VDD", contact=False)),
        Column("gate", nmos=device("MNO", "qn"), pmos=device("MPO", "qn")),
        Column("diffusion", nmos=Node("Q"), pmos=Node("Q")),
    ]


def channel_levels(sizes):
    """Levels of the B wire, the A contact and the Q wire, between the rows and their qn wires."""
    n_top = N_BOTTOM + max(CONTACTED_ACTIV, *(w for name, (w, _) in sizes.items() if name.startswith("MN")))
    p_bottom = P_TOP - max(CONTACTED_ACTIV, *(w for name, (w, _) in sizes.items() if name.startswith("MP")))
    low = snap(max(n_top + CLEARANCE, N_WIRE + 2 * HALF_WIRE + M1_SPACE))
    high = snap(min(p_bottom - CLEARANCE, P_WIRE - 2 * HALF_WIRE - M1_SPACE))
    if high - low < CHANNEL - 1e-9:
        raise LayoutError(f"{NAME}: the channel between y={n_top:.3f} and y={p_bottom:.3f} is too narrow")
    middle = snap(min(p_bottom - POLY_CONTACT_REACH, PIN_TOP - PIN_LENGTH + CONTACT_CAP))
    return low, middle, high


# PLACEMENT

def place(cols):
    """The matrix placed and drawn in a scratch layout, for the positions that the padding depends on."""
    matrix = Matrix(cols)
    matrix.place(EDGE_ACTIV)
    layout = db.Layout()
    layout.dbu = 0.001
    return matrix, matrix.draw(Drawer(layout.create_cell("trial")))


def row_height(sizes, left, right):
    return max(CONTACTED_ACTIV, sizes[left][0], sizes[right][0])


def reserve_diffusions(cols, sizes):
    """Room for the hand-placed supply contacts, which Matrix does not draw, and for Act_c beside a jog in a
    shared diffusion between devices of unequal width."""
    for index in HAND_CONTACTS:
        need = 0.0
        for row in ("nmos", "pmos"):
            left, right = getattr(cols[index - 1], row).name, getattr(cols[index + 1], row).name
            height = row_height(sizes, left, right)
            need = max(need, contact_gap(sizes[left][0], height) + RULES["Cnt_a"]
                       + contact_gap(sizes[right][0], height))
        cols[index].width = snap(max(cols[index].width, need + cols[index].pad + cols[index].pad_right))
    for index in (STACK_NODE, A_PATH, B_PATH):
        column = cols[index]
        for row in ("nmos", "pmos"):
            left, right = getattr(cols[index - 1], row).name, getattr(cols[index + 1], row).name
            if abs(sizes[left][0] - sizes[right][0]) > 1e-9:
                need = RULES["Act_c"] + JOG_GAP + column.pad + column.pad_right
                column.width = snap(max(column.width, need))


def supply_x(cols, sizes, gates, index, row):
    left, right = getattr(cols[index - 1], row).name, getattr(cols[index + 1], row).name
    gap = contact_gap(sizes[left][0], row_height(sizes, left, right))
    return snap(gates[left][1] + gap + RULES["Cnt_a"] / 2)


def line_x(gates, column):
    """x of the poly line that joins the two gates of a column, as long as the shorter."""
    n0, n1, _, _ = gates[column.nmos.name]
    p0, p1, _, _ = gates[column.pmos.name]
    return snap((max(n0, p0) + min(n1, p1)) / 2)


def span(gates, column):
    """x range of the poly of a gate column, over both rows."""
    names = [device.name for _, device in column.rows() if device is not None]
    return min(gates[name][0] for name in names), max(gates[name][1] for name in names)


def apart(first, second):
    """Whether two Metal1 boxes (x0, y0, x1, y1) keep their spacing."""
    gap = spacing((first[0], first[2]), (second[0], second[2]))
    return (first[2] + gap <= second[0] + 1e-9 or second[2] + gap <= first[0] + 1e-9
            or first[3] + gap <= second[1] + 1e-9 or second[3] + gap <= first[1] + 1e-9)


class Plan:
    """Column positions and the boxes of the channel wiring, for one set of paddings."""

    def __init__(self, cols, sizes, levels):
        self.cols, self.levels = cols, levels
        self.matrix, self.geometry = place(cols)
        gates = self.gates = self.geometry["gates"]
        self.x = {index: line_x(gates, column) for index, column in enumerate(cols) if column.kind == "gate"}
        self.contact = {(index, row): self.matrix.contact_x(index, row)
                        for index in (QN_STACK, QN_KEEPER, OUT) for row in ("nmos", "pmos")}
        self.supply = {(index, row): supply_x(cols, sizes, gates, index, row)
                       for index in HAND_CONTACTS for row in ("nmos", "pmos")}
        _, self.cell_width = sites_for(cols[-1].x1 + EDGE_ACTIV)
        low, middle, high = levels

        self.x_a = snap((span(gates, cols[A_STACK])[1] + span(gates, cols[A_KEEPER])[0]) / 2)
        self.x_q = snap((span(gates, cols[Q_FIRST])[1] + span(gates, cols[Q_SECOND])[0]) / 2)
        self.a_pin = self.vertical_pin(self.x_a, snap(middle - CONTACT_CAP), PIN_TOP)
        self.q_wire = (self.x_q - CONTACT_CAP, high - HALF_WIRE, self.contact[OUT, "nmos"], high + HALF_WIRE)
        self.q_pin = self.output_pin()
        self.b_pin = self.input_pin()

    @staticmethod
    def vertical_pin(x, y0, y1):
        x0, x1 = landing_span(x, tracks_near(x)[0])
        return x0, y0, x1, y1

    def output_pin(self):
        """Pin on the output column, clear of the supply strip beside the output gate and of the cell side."""
        low, _, _ = self.levels
        x_out, x_top = self.contact[OUT, "nmos"], self.contact[OUT, "pmos"]
        bottom, top = strip(self.geometry["contacts"], "Q", "p", x_top)
        if abs(x_top - x_out) > 1e-6:
            top = bottom + 2 * HALF_WIRE
        left = self.supply[OUT_SUPPLY, "pmos"] + HALF_WIRE + M1_SPACE
        for index in tracks_near(x_out):
            x0, x1 = landing_span(x_out, index)
            extra = spacing((x0, x1)) - M1_SPACE
            if left + extra - 1e-9 <= x0 and x1 <= self.cell_width - EDGE_METAL1 - extra + 1e-9:
                return x0, snap(low + CONTACT_CAP + M1_SPACE), x1, snap(top)
        return None

    def input_pin(self):
        """Pin on the B wire, on the first track from the left whose landing box clears the other nets."""
        low, _, _ = self.levels
        y0, y1 = PIN_BOTTOM, snap(max(low + HALF_WIRE, PIN_BOTTOM + LANDING_HEIGHT))
        left, right = self.x[B_STACK] - CONTACT_CAP, self.x[B_KEEPER] + CONTACT_CAP
        others = [self.a_pin, self.q_wire,
                  (self.contact[QN_STACK, "nmos"] - HALF_WIRE, N_BOTTOM, self.contact[QN_STACK, "nmos"] + HALF_WIRE,
                   P_TOP),
                  (self.x[OUT_GATE] - HALF_WIRE, N_WIRE, self.x[OUT_GATE] + HALF_WIRE, low + CONTACT_CAP)]
        first = round((left - template.M2_TRACK_OFFSET) / TRACK) - 1
        for index in range(first, round((right - template.M2_TRACK_OFFSET) / TRACK) + 2):
            box = (snap(track(index) - LANDING_HALF), y0, snap(track(index) + LANDING_HALF), y1)
            if left - 1e-9 <= box[0] and box[2] <= right + 1e-9 and all(apart(box, other) for other in others):
                return box
        return None


def layout_plan(sizes):
    """Pads the columns until every wire and pin keeps its spacing."""
    levels = channel_levels(sizes)
    cols = columns(sizes)
    reserve_diffusions(cols, sizes)

    def widen(index):
        cols[index].width = snap(cols[index].x1 - cols[index].x0 + GRID)

    for _ in range(400):
        plan = Plan(cols, sizes, levels)
        x, gates = plan.x, plan.gates

        # B contacts, with their Metal1 along the wire, clear of the qn strip and of the poly beside them
        if x[B_STACK] - plan.contact[QN_STACK, "nmos"] < HALF_WIRE + M1_SPACE + CONTACT_CAP - 1e-9:
            cols[QN_STACK].pad_right = snap(cols[QN_STACK].pad_right + GRID)
        elif span(gates, cols[A_STACK])[0] - (x[B_STACK] + POLY_PAD) < RULES["Gat_b"] - 1e-9:
            widen(STACK_NODE)
        elif x[B_KEEPER] - POLY_PAD - span(gates, cols[Q_SECOND])[1] < RULES["Gat_b"] - 1e-9:
            widen(B_PATH)

        # qn stub to the output gate contact, clear of the B contact and of the output strips
        elif span(gates, cols[OUT_GATE])[0] - (x[B_KEEPER] + POLY_PAD) < RULES["Gat_b"] - 1e-9 \
                or x[OUT_GATE] - x[B_KEEPER] < 2 * HALF_WIRE + M1_SPACE + CONTACT_CAP - 1e-9:
            widen(OUT_SUPPLY)
        elif plan.contact[OUT, "nmos"] - x[OUT_GATE] < 2 * HALF_WIRE + M1_SPACE - 1e-9 or plan.q_pin is None:
            cols[OUT].pad = snap(cols[OUT].pad + GRID)

        # A pin beside the Q contact, and a B pin between the other nets
        elif not apart(plan.a_pin, plan.q_wire):
            widen(A_PATH)
        elif plan.b_pin is None:
            widen(STACK_NODE)
        else:
            return plan
    raise LayoutError(f"{NAME}: no padding gives every wire and pin its spacing")


# CELL

def draw(drawer, sizes):
    plan = layout_plan(sizes)
    cols, x, contact = plan.cols, plan.x, plan.contact
    low, middle, high = plan.levels
    frame(drawer, plan.cell_width)
    geometry = plan.matrix.draw(drawer)
    gates, contacts = geometry["gates"], geometry["contacts"]

    # SUPPLIES
    # The PMOS qn wire ends before the output supply column, so that column's VDD strip takes its whole diffusion.
    for index in HAND_CONTACTS:
        x_vss, x_vdd = plan.supply[index, "nmos"], plan.supply[index, "pmos"]
        _, top = diffusion_contact(drawer, x_vss, *LOW_CONTACT)
        rail_strap(drawer, x_vss, top - HALF_WIRE, "VSS")
        height = row_height(sizes, cols[index - 1].pmos.name, cols[index + 1].pmos.name)
        bottom, _ = diffusion_contact(drawer, x_vdd, *(HIGH_CONTACT if index == A_SUPPLY else (P_TOP - height, P_TOP)))
        rail_strap(drawer, x_vdd, bottom + HALF_WIRE, "VDD")

    # GATE LINES
    for column in cols:
        if column.kind == "gate":
            join_gates(drawer, gates, column.nmos.name, column.pmos.name)

    # INPUT A
    # The stack and keeper gates on A flank the supply column, so one poly bar joins them in the channel.
    poly_bar(drawer, gates, cols[A_STACK], cols[A_KEEPER], middle)
    drawer.poly_contact(plan.x_a, middle)
    drawer.pin("A", *plan.a_pin)

    # INPUT B
    for index in (B_STACK, B_KEEPER):
        gate_contact(drawer, gates, cols[index], low, "horizontal")
    drawer.metal1([(x[B_STACK], low), (x[B_KEEPER], low)])
    drawer.pin("B", *plan.b_pin)

    # OUTPUT Q
    poly_bar(drawer, gates, cols[Q_FIRST], cols[Q_SECOND], high)
    drawer.poly_contact(plan.x_q, high, metal="horizontal")
    x_out = join_strips(drawer, contacts, "Q", contact[OUT, "nmos"], contact[OUT, "pmos"])
    drawer.metal1([(plan.x_q, high), (x_out, high)])
    drawer.pin("Q", *plan.q_pin)

    # INTERNAL NODE QN
    for index in (QN_STACK, QN_KEEPER):
        x_n, x_p = contact[index, "nmos"], contact[index, "pmos"]
        _, top = strip(contacts, "qn", "n", x_n)
        drawer.metal1([(x_n, top - HALF_WIRE), (x_n, N_WIRE)])
        bottom, _ = strip(contacts, "qn", "p", x_p)
        drawer.metal1([(x_p, bottom + HALF_WIRE), (x_p, P_WIRE)])
    x_qn, x_top = contact[QN_STACK, "nmos"], contact[QN_STACK, "pmos"]
    drawer.metal1([(x_qn, N_WIRE), (x_qn, P_WIRE)])

    # A longer gate beside the first column moves one of its contacts, and the block between the two keeps a
    # notch from opening between the join and the PMOS strip.
    if abs(x_qn - x_top) > 1e-6:
        bottom, _ = strip(contacts, "qn", "p", x_top)
        drawer.box(layers.METAL1, min(x_qn, x_top) - HALF_WIRE, min(bottom, P_WIRE - HALF_WIRE),
                   max(x_qn, x_top) + HALF_WIRE, P_WIRE + HALF_WIRE)
    drawer.metal1([(x_qn, N_WIRE), (x[OUT_GATE], N_WIRE), (x[OUT_GATE], low)])
    drawer.metal1([(min(x_qn, x_top), P_WIRE), (contact[QN_KEEPER, "pmos"], P_WIRE)])
    gate_contact(drawer, gates, cols[OUT_GATE], low, "vertical")
    return plan.cell_width


def fill_beside(drawer, gates, column, y0, y1):
    """A gate that is longer than its column's line and ends less than Gat_b from poly between y0 and y1 is
    filled up to it, as it would leave a notch."""
    line = min(gates[name][1] - gates[name][0] for name in (column.nmos.name, column.pmos.name))
    for name, above in ((column.nmos.name, False), (column.pmos.name, True)):
        g0, g1, bottom, top = gates[name]
        gap = bottom - y1 if above else y0 - top
        if g1 - g0 > line + 1e-9 and 0 < gap < RULES["Gat_b"] - 1e-9:
            drawer.box(layers.GATPOLY, g0, y0 if above else top - 0.01, g1, bottom + 0.01 if above else y1)


def gate_contact(drawer, gates, column, y, metal):
    drawer.poly_contact(line_x(gates, column), y, metal=metal)
    fill_beside(drawer, gates, column, y - POLY_PAD, y + POLY_PAD)


def poly_bar(drawer, gates, first, second, y):
    """GatPoly across the channel at y from one gate column to the next, as tall as a contact pad."""
    drawer.box(layers.GATPOLY, span(gates, first)[0], y - POLY_PAD, span(gates, second)[1], y + POLY_PAD)
    for column in (first, second):
        fill_beside(drawer, gates, column, y - POLY_PAD, y + POLY_PAD)


def strip(contacts, net, row, x):
    """Metal1 extent (bottom, top) of a contact strip of net in row n or p at x."""
    for kind, strip_x, bottom, top in contacts[net]:
        if kind == row and abs(strip_x - x) < 1e-6:
            return bottom, top
    raise LayoutError(f"{NAME}: {net} has no {row} contact at x={x:.3f}")


def join_strips(drawer, contacts, net, x_n, x_p):
    """Metal1 from the NMOS strip of net at x_n up to its PMOS strip at x_p, which a longer gate beside it can
    have moved; returns x_n."""
    _, top = strip(contacts, net, "n", x_n)
    bottom, _ = strip(contacts, net, "p", x_p)
    drawer.metal1([(x_n, top - HALF_WIRE), (x_n, bottom + HALF_WIRE), (x_p, bottom + HALF_WIRE)])
    return x_n


class GuC2X1(CellPCell):
    schematic_name = NAME
    devices = DEVICES

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
