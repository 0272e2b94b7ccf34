from gudrel import layers, template
from gudrel.cells.base import CellPCell, gate_contact, join_gates, rail_strap, sites_for
from gudrel.cells.gu_ac2p_x1 import (CONTACT_CAP, HALF_WIRE, M1_SPACE, align_inputs, channel_levels, contact_gap,
                                     contact_x, diffusion_contact, output_pin_span, pin_limits, pin_span, sized,
                                     spacing, trial, widen)
from gudrel.primitives import (CONTACTED_ACTIV, EDGE_ACTIV, GRID, N_BOTTOM, P_TOP, Column, LayoutError, Matrix,
                               Node, frame, midpoint, snap)
from gudrel.rules import RULES

NAME = "gu_cd2_x1"
MAIN = ("MNA", "MNAN", "MNB", "MNBN", "MPA", "MPAN", "MPB", "MPBN", "MPO", "MNO")
KEEPER = ("MPK", "MNK", "MPKA", "MPKAN", "MPKB", "MPKBN", "MNKA", "MNKAN", "MNKB", "MNKBN")
DEVICES = MAIN + KEEPER

# The keeper devices keep their contacts inside one contacted Activ height at the rail side of their row, so
# the wires of the row pass between them and the channel.
KEEPER_LIMIT = CONTACTED_ACTIV

# NMOS ROW WIRING
# n1 runs along the top of the row from the A pair to the middle of the B pair, and qn along the bottom under
# the B pair and along the top from there to the keeper. Contacts of other nets under a wire stop short of it.
BOTTOM_WIRE = snap(template.VSS_RAIL_Y[1] + RULES["M1_e"] + HALF_WIRE)
LOW_CONTACT = (N_BOTTOM, N_BOTTOM + CONTACTED_ACTIV)                      # under the top wire
TOP_WIRE = snap(LOW_CONTACT[1] - RULES["Cnt_c"] + RULES["M1_c1"] + M1_SPACE + HALF_WIRE)
HIGH_CONTACT_BOTTOM = snap(BOTTOM_WIRE + HALF_WIRE + M1_SPACE + RULES["M1_c1"] - RULES["Cnt_c"])
HIGH_CONTACT = (HIGH_CONTACT_BOTTOM, snap(HIGH_CONTACT_BOTTOM + CONTACTED_ACTIV))  # over the bottom wire

# METAL2 TRACKS
# kn under the NMOS top wire, kp and x2 over the PMOS wire, all three keeper series nodes and so OBS in the LEF
VIA_SIDE = RULES["V1_a"] / 2 + RULES["V1_c"]        # Via1 Metal1 pad, half height when laid horizontally
# kp sits 0.01 um above the middle of the keeper contacts, so that x2 below it keeps Mn_b and the x2 pads still
# keep M1_b from a PMOS wire at the edge of a 1.0 um PMOS.
KN_TRACK = snap((LOW_CONTACT[0] + LOW_CONTACT[1]) / 2)
KP_TRACK = snap(P_TOP - CONTACTED_ACTIV / 2 + 0.01)
X2_TRACK = snap(KP_TRACK - 2 * (RULES["V1_a"] / 2 + RULES["Vn_c"]) - RULES["Mn_b"] - 0.005)
P_WIRE_HIGHEST = snap(X2_TRACK - VIA_SIDE - M1_SPACE - HALF_WIRE)

# The B_N pin sits on its keeper column, which keeps it clear of the qn contacts beside the B pair.
PIN_COLUMNS = (1, 9, 17, 23)
BRIDGES = {1: 3, 9: 5, 17: 13, 23: 19}              # pin column to the other column on the same input
QN_JOIN, KEEPER_COLUMN, OUT_COLUMN = 20, 25, 30


def check_keepers(sizes):
    for name in KEEPER:
        w = sizes[name][0]
        if w > KEEPER_LIMIT + 1e-9:
            raise LayoutError(f"{NAME}: {name} w = {w} leaves no room for the routing levels")


def p_wire_level(sizes):
    """The PMOS wire stops short of the Activ edge by as much as a contact strip does."""
    widest = max(CONTACTED_ACTIV, *(sizes[name][0] for name in DEVICES if name.startswith("MP")))
    return min(snap(P_TOP - widest + RULES["Cnt_c"] - RULES["M1_c1"] + HALF_WIRE), P_WIRE_HIGHEST)


def p_high_contact(sizes):
    """Contact span of a PMOS diffusion that the PMOS wire passes."""
    return snap(p_wire_level(sizes) + HALF_WIRE + M1_SPACE + RULES["M1_c1"] - RULES["Cnt_c"]), P_TOP


