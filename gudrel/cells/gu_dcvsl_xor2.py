from gudrel.cells.base import CellPCell, sites_for
from gudrel.cells.dynamic import (HALF_M1, LOW_TRACK, M1_SPACE, SINGLE_FINGER, Wiring, check_widths, core_columns,
                                  draw_core, draw_foot_precharge, output_pins, reach_via, sized)
from gudrel.primitives import EDGE_ACTIV, Column, LayoutError, Matrix, Node, frame, snap
from gudrel.rules import RULES

NAME = "gu_dcvsl_xor2"
DEVICES = ("MPP1", "MPP2", "MPK1", "MPK2", "MNX1", "MNX2", "MN1", "MN2", "MN3", "MN4", "MNA", "MNAN", "MNF",
           "MSP1", "MSN1", "MWP1", "MWN1", "MSP2", "MSN2", "MWP2", "MWN2")

# The NMOS tree is on the right of the rail core, with every input pin above it.

# TREE LEVELS
LINK_LEVEL = 1.45           # nan, foot
PRE_TREE_LEVEL = 1.95
B_N_LEVEL = 2.65
B_LEVEL = 3.2
INPUT_LEVEL = 2.65          # A, A_N
PIN_TOP = 3.38
PIN_BOTTOM = 2.4            # clear of the precharge Metal2 for a landing
B_PIN_BOTTOM = 2.95


def columns(sizes):
    device = sized(sizes)

    def tree(kind, n, **options):
        return Column(kind, nmos=n, **options)

    # The foot is drawn as two fingers of half width, so the tree is one diffusion strip.
    foot_finger = snap(sizes["MNF"][0] / 2)
    return core_columns(sizes) + [
        Column("space", width=0.3),

        # tree
        tree("diffusion", Node("nan")),
        tree("gate", device("MN4", "B")),
        tree("diffusion", Node("tn")),
        tree("gate", device("MN3", "B_N")),
        tree("diffusion", Node("na")),
        tree("gate", device("MN1", "B")),
        tree("diffusion", Node("ty")),
        tree("gate", device("MN2", "B_N")),
        tree("diffusion", Node("nan")),
        tree("gate", device("MNAN", "A_N")),
        tree("diffusion", Node("foot")),
        tree("gate", device("MNF", "PRE", width=foot_finger)),
        tree("diffusion", Node("VSS")),
        tree("gate", device("MNF", "PRE", width=foot_finger, label="MNF_b")),
        tree("diffusion", Node("foot")),
        tree("gate", device("MNA", "A")),
        tree("diffusion", Node("na")),
    ]


def check_levels(sizes):
    check_widths(NAME, sizes, {"MNF": 2 * SINGLE_FINGER})
    if abs(sizes["MNF"][0] / 2 / RULES["grid"] - round(sizes["MNF"][0] / 2 / RULES["grid"])) > 1e-6:
        raise LayoutError(f"{NAME}: MNF w = {sizes['MNF'][0]} cannot be split into two fingers on the grid")


def draw(drawer, sizes):
    check_levels(sizes)
    matrix = Matrix(columns(sizes))
    width = matrix.place(EDGE_ACTIV)
    _, cell_width = sites_for(width + EDGE_ACTIV)
    frame(drawer, cell_width)
    geometry = matrix.draw(drawer)
    wiring = Wiring(NAME, drawer, geometry)
    core = draw_core(wiring, cell_width)

    # TREE LINKS
    na = wiring.contacts("na", "n")
    for strip in na:
        reach_via(wiring, "na", strip, LOW_TRACK)
    wiring.metal2([(na[0][1], LOW_TRACK), (na[-1][1], LOW_TRACK)])
    for net in ("nan", "foot"):
        strips = wiring.contacts(net, "n")
        for _, x, _, top in strips:
            wiring.metal1([(x, top - 0.08), (x, LINK_LEVEL)], net)
        wiring.metal1([(strips[0][1], LINK_LEVEL), (strips[-1][1], LINK_LEVEL)], net)

    # PRECHARGE
    x_foot_vss = wiring.contacts("VSS", "n")[-1][1]
    draw_foot_precharge(wiring, core, x_foot_vss, wiring.contacts("nan", "n")[0][1], PRE_TREE_LEVEL)

    # INPUT CONTACTS ABOVE THE TREE
    x_b = [wiring.poly_to(name, B_LEVEL + 0.15) for name in ("MN4", "MN1")]
    x_b_n = [wiring.poly_to(name, B_N_LEVEL + 0.15) for name in ("MN3", "MN2")]
    for x in x_b:
        wiring.poly_contact("B", x, B_LEVEL)
    for x in x_b_n:
        wiring.poly_contact("B_N", x, B_N_LEVEL)
    wiring.metal1([(x_b[0], B_LEVEL), (x_b[1], B_LEVEL)], "B")
    wiring.metal1([(x_b_n[0], B_N_LEVEL), (x_b_n[1], B_N_LEVEL)], "B_N")
    x_a_n = wiring.poly_to("MNAN", INPUT_LEVEL + 0.15)
    x_a = wiring.poly_to("MNA", INPUT_LEVEL + 0.15)
    wiring.poly_contact("A_N", x_a_n, INPUT_LEVEL)
    wiring.poly_contact("A", x_a, INPUT_LEVEL)

    # INPUT PINS
    cap = RULES["Cnt_a"] / 2 + RULES["M1_c1"]
    wiring.pin_on_track("B", (x_b[0] + x_b[1]) / 2, B_PIN_BOTTOM, PIN_TOP, (x_b[0] - cap, x_b[1] + cap))
    wiring.pin_on_track("B_N", (x_b_n[0] + x_b_n[1]) / 2, PIN_BOTTOM, B_LEVEL - HALF_M1 - M1_SPACE,
                        (x_b_n[0] - cap, x_b_n[1] + cap))
    for net, x in (("A_N", x_a_n), ("PRE", x_foot_vss), ("A", x_a)):
        y0 = PRE_TREE_LEVEL if net == "PRE" else PIN_BOTTOM
        centre = wiring.pin_on_track(net, x, y0, PIN_TOP)
        level = PRE_TREE_LEVEL if net == "PRE" else INPUT_LEVEL
        wiring.metal1([(x, level), (centre, level)], net)

    output_pins(wiring, core)
    return cell_width


class GuDcvslXor2(CellPCell):
    schematic_name = NAME
    devices = DEVICES
    fingers = {"MNF": 2}

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
