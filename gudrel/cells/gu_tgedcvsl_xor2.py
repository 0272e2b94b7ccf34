from gudrel import template
from gudrel.cells.base import TRACK, CellPCell, join_gates, sites_for
from gudrel.cells.dynamic import (HALF_M1, SINGLE_FINGER, STRAP, Wiring, check_widths, core_columns, draw_core,
                                  draw_foot_precharge, output_pins, sized)
from gudrel.primitives import EDGE_ACTIV, EDGE_METAL1, Column, LayoutError, Matrix, Node, frame, snap
from gudrel.rules import RULES

NAME = "gu_tgedcvsl_xor2"
DEVICES = ("MPP1", "MPP2", "MPK1", "MPK2", "MNX1", "MNX2", "MNT1", "MNT2", "MNF",
           "MTN1", "MTP1", "MTN2", "MTP2", "MTN3", "MTP3", "MTN4", "MTP4", "MIN1", "MIP1", "MIN2", "MIP2",
           "MSP1", "MSN1", "MWP1", "MWN1", "MSP2", "MSN2", "MWP2", "MWN2")
BLOCK = ("MTN1", "MTP1", "MTN2", "MTP2", "MTN3", "MTP3", "MTN4", "MTP4", "MIN1", "MIP1", "MIN2", "MIP2")

# To the right of the rail core come the foot, the two-device tree, and the transmission-gate block between
# its two local inverters. The block's gate nets, f and fn run on poly straps at four levels, under the
# Metal1 columns that join each diffusion's NMOS and PMOS contacts. Every TG gate is cut between its rows,
# so the f and fn straps pass between the two halves.

# BLOCK LEVELS
GATE_LEVEL = 1.2            # A, A_N
F_LEVEL = 1.61
FN_LEVEL = 2.02
GATE_P_LEVEL = 2.43         # ai, ani
BLOCK_N_WIDTH = 0.5         # widest block NMOS that keeps its contacts clear of GATE_LEVEL
BLOCK_P_WIDTH = 0.65
INVERTER_P_WIDTH = 0.6      # a second VDD contact would reach the A and A_N pins

# TREE LEVELS
LINK_LEVEL = 1.47           # foot
PRE_TREE_LEVEL = 1.95
PIN_TOP = 3.38

B_TRACK = 3.05              # Metal2 joining the two B columns over the PMOS row
B_PIN_BOTTOM = 2.2
PAD = RULES["Cnt_a"] / 2 + RULES["Cnt_d"]
CONTACT_ROOM = 0.15         # beside a strap contact next to a whole gate


def columns(sizes, shifts=None):
    device = sized(sizes)
    shifts = shifts or {}

    def both(kind, n, p, **options):
        return Column(kind, nmos=n, pmos=p, **options)

    def tree(kind, n, **options):
        return Column(kind, nmos=n, **options)

    def space(name):
        column = Column("space", width=RULES["Act_b"] + shifts.get(name, 0.0))
        column.label = name
        return column

    foot_finger = snap(sizes["MNF"][0] / 2)
    return core_columns(sizes) + [
        Column("space", width=0.3),

        # foot, two fingers of half width
        tree("diffusion", Node("VSS")),
        tree("gate", device("MNF", "PRE", width=foot_finger)),
        tree("diffusion", Node("foot")),
        tree("gate", device("MNF", "PRE", width=foot_finger, label="MNF_b")),
        tree("diffusion", Node("VSS")),
        space("tree"),

        # tree
        tree("diffusion", Node("ty")),
        tree("gate", device("MNT1", "fn")),
        tree("diffusion", Node("foot")),
        tree("gate", device("MNT2", "f")),
        tree("diffusion", Node("tn")),
        space("inverter_a_n"),

        # A_N inverter, its gate cut for the f and fn straps
        both("diffusion", Node("VSS"), Node("VDD")),
        both("gate", device("MIN2", "A_N"), device("MIP2", "A_N")),
        both("diffusion", Node("ani"), Node("ani"), pad=CONTACT_ROOM),
        space("group_a_n"),

        # TG1 and TG3, gated by A_N and ani
        both("diffusion", Node("B"), Node("B")),
        both("gate", device("MTN1", "A_N"), device("MTP1", "ani")),
        both("diffusion", Node("f"), Node("f")),
        space("between_a_n"),
        both("diffusion", Node("fn"), Node("fn")),
        both("gate", device("MTN3", "A_N"), device("MTP3", "ani")),

        # TG2 and TG4, gated by A and ai
        both("diffusion", Node("B_N"), Node("B_N")),
        both("gate", device("MTN2", "A"), device("MTP2", "ai")),
        both("diffusion", Node("f"), Node("f")),
        space("between_a"),
        both("diffusion", Node("fn"), Node("fn")),
        both("gate", device("MTN4", "A"), device("MTP4", "ai")),
        both("diffusion", Node("B"), Node("B")),
        space("inverter_a"),

        # A inverter
        both("diffusion", Node("ai"), Node("ai"), pad_right=CONTACT_ROOM),
        both("gate", device("MIN1", "A"), device("MIP1", "A")),
        both("diffusion", Node("VSS"), Node("VDD")),
    ]