def columns(sizes):
    device = sized(sizes)

    def between(left, right, height):
        return snap(contact_gap(sizes[left][0], height) + RULES["Cnt_a"] + contact_gap(sizes[right][0], height))

    def end(right, height):
        return snap(RULES["Cnt_c"] + RULES["Cnt_a"] + contact_gap(sizes[right][0], height))

    low, high = LOW_CONTACT[1] - N_BOTTOM, HIGH_CONTACT[1] - N_BOTTOM
    p_high = P_TOP - p_high_contact(sizes)[0]
    return [
        # A pair with its keeper devices between the two main columns
        Column("diffusion", nmos=Node("n1"), pmos=Node("p1")),
        Column("gate", nmos=device("MNA", "A"), pmos=device("MPA", "A")),
        Column("diffusion", nmos=Node("VSS", contact=False), pmos=Node("VDD", contact=False),
               width=max(between("MNA", "MNKA", low), between("MPA", "MPKA", p_high))),
        Column("gate", nmos=device("MNKA", "A"), pmos=device("MPKA", "A")),
        Column("diffusion", nmos=Node("kn"), pmos=Node("x1", contact=False)),
        Column("gate", nmos=device("MNKAN", "A_N"), pmos=device("MPKAN", "A_N")),
        Column("diffusion", nmos=Node("VSS"), pmos=Node("kp")),
        Column("space"),
        Column("diffusion", nmos=Node("VSS", contact=False), pmos=Node("p1"), width=end("MNAN", low)),
        Column("gate", nmos=device("MNAN", "A_N"), pmos=device("MPAN", "A_N")),
        Column("diffusion", nmos=Node("n1"), pmos=Node("p2")),
        Column("space"),

        # B pair between its keeper devices
        Column("diffusion", nmos=Node("VSS"), pmos=Node("VDD")),
        Column("gate", nmos=device("MNKB", "B"), pmos=device("MPKB", "B")),
        Column("diffusion", nmos=Node("kn"), pmos=Node("x2")),
        Column("space"),
        Column("diffusion", nmos=Node("qn", contact=False), pmos=Node("p2"), width=end("MNB", low)),
        Column("gate", nmos=device("MNB", "B"), pmos=device("MPB", "B")),
        Column("diffusion", nmos=Node("n1", contact=False), pmos=Node("p3", contact=False),
               width=between("MNB", "MNBN", high)),
        Column("gate", nmos=device("MNBN", "B_N"), pmos=device("MPBN", "B_N")),
        Column("diffusion", nmos=Node("qn"), pmos=Node("qn")),
        Column("space"),
        Column("diffusion", nmos=Node("VSS"), pmos=Node("x2")),
        Column("gate", nmos=device("MNKBN", "B_N"), pmos=device("MPKBN", "B_N")),
        Column("diffusion", nmos=Node("kn"), pmos=Node("kp")),

        # keeper and output inverter
        Column("gate", nmos=device("MNK", "DONE"), pmos=device("MPK", "DONE")),
        Column("diffusion", nmos=Node("qn"), pmos=Node("qn")),
        Column("space"),
        Column("diffusion", nmos=Node("VSS"), pmos=Node("VDD")),
        Column("gate", nmos=device("MNO", "qn"), pmos=device("MPO", "qn")),
        Column("diffusion", nmos=Node("DONE"), pmos=Node("DONE")),
    ]


# PLACEMENT

def fit(cols):
    """Pads the columns so that the input pins clear each other and the qn join between the last two, and the
    output column clears the output gate contact with room for its pin."""
    align_inputs(cols, PIN_COLUMNS)
    join, out = cols[QN_JOIN], cols[OUT_COLUMN]
    output = cols[OUT_COLUMN - 1].nmos.name
    before, after = PIN_COLUMNS[-2], PIN_COLUMNS[-1]
    for _ in range(400):
        geometry = trial(cols)
        x_join = join_x(geometry)
        left, right = pin_span(cols[before].centre), pin_span(cols[after].centre)
        short = max(left[1] + spacing(left) + HALF_WIRE - x_join, 0.0)
        if short > 1e-9:
            join.pad = snap(join.pad + short)
            continue
        if x_join + HALF_WIRE + spacing(right) > right[0] + 1e-9:
            widen(cols[after - 1])
            continue
        gates = geometry["gates"]
        x_out = contact_x(geometry, "DONE", "n")
        x_gate = midpoint(gates[output][0], gates[output][1])
        short = max(x_gate + 2 * HALF_WIRE + M1_SPACE - x_out, 0.0)
        if short > 1e-9:
            out.pad = snap(out.pad + short)
            continue
        if output_pin_span(cols, geometry) is None:
            out.pad = snap(out.pad + GRID)
            continue
        return
    raise LayoutError(f"{NAME}: no padding gives the output pin a Metal2 track")


