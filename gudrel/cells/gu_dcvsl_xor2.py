from gudrel import layers
from gudrel.cells.base import CellPCell, band_pins, join_gates, join_rows, rail_strap, sites_for, vertical_pin
from gudrel.primitives import EDGE_ACTIV, N_BOTTOM, P_TOP, Column, Device, LayoutError, Matrix, Node, frame, snap
from gudrel.rules import RULES

VIA_REACH = RULES["V1_a"] / 2 + RULES["V1_c1"] - 0.08

NAME = "gu_dcvsl_xor2"
DEVICES = ("MPP1", "MPP2", "MPK1", "MPK2", "MNX1", "MNX2", "MN1", "MN2", "MN3", "MN4", "MNA", "MNAN", "MNF",
           "MSP1", "MSN1", "MWP1", "MWN1", "MSP2", "MSN2", "MWP2", "MWN2")

# METAL2 TRACKS
TREE_LOW = 0.62             # ty, nan
TREE_HIGH = 1.03            # na, tn
B_LEVEL = 1.51
Y_N_LEVEL = 1.92
Y_LEVEL = 2.33

# METAL1 LEVELS
FOOT = 1.44                 # foot to foot, under the middle
PRE_LEVEL = 1.85
STATIC_LOW = 1.44           # staticizer inverter output to the feedback gate
STATIC_HIGH = 2.02          # rail to the staticizer inverter gate
PIN = 3.18                  # input contacts in the middle, clear of every Metal2 track
PIN_SPAN = (2.74, 3.38)


def columns(sizes):
    def device(name, gate):
        w, l = sizes[name]
        return Device(name, w, l, gate)

    def both(kind, n, p, **options):
        return Column(kind, nmos=n, pmos=p, **options)

    return [
        both("diffusion", Node("ys"), Node("ys"), pad_right=0.12),
        both("gate", device("MSN1", "Y"), device("MSP1", "Y")),
        both("diffusion", Node("VSS"), Node("VDD")),
        both("gate", device("MWN1", "ys"), device("MWP1", "ys")),
        both("diffusion", Node("Y"), Node("Y"), pad_right=0.14),
        both("gate", device("MNX1", "Y_N"), device("MPK1", "Y_N")),
        both("diffusion", Node("ty"), Node("VDD"), pad_right=0.2),
        both("gate", device("MN1", "B"), None),
        both("diffusion", Node("na"), None),
        both("gate", device("MNA", "A"), None),
        both("diffusion", Node("foot"), Node("Y_N"), pad=0.16, pad_right=0.16),
        both("gate", device("MNF", "PRE"), device("MPP2", "PRE")),
        both("diffusion", Node("VSS"), Node("VDD")),
        both("gate", None, device("MPP1", "PRE")),
        both("diffusion", Node("ty"), Node("Y"), pad=0.1, pad_right=0.15),
        both("gate", device("MN2", "B_N"), None),
        both("diffusion", Node("nan"), None),
        Column("space"),
        both("diffusion", Node("na"), None),
        both("gate", device("MN3", "B_N"), None),
        both("diffusion", Node("tn"), None),
        Column("space"),
        both("diffusion", Node("foot"), None),
        both("gate", device("MNAN", "A_N"), None),
        both("diffusion", Node("nan"), None),
        both("gate", device("MN4", "B"), None),
        both("diffusion", Node("tn"), Node("VDD"), pad=0.2),
        both("gate", device("MNX2", "Y"), device("MPK2", "Y")),
        both("diffusion", Node("Y_N"), Node("Y_N"), pad=0.14),
        both("gate", device("MWN2", "yns"), device("MWP2", "yns")),
        both("diffusion", Node("VSS"), Node("VDD")),
        both("gate", device("MSN2", "Y_N"), device("MSP2", "Y_N")),
        both("diffusion", Node("yns"), Node("yns"), pad=0.12),
    ]