def check_levels(sizes):
    limits = {"MNF": 2 * SINGLE_FINGER}
    for name in BLOCK:
        limits[name] = {"MTP": BLOCK_P_WIDTH, "MIP": INVERTER_P_WIDTH}.get(name[:3], BLOCK_N_WIDTH)
    check_widths(NAME, sizes, limits)
    if abs(sizes["MNF"][0] / 2 / RULES["grid"] - round(sizes["MNF"][0] / 2 / RULES["grid"])) > 1e-6:
        raise LayoutError(f"{NAME}: MNF w = {sizes['MNF'][0]} cannot be split into two fingers on the grid")


# PIN COLUMNS
# A pin covers its Metal1 column and an on-track landing, so each of these columns is moved, by widening the
# space before it, until a Metal2 track lies within the reach that its neighbours leave on either side.
ALIGNED = (("inverter_a_n", "VSS", 0, (-0.1, 0.24)), ("between_a_n", "B_N", 0, (-0.09, 0.09)),
           ("inverter_a", "VSS", -1, (-0.24, 0.0)))


def shift_to_track(x, reach):
    """Least move to the right after which a Metal2 track lies within reach of x."""
    for steps in range(round(TRACK / RULES["grid"]) + 1):
        moved = x + steps * RULES["grid"] - template.M2_TRACK_OFFSET
        offset = round(moved / TRACK) * TRACK - moved
        if reach[0] - 1e-9 <= offset <= reach[1] + 1e-9:
            return snap(steps * RULES["grid"])
    raise LayoutError(f"{NAME}: no Metal2 track within {reach} of x={x:.3f}")


def place(sizes):
    shifts = {}
    for space_name, net, which, reach in ALIGNED:
        matrix = Matrix(columns(sizes, shifts))
        matrix.place(EDGE_ACTIV)
        x = pin_column(matrix, space_name, net, which)
        shifts[space_name] = snap(shifts.get(space_name, 0.0) + shift_to_track(x, reach))
    matrix = Matrix(columns(sizes, shifts))
    return matrix, matrix.place(EDGE_ACTIV)


def pin_column(matrix, space_name, net, which):
    """x of the contact of the first (which 0) or last (-1) diffusion column of net after the named space."""
    starts = [index for index, column in enumerate(matrix.columns) if getattr(column, "label", None) == space_name]
    after = matrix.columns[starts[0] + 1:] if starts else []
    found = [starts[0] + 1 + offset for offset, column in enumerate(after)
             if column.kind == "diffusion" and getattr(column.nmos, "net", None) == net]
    if not found:
        raise LayoutError(f"{NAME}: no {net} column after the {space_name} space")
    return matrix.contact_x(found[which], "nmos")


class BlockWiring(Wiring):
    def strips_as_obstacles(self):
        for net, strips in self.geometry["contacts"].items():
            for _, x, bottom, top in strips:
                self.obstacles.append((net, x - HALF_M1, bottom, x + HALF_M1, top))

    def strap(self, x0, x1, level, line=None):
        self.poly_strap(min(x0, x1), max(x0, x1), level, line=line)