def join_x(geometry):
    """x of the column where the qn contacts of both rows meet, beside the B_N pin."""
    strips = geometry["contacts"]["qn"]
    return min(x for row, x, _, _ in strips if row == "p")


# WIRING HELPERS

def strip_of(geometry, net, row, x):
    return [strip for strip in geometry["contacts"][net] if strip[0] == row and abs(strip[1] - x) < 1e-6][0]


def contact_after(gates, sizes, name, height):
    return snap(gates[name][1] + contact_gap(sizes[name][0], height) + RULES["Cnt_a"] / 2)


def contact_before(gates, sizes, name, height):
    return snap(gates[name][0] - contact_gap(sizes[name][0], height) - RULES["Cnt_a"] / 2)


def landing(drawer, x, y, strip):
    """Via1 at y on the contact strip at x, with Metal1 around it for the area rule."""
    drawer.via1(x, y, metal1="horizontal", metal2="horizontal")
    half = snap(RULES["M1_d"] / (strip[3] - strip[2]) / 2 + GRID)
    drawer.box(layers.METAL1, x - half, strip[2], x + half, strip[3])


def bridge(drawer, gates, main, keeper, y):
    """Poly at y from the line of a main input column to the line of its keeper column."""
    x0 = min(gates[main][0], gates[keeper][0])
    x1 = max(gates[main][1], gates[keeper][1])
    half = RULES["Cnt_a"] / 2
    drawer.box(layers.GATPOLY, x0, y - half, x1, y + half)


# CELL

