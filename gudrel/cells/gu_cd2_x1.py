from gudrel import layers, template
from gudrel.cells.base import CellPCell, join_rows, rail_strap, sites_for
from gudrel.cells.gu_ac2p_x1 import (ENCLOSURE, HALF_WIRE, M1_SPACE, channel_levels, contact_gap, contact_x,
                                     diffusion_contact, draw_inputs, draw_output, draw_supplies, fit_output,
                                     pin_limits, sized)
from gudrel.primitives import (CONTACTED_ACTIV, EDGE_ACTIV, N_BOTTOM, P_TOP, Column, Matrix, Node, contact_row,
                               frame, snap)
from gudrel.rules import RULES

NAME = "gu_cd2_x1"
DEVICES = ("MNA", "MNAN", "MNB", "MNBN", "MPA", "MPAN", "MPB", "MPBN", "MPO", "MNO", "MPK", "MNK")

# NMOS ROW WIRING
# The n1 and qn diffusions of the B pair interleave, so both nets are joined inside the NMOS row and the
# channel is left to the pins. n1 runs along the top from the A pair to the break and along the bottom under
# the B pair, and qn runs along the top across the B pair. A diffusion that a wire passes has its contact at
# the other end.
BOTTOM_WIRE = snap(template.VSS_RAIL_Y[1] + RULES["M1_e"] + HALF_WIRE)
LOW_CONTACT = (N_BOTTOM, N_BOTTOM + CONTACTED_ACTIV)                      # under the top wire
TOP_WIRE = snap(LOW_CONTACT[1] - RULES["Cnt_c"] + RULES["M1_c1"] + M1_SPACE + HALF_WIRE)
HIGH_CONTACT_BOTTOM = snap(BOTTOM_WIRE + HALF_WIRE + M1_SPACE + RULES["M1_c1"] - RULES["Cnt_c"])
HIGH_CONTACT = (HIGH_CONTACT_BOTTOM, snap(HIGH_CONTACT_BOTTOM + CONTACTED_ACTIV))  # over the bottom wire

A_INPUTS = (1, 3)
B_INPUTS = (7, 9)
QN_COLUMN, OUT_COLUMN = 10, 14


def columns(sizes):
    device = sized(sizes)

    def between(left, right):
        return snap(contact_gap(sizes[left][0], CONTACTED_ACTIV) + RULES["Cnt_a"]
                    + contact_gap(sizes[right][0], CONTACTED_ACTIV))

    raised = snap(RULES["Cnt_c"] + RULES["Cnt_a"] + contact_gap(sizes["MNB"][0], HIGH_CONTACT[1] - N_BOTTOM))

    return [
        Column("diffusion", nmos=Node("n1"), pmos=Node("VDD")),
        Column("gate", nmos=device("MNA", "A"), pmos=device("MPA", "A")),
        Column("diffusion", nmos=Node("VSS", contact=False), pmos=Node("p1", contact=False),
               width=between("MNA", "MNAN")),
        Column("gate", nmos=device("MNAN", "A_N"), pmos=device("MPAN", "A_N")),
        Column("diffusion", nmos=Node("n1"), pmos=Node("p2", contact=False)),
        Column("space"),
        Column("diffusion", nmos=Node("qn", contact=False), pmos=Node("p2", contact=False), width=raised),
        Column("gate", nmos=device("MNB", "B"), pmos=device("MPB", "B")),
        Column("diffusion", nmos=Node("n1", contact=False), pmos=Node("p3", contact=False),
               width=between("MNB", "MNBN")),
        Column("gate", nmos=device("MNBN", "B_N"), pmos=device("MPBN", "B_N")),
        Column("diffusion", nmos=Node("qn"), pmos=Node("qn")),
        Column("gate", nmos=device("MNK", "DONE"), pmos=device("MPK", "DONE")),
        Column("diffusion", nmos=Node("VSS"), pmos=Node("VDD")),
        Column("gate", nmos=device("MNO", "qn"), pmos=device("MPO", "qn")),
        Column("diffusion", nmos=Node("DONE"), pmos=Node("DONE")),
    ]


def draw(drawer, sizes):
    n_top = max(HIGH_CONTACT[1], N_BOTTOM + max(CONTACTED_ACTIV, *(sizes[name][0] for name in DEVICES
                                                                     if name.startswith("MN"))))
    p_bottom = P_TOP - max(CONTACTED_ACTIV, *(sizes[name][0] for name in DEVICES if name.startswith("MP")))
    levels = channel_levels(NAME, n_top, p_bottom, floor=snap(TOP_WIRE + 2 * HALF_WIRE + M1_SPACE))
    cols = columns(sizes)
    fit_output(NAME, cols, A_INPUTS + B_INPUTS, QN_COLUMN, OUT_COLUMN)
    matrix = Matrix(cols)
    width = matrix.place(EDGE_ACTIV)
    _, cell_width = sites_for(width + EDGE_ACTIV)
    frame(drawer, cell_width)
    geometry = matrix.draw(drawer)
    gates, contacts = geometry["gates"], geometry["contacts"]

    # HAND-PLACED CONTACTS
    def after(name, height):
        return snap(gates[name][1] + contact_gap(sizes[name][0], height) + RULES["Cnt_a"] / 2)

    def before(name, height):
        return snap(gates[name][0] - contact_gap(sizes[name][0], height) - RULES["Cnt_a"] / 2)

    x_vss = after("MNA", CONTACTED_ACTIV)
    x_qn_b = before("MNB", HIGH_CONTACT[1] - N_BOTTOM)
    x_n1_b = after("MNB", CONTACTED_ACTIV)
    _, top = diffusion_contact(drawer, x_vss, *LOW_CONTACT)
    rail_strap(drawer, x_vss, top - 0.08, "VSS")
    drawer.box(layers.ACTIV, x_qn_b - ENCLOSURE, N_BOTTOM, x_qn_b + ENCLOSURE, HIGH_CONTACT[1])
    contact_row(drawer, x_qn_b, *HIGH_CONTACT)
    diffusion_contact(drawer, x_n1_b, *LOW_CONTACT)

    # PMOS P2 ACROSS THE BREAK
    drawer.box(layers.ACTIV, gates["MPAN"][1], P_TOP - min(sizes["MPAN"][0], sizes["MPB"][0]),
               gates["MPB"][0], P_TOP)

    # N1 AND QN IN THE NMOS ROW
    x_n1 = sorted(x for row, x, _, _ in contacts["n1"] if row == "n")
    x_qn = contact_x(geometry, "qn", "n")
    drawer.metal1([(x_n1[0], N_BOTTOM + CONTACTED_ACTIV / 2), (x_n1[0], TOP_WIRE)])
    drawer.metal1([(x_n1[1], BOTTOM_WIRE), (x_n1[1], TOP_WIRE)])
    drawer.metal1([(x_n1[1], BOTTOM_WIRE), (x_n1_b, BOTTOM_WIRE)])
    drawer.metal1([(x_n1[0], TOP_WIRE), (x_n1[1], TOP_WIRE)])
    drawer.metal1([(x_qn_b, TOP_WIRE), (x_qn, TOP_WIRE)])

    pins = pin_limits(NAME, geometry, levels, metal_top=TOP_WIRE + HALF_WIRE)

    draw_supplies(drawer, contacts)
    draw_inputs(drawer, cols, A_INPUTS + B_INPUTS, geometry, levels, pins)
    join_rows(drawer, contacts, "qn")
    draw_output(drawer, cols, geometry, levels, x_qn)
    return cell_width


class GuCd2X1(CellPCell):
    schematic_name = NAME
    devices = DEVICES

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