def draw(drawer, sizes):
    check_levels(sizes)
    matrix, width = place(sizes)
    _, cell_width = sites_for(width + EDGE_ACTIV)
    frame(drawer, cell_width)
    geometry = matrix.draw(drawer)
    wiring = BlockWiring(NAME, drawer, geometry)
    wiring.strips_as_obstacles()
    core = draw_core(wiring, cell_width)

    # FOOT
    feet = wiring.contacts("foot", "n")
    for _, x, _, top in feet:
        wiring.metal1([(x, top - 0.08), (x, LINK_LEVEL)], "foot")
    wiring.metal1([(feet[0][1], LINK_LEVEL), (feet[-1][1], LINK_LEVEL)], "foot")

    # PRECHARGE
    # The two foot fingers are joined by a strap above the foot column, which carries the contact.
    x_pre = feet[0][1]
    x_first_foot = min(c[1] for c in wiring.contacts("VSS", "n") if c[1] > core.x_yns)
    draw_foot_precharge(wiring, core, x_pre, x_first_foot, PRE_TREE_LEVEL)

    # DIFFUSION COLUMNS OF THE BLOCK
    x_ani = wiring.hub("ani", cell_width)
    x_ai = wiring.hub("ai", cell_width)
    x_b = [wiring.hub("B", c[1]) for c in wiring.contacts("B", "n")]
    x_b_n = wiring.hub("B_N", wiring.contacts("B_N", "n")[0][1])
    x_f = [wiring.hub("f", c[1]) for c in wiring.contacts("f", "n")]
    x_fn = [wiring.hub("fn", c[1]) for c in wiring.contacts("fn", "n")]

    # GATE STRAPS
    for name, level in (("MTN1", GATE_LEVEL), ("MTN3", GATE_LEVEL), ("MTN2", GATE_LEVEL), ("MTN4", GATE_LEVEL),
                        ("MTP1", GATE_P_LEVEL), ("MTP3", GATE_P_LEVEL), ("MTP2", GATE_P_LEVEL),
                        ("MTP4", GATE_P_LEVEL), ("MIN2", GATE_LEVEL), ("MIP2", GATE_P_LEVEL)):
        wiring.poly_to(name, level + (STRAP / 2 if level == GATE_LEVEL else -STRAP / 2))
    x_inverter_a_n = wiring.gate("MIN2")[0]
    x_supply_a_n = [c[1] for c in wiring.contacts("VSS", "n") if c[1] < x_inverter_a_n][-1]
    wiring.strap(x_supply_a_n, wiring.gate("MTN3")[0], GATE_LEVEL)
    wiring.poly_strap(x_supply_a_n, x_inverter_a_n, GATE_LEVEL, height=2 * PAD)
    wiring.strap(x_ani, wiring.gate("MTP3")[0], GATE_P_LEVEL)
    wiring.poly_strap(x_supply_a_n, x_inverter_a_n, GATE_P_LEVEL, height=2 * PAD)
    x_inverter_a = wiring.gate("MIN1")[0]
    x_supply_a = wiring.contacts("VSS", "n")[-1][1]
    wiring.strap(wiring.gate("MTN2")[0], x_inverter_a, GATE_LEVEL, line=("MIN1", "MIP1"))
    wiring.strap(wiring.gate("MTP2")[0], x_ai, GATE_P_LEVEL)
    join_gates(drawer, geometry["gates"], "MIN1", "MIP1")

    # OUTPUT STRAPS F AND FN
    x_tree_f = wiring.poly_to("MNT2", F_LEVEL + STRAP / 2)
    x_tree_fn = wiring.poly_to("MNT1", FN_LEVEL + STRAP / 2)
    wiring.strap(x_tree_f, x_f[-1], F_LEVEL)
    wiring.strap(x_tree_fn, x_fn[-1], FN_LEVEL)
    for x in x_f:
        wiring.poly_contact("f", x, F_LEVEL, metal="vertical")
    for x in x_fn:
        wiring.poly_contact("fn", x, FN_LEVEL, metal="vertical")

    # INVERTER OUTPUTS
    wiring.poly_contact("ani", x_ani, GATE_P_LEVEL, metal="vertical")
    wiring.poly_contact("ai", x_ai, GATE_P_LEVEL, metal="vertical")

    # B ON METAL2
    # Its pin sits above the tree, where the PMOS row is empty, because the B columns have no free track.
    for x in x_b:
        wiring.via("B", x, B_TRACK)
    x_b_pin = wiring.pin_on_track("B", feet[-1][1], B_PIN_BOTTOM, PIN_TOP)
    wiring.via("B", x_b_pin, B_TRACK)
    wiring.metal2([(x_b_pin, B_TRACK), (x_b[-1], B_TRACK)])

    # INPUT PINS
    wiring.poly_contact("A_N", x_supply_a_n, GATE_LEVEL, metal="vertical")
    wiring.poly_contact("A_N", x_supply_a_n, GATE_P_LEVEL, metal="vertical")
    low, high = GATE_LEVEL - PAD, GATE_P_LEVEL + PAD
    wiring.pin_on_track("A_N", x_supply_a_n, low, high, join=True)
    wiring.poly_strap(x_inverter_a, x_supply_a, F_LEVEL, height=2 * PAD, line=("MIN1", "MIP1"))
    wiring.poly_contact("A", x_supply_a, F_LEVEL, metal="vertical")
    wiring.pin_on_track("A", x_supply_a, low, high, span=(0, cell_width - EDGE_METAL1), join=True)
    wiring.pin_on_track("B_N", x_b_n, low, high, join=True)
    wiring.pin_on_track("PRE", x_pre, PRE_TREE_LEVEL - PAD, PIN_TOP, join=True)

    output_pins(wiring, core)
    return cell_width


class GuTgedcvslXor2(CellPCell):
    schematic_name = NAME
    devices = DEVICES
    fingers = {"MNF": 2}

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