def draw(drawer, sizes):
    check_keepers(sizes)
    n_top = N_BOTTOM + max(CONTACTED_ACTIV, *(sizes[name][0] for name in DEVICES if name.startswith("MN")))
    p_widest = max(CONTACTED_ACTIV, *(sizes[name][0] for name in DEVICES if name.startswith("MP")))
    p_wire = p_wire_level(sizes)
    p_bottom = min(P_TOP - p_widest, p_wire - HALF_WIRE)
    levels = channel_levels(NAME, n_top, p_bottom, floor=snap(TOP_WIRE + 2 * HALF_WIRE + M1_SPACE))
    low, middle, high = levels
    cols = columns(sizes)
    fit(cols)
    matrix = Matrix(cols)
    width = matrix.place(EDGE_ACTIV)
    _, cell_width = sites_for(width + EDGE_ACTIV)
    frame(drawer, cell_width)
    geometry = matrix.draw(drawer)
    gates, contacts = geometry["gates"], geometry["contacts"]

    # HAND-PLACED CONTACTS
    # VSS and VDD between MNA and MNKA, VSS before MNAN, qn before MNB, all under a wire, and n1 over the
    # bottom wire in the middle of the B pair.
    p_high = p_high_contact(sizes)
    x_a = max(contact_after(gates, sizes, "MNA", CONTACTED_ACTIV),
              contact_after(gates, sizes, "MPA", P_TOP - p_high[0]))
    x_vss_an = contact_before(gates, sizes, "MNAN", CONTACTED_ACTIV)
    x_qn_b = contact_before(gates, sizes, "MNB", CONTACTED_ACTIV)
    x_n1_b = contact_after(gates, sizes, "MNB", HIGH_CONTACT[1] - N_BOTTOM)
    for x in (x_a, x_vss_an):
        _, top = diffusion_contact(drawer, x, *LOW_CONTACT)
        rail_strap(drawer, x, top - 0.08, "VSS")
    bottom, _ = diffusion_contact(drawer, x_a, *p_high)
    rail_strap(drawer, x_a, bottom + 0.08, "VDD")
    diffusion_contact(drawer, x_qn_b, *LOW_CONTACT)
    diffusion_contact(drawer, x_n1_b, *HIGH_CONTACT)

    # SUPPLIES
    for row, x, bottom, top in contacts["VSS"]:
        rail_strap(drawer, x, top - 0.08, "VSS")
    for row, x, bottom, top in contacts["VDD"]:
        rail_strap(drawer, x, bottom + 0.08, "VDD")

    # NMOS ROW
    x_n1 = sorted(x for row, x, _, _ in contacts["n1"] if row == "n")
    x_qn = sorted(x for row, x, _, _ in contacts["qn"] if row == "n")
    drawer.metal1([(x_n1[0], TOP_WIRE), (x_n1_b, TOP_WIRE)])
    drawer.metal1([(x_n1_b, HIGH_CONTACT[0] + 0.1), (x_n1_b, TOP_WIRE)])
    for x in x_n1:
        drawer.metal1([(x, strip_of(geometry, "n1", "n", x)[3] - 0.08), (x, TOP_WIRE)])
    drawer.metal1([(x_qn_b, BOTTOM_WIRE), (x_qn[0], BOTTOM_WIRE)])
    drawer.metal1([(x_qn_b, BOTTOM_WIRE), (x_qn_b, LOW_CONTACT[0] + 0.1)])
    drawer.metal1([(x_qn[0], BOTTOM_WIRE), (x_qn[0], TOP_WIRE)])
    drawer.metal1([(x_qn[0], TOP_WIRE), (x_qn[1], TOP_WIRE)])

    # PMOS ROW
    # p1 and p2 join their contacts across the breaks, and qn joins MPK to the B pair, all on one wire
    # level below the keeper contacts.
    for net in ("p1", "p2", "qn"):
        xs = sorted(x for row, x, _, _ in contacts[net] if row == "p")
        drawer.metal1([(xs[0], p_wire), (xs[-1], p_wire)])
        for x in xs:
            drawer.metal1([(x, p_wire), (x, strip_of(geometry, net, "p", x)[2] + 0.08)])

    # KEEPER SERIES NODES ON METAL2
    x_kn = sorted(x for row, x, _, _ in contacts["kn"] if row == "n")
    for x in x_kn:
        landing(drawer, x, KN_TRACK, strip_of(geometry, "kn", "n", x))
    drawer.metal2([(x_kn[0], KN_TRACK), (x_kn[-1], KN_TRACK)])
    x_kp = sorted(x for row, x, _, _ in contacts["kp"] if row == "p")
    for x in x_kp:
        landing(drawer, x, KP_TRACK, strip_of(geometry, "kp", "p", x))
    drawer.metal2([(x_kp[0], KP_TRACK), (x_kp[-1], KP_TRACK)])
    x_x2 = sorted(x for row, x, _, _ in contacts["x2"] if row == "p")
    for x in x_x2:
        drawer.via1(x, X2_TRACK, metal1="horizontal", metal2="horizontal")
        drawer.metal1([(x, X2_TRACK), (x, strip_of(geometry, "x2", "p", x)[2] + 0.08)])
    drawer.metal2([(x_x2[0], X2_TRACK), (x_x2[-1], X2_TRACK)])

    # INPUTS
    # Each input has its contact and pin on the main column, and a poly bridge at the same level to the
    # keeper column on the same input.
    pins = pin_limits(NAME, dict(geometry, contacts=dict(contacts, wire=[("p", 0.0, p_wire - HALF_WIRE,
                                                                          p_wire + HALF_WIRE)])),
                      levels, metal_top=TOP_WIRE + HALF_WIRE)
    for order, index in enumerate(PIN_COLUMNS):
        column, other = cols[index], cols[BRIDGES[index]]
        join_gates(drawer, gates, other.nmos.name, other.pmos.name)
        x = gate_contact(drawer, gates, column.nmos.name, column.pmos.name, middle, "vertical")
        bridge(drawer, gates, column.nmos.name, other.nmos.name, middle)
        y0, y1 = pins[order % 2]
        x0, x1 = pin_span(x)
        drawer.pin(column.nmos.gate, x0, y0, x1, y1)

    # QN ACROSS THE CHANNEL AND TO THE OUTPUT GATE
    x_join = join_x(geometry)
    n_strip, p_strip = strip_of(geometry, "qn", "n", x_join), strip_of(geometry, "qn", "p", x_join)
    drawer.metal1([(x_join, n_strip[3] - 0.08), (x_join, p_strip[2] + 0.08)])
    output = cols[OUT_COLUMN - 1]
    x_gate = gate_contact(drawer, gates, output.nmos.name, output.pmos.name, low, "vertical")
    drawer.metal1([(x_qn[1], strip_of(geometry, "qn", "n", x_qn[1])[3] - 0.08), (x_qn[1], low), (x_gate, low)])

    # OUTPUT AND KEEPER GATE
    x_out = contact_x(geometry, "DONE", "n")
    n_done, p_done = strip_of(geometry, "DONE", "n", x_out), strip_of(geometry, "DONE", "p", x_out)
    drawer.metal1([(x_out, n_done[3] - 0.08), (x_out, p_done[2] + 0.08)])
    keeper = cols[KEEPER_COLUMN]
    x_keeper = gate_contact(drawer, gates, keeper.nmos.name, keeper.pmos.name, high, "horizontal")
    drawer.metal1([(x_keeper, high), (x_out, high)])
    x0, x1 = output_pin_span(cols, geometry)
    drawer.pin("DONE", x0, snap(low + CONTACT_CAP + M1_SPACE), x1, p_done[3])
    return cell_width


class GuCd2X1(CellPCell):
    schematic_name = NAME
    devices = DEVICES

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
