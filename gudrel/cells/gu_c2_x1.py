from gudrel.cells.base import CellPCell, join_gates, join_rows, rail_strap, sites_for, vertical_pin
from gudrel.primitives import EDGE_ACTIV, N_BOTTOM, P_TOP, Column, Device, LayoutError, Matrix, Node, frame, snap
from gudrel.rules import RULES

NAME = "gu_c2_x1"
DEVICES = ("MP1", "MP2", "MN1", "MN2", "MPO", "MNO", "MPK", "MNK")

# CHANNEL CLEARANCE
POLY_CONTACT_REACH = RULES["Cnt_e"] + RULES["Cnt_a"] / 2   # contact centre to the nearest Activ
WIRE_PITCH = RULES["M1_a"] + RULES["M1_b"]
PIN_REACH = 0.35


def channel_levels(sizes):
    """Levels of the qn wire, the input contacts and the Q wire, from the widest devices beside the channel."""
    n_top = N_BOTTOM + max(sizes[name][0] for name in ("MN1", "MN2", "MNO", "MNK"))
    p_bottom = P_TOP - max(sizes[name][0] for name in ("MP1", "MP2", "MPO", "MPK"))
    # A wire here passes contact strips, which stop at most 0.02 um inside their Activ.
    clearance = max(POLY_CONTACT_REACH, RULES["M1_b"] + RULES["M1_a"] / 2 + 0.02)
    low = snap(n_top + clearance)
    high = snap(p_bottom - clearance)
    if high - low < WIRE_PITCH - 1e-9:
        raise LayoutError(f"{NAME}: the channel between y={n_top:.3f} and y={p_bottom:.3f} is too narrow")
    return low, snap((low + high) / 2), high


def columns(sizes):
    def device(name, gate):
        w, l = sizes[name]
        return Device(name, w, l, gate)

    return [
        Column("diffusion", nmos=Node("VSS"), pmos=Node("VDD")),
        Column("gate", nmos=device("MN1", "A"), pmos=device("MP1", "A")),
        Column("diffusion", nmos=Node("n2", contact=False), pmos=Node("n1", contact=False), width=0.35),
        Column("gate", nmos=device("MN2", "B"), pmos=device("MP2", "B")),
        Column("diffusion", nmos=Node("qn"), pmos=Node("qn"), pad=0.12),
        Column("gate", nmos=device("MNK", "Q"), pmos=device("MPK", "Q")),
        Column("diffusion", nmos=Node("VSS"), pmos=Node("VDD")),
        Column("gate", nmos=device("MNO", "qn"), pmos=device("MPO", "qn")),
        Column("diffusion", nmos=Node("Q"), pmos=Node("Q"), pad=0.16),
    ]


def draw(drawer, sizes):
    low, middle, high = channel_levels(sizes)
    cols = columns(sizes)
    matrix = Matrix(cols)
    width = matrix.place(EDGE_ACTIV)
    _, cell_width = sites_for(width + EDGE_ACTIV)
    frame(drawer, cell_width)
    geometry = matrix.draw(drawer)
    contacts = geometry["contacts"]
    gates = geometry["gates"]

    # SUPPLIES
    for row, x, bottom, top in contacts["VSS"]:
        rail_strap(drawer, x, top - 0.08, "VSS")
    for row, x, bottom, top in contacts["VDD"]:
        rail_strap(drawer, x, bottom + 0.08, "VDD")

    # INPUTS
    # The two pins sit on neighbouring tracks, so A reaches down and B up, to give the router landings far
    # enough apart for any of its Via1 shapes.
    for name_n, name_p, pin, y0, y1 in (("MN1", "MP1", "A", low - PIN_REACH, middle + 0.25),
                                        ("MN2", "MP2", "B", middle - 0.25, high + PIN_REACH)):
        x = join_gates(drawer, gates, name_n, name_p)
        drawer.poly_contact(x, middle)
        vertical_pin(drawer, pin, x, y0, y1)

    # INTERNAL NODE QN
    x_qn = join_rows(drawer, contacts, "qn")
    x_out_gate = join_gates(drawer, gates, "MNO", "MPO")
    drawer.poly_contact(x_out_gate, low, metal="vertical")
    drawer.metal1([(x_qn, low), (x_out_gate, low)])

    # OUTPUT Q AND KEEPER GATE
    x_q = join_rows(drawer, contacts, "Q")
    x_keeper = join_gates(drawer, gates, "MNK", "MPK")
    drawer.poly_contact(x_keeper, high, metal="horizontal")
    drawer.metal1([(x_keeper, high), (x_q, high)])
    vertical_pin(drawer, "Q", x_q, 0.55, low - 0.32)
    return cell_width


class GuC2X1(CellPCell):
    schematic_name = NAME
    devices = DEVICES

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