class Wiring:
    def __init__(self, drawer, geometry):
        self.drawer, self.geometry = drawer, geometry

    def strips(self, net, row=None):
        found = [c for c in self.geometry["contacts"].get(net, []) if row is None or c[0] == row]
        if not found:
            raise LayoutError(f"{NAME}: no contact on {net}")
        return sorted(found, key=lambda c: c[1])

    def gate(self, name):
        x0, x1, y0, y1 = self.geometry["gates"][name]
        return snap((x0 + x1) / 2), x0, x1, y0, y1

    def reach(self, strip, y):
        """Metal1 from a contact strip to level y."""
        _, x, bottom, top = strip
        if y > top - 0.08:
            self.drawer.metal1([(x, top - 0.08), (x, y)])
        elif y < bottom + 0.08:
            self.drawer.metal1([(x, bottom + 0.08), (x, y)])
        return x

    def via(self, x, y):
        self.drawer.via1(x, y, metal1="vertical", metal2="horizontal")

    def contact_via(self, x, y):
        """A poly contact with a Via1 on it, in one Metal1 pad large enough for the area rule."""
        self.drawer.poly_contact(x, y, metal="vertical")
        self.via(x, y)
        half = RULES["V1_a"] / 2 + RULES["V1_c"]
        self.drawer.box(layers.METAL1, x - half, y - RULES["V1_a"] / 2 - RULES["V1_c1"], x + half, y + 0.3)

    def track(self, y, x0, x1):
        self.drawer.metal2([(x0, y), (x1, y)])

    def poly(self, name, y, towards):
        """Extends a gate's poly to level y, beyond its own end cap."""
        x, x0, x1, y0, y1 = self.gate(name)
        if towards == "up":
            self.drawer.box(layers.GATPOLY, x0, y1 - 0.01, x1, y)
        else:
            self.drawer.box(layers.GATPOLY, x0, y, x1, y0 + 0.01)
        return x

    def join(self, name_n, name_p):
        return join_gates(self.drawer, self.geometry["gates"], name_n, name_p)


def check_levels(sizes):
    """The channel levels above are fixed, so the widest devices must leave room for their poly contacts."""
    reach = RULES["Cnt_e"] + RULES["Cnt_a"] / 2
    limits = {"n": snap(B_LEVEL - reach - N_BOTTOM), "p": snap(P_TOP - Y_LEVEL - reach)}
    for name, (w, _) in sizes.items():
        kind = "n" if name.startswith("MN") else "p"
        if w > limits[kind] + 1e-9:
            raise LayoutError(f"{NAME}: {name} w = {w} leaves no room for the routing levels (at most {limits[kind]})")


def check_strips(wiring):
    """Contact strips under the foot wire must stay clear of it."""
    ceiling = FOOT - RULES["M1_a"] / 2 - RULES["M1_b"]
    for net, strips in wiring.geometry["contacts"].items():
        for row, x, bottom, top in strips:
            if row == "n" and net != "foot" and top > ceiling + 1e-9:
                raise LayoutError(f"{NAME}: the {net} contacts at x={x:.3f} reach the foot wire")


def draw(drawer, sizes):
    check_levels(sizes)
    matrix = Matrix(columns(sizes))
    width = matrix.place(EDGE_ACTIV)
    _, cell_width = sites_for(width + EDGE_ACTIV)
    frame(drawer, cell_width)
    geometry = matrix.draw(drawer)
    wiring = Wiring(drawer, geometry)
    check_strips(wiring)

    # SUPPLIES
    for strip in wiring.strips("VSS"):
        rail_strap(drawer, strip[1], strip[3] - 0.08, "VSS")
    for strip in wiring.strips("VDD"):
        rail_strap(drawer, strip[1], strip[2] + 0.08, "VDD")

    # STATICIZERS
    for rail, inverted, inverter, feedback in (("Y", "ys", ("MSN1", "MSP1"), ("MWN1", "MWP1")),
                                              ("Y_N", "yns", ("MSN2", "MSP2"), ("MWN2", "MWP2"))):
        x_rail = join_rows(drawer, geometry["contacts"], rail)
        x_inverted = join_rows(drawer, geometry["contacts"], inverted)
        x_inverter = wiring.join(*inverter)
        x_feedback = wiring.join(*feedback)
        drawer.poly_contact(x_inverter, STATIC_HIGH, metal="horizontal")
        drawer.metal1([(x_inverter, STATIC_HIGH), (x_rail, STATIC_HIGH)])
        drawer.poly_contact(x_feedback, STATIC_LOW, metal="horizontal")
        drawer.metal1([(x_inverted, STATIC_LOW), (x_feedback, STATIC_LOW)])

    # CROSS-COUPLED GATES
    x_y_n_gate = wiring.join("MNX1", "MPK1")
    x_y_gate = wiring.join("MNX2", "MPK2")
    y_rail_x = wiring.strips("Y", "n")[0][1]
    y_n_rail_x = wiring.strips("Y_N", "n")[-1][1]

    # TREE LINKS ON METAL2
    for net, level in (("ty", TREE_LOW), ("nan", TREE_LOW), ("na", TREE_HIGH), ("tn", TREE_HIGH)):
        xs = []
        for strip in wiring.strips(net, "n"):
            xs.append(wiring.reach(strip, level + VIA_REACH))
            wiring.via(strip[1], level)
        wiring.track(level, min(xs), max(xs))

    # FOOT
    feet = wiring.strips("foot", "n")
    for strip in feet:
        wiring.reach(strip, FOOT)
    drawer.metal1([(feet[0][1], FOOT), (feet[-1][1], FOOT)])

    # OUTPUT RAILS ACROSS THE CELL
    for net, level, gate_x, rail_x in (("Y", Y_LEVEL, x_y_gate, y_rail_x),
                                       ("Y_N", Y_N_LEVEL, x_y_n_gate, y_n_rail_x)):
        middle = [strip for strip in wiring.strips(net, "p") if abs(strip[1] - rail_x) > 1e-6][0]
        wiring.reach(middle, level - VIA_REACH)
        wiring.via(middle[1], level)
        wiring.via(rail_x, level)
        half = RULES["V1_a"] / 2 + RULES["V1_c"]
        drawer.box(layers.METAL1, rail_x - half, min(level, STATIC_HIGH), rail_x + half, max(level, STATIC_HIGH))
        wiring.contact_via(gate_x, level)
        wiring.track(level, min(rail_x, gate_x), max(rail_x, gate_x))

    # PRECHARGE
    x_pre = wiring.join("MNF", "MPP2")
    x_pre_other = wiring.poly("MPP1", PRE_LEVEL - 0.15, "down")
    x_pre_pin = [c for c in matrix.columns if c.kind == "space"][0].centre
    for x in (x_pre, x_pre_other):
        drawer.poly_contact(x, PRE_LEVEL, metal="horizontal")
    drawer.metal1([(x_pre, PRE_LEVEL), (x_pre_pin, PRE_LEVEL), (x_pre_pin, PIN)])

    # B
    b_xs = []
    for name in ("MN1", "MN4"):
        x = wiring.poly(name, PIN + 0.15, "up") if name == "MN4" else wiring.poly(name, B_LEVEL + 0.15, "up")
        wiring.contact_via(x, B_LEVEL)
        b_xs.append(x)
    wiring.track(B_LEVEL, min(b_xs), max(b_xs))
    drawer.poly_contact(b_xs[1], PIN, metal="horizontal")

    # A, A_N AND B_N IN THE TOP BAND
    pins = [("B", b_xs[1]), ("PRE", x_pre_pin)]
    for name, pin in (("MNA", "A"), ("MNAN", "A_N")):
        x = wiring.poly(name, PIN + 0.15, "up")
        drawer.poly_contact(x, PIN, metal="horizontal")
        pins.append((pin, x))
    x_b_n = [wiring.poly(name, PIN + 0.15, "up") for name in ("MN2", "MN3")]
    half = RULES["Cnt_a"] / 2 + RULES["Cnt_d"]
    drawer.box(layers.GATPOLY, x_b_n[0] - 0.065, PIN - half, x_b_n[1] + 0.065, PIN + half)
    drawer.poly_contact(x_b_n[1], PIN, metal="horizontal")
    pins.append(("B_N", x_b_n[1]))
    obstacles = [(strip[1] - 0.08, strip[1] + 0.08) for net in ("VDD", "Y", "Y_N")
                 for strip in wiring.strips(net, "p")]
    band_pins(drawer, pins, obstacles, PIN_SPAN[0], PIN_SPAN[1], PIN)

    # OUTPUT PINS
    vertical_pin(drawer, "Y", y_rail_x, 0.55, STATIC_LOW - 0.32)
    vertical_pin(drawer, "Y_N", y_n_rail_x, 0.55, STATIC_LOW - 0.32)
    return cell_width


class GuDcvslXor2(CellPCell):
    schematic_name = NAME
    devices = DEVICES

    def draw(self, drawer, sizes):
        draw(drawer, sizes)
