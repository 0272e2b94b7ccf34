from gudrel import layers, template
from gudrel.cells.base import PIN_WIDTH, TRACK, fill_notches, gate_contact, join_gates, rail_strap, track
from gudrel.primitives import Column, Device, LayoutError, Node, snap
from gudrel.rules import RULES

# The rail core of a dynamic gate sits on the left with the cross-coupled pair in its middle, so Y and Y_N stay
# in their own half and meet only where the pair crosses. The tree is drawn to its right by each cell.

# CORE LEVELS
Y_LEVEL = 1.45              # Y from the staticizer gate to the middle contact
Y_N_LEVEL = 1.75            # Y_N from the middle to the staticizer gate
CROSS_LEVEL = 2.05          # Y_N contact in the middle, ys wire
YNS_LEVEL = 2.15
PRE_LEVEL = 2.29            # precharge contacts and their Metal2
PRE_PAD = (2.035, 2.435)    # Metal1 around them, 0.23 um wide for the area rule

# METAL2 TRACKS
LOW_TRACK = 0.62            # tn
HIGH_TRACK = 1.03           # ty

OUTPUT_PIN = (1.37, 1.8)    # between the tree-top Metal2 and the precharge contacts
SINGLE_FINGER = 0.75        # widest device that keeps the channel levels

HALF_M1 = RULES["M1_a"] / 2
M1_SPACE = RULES["M1_b"]
STRAP = 0.16                # poly strap width
VIA_PAD_ALONG = RULES["V1_a"] / 2 + RULES["V1_c1"]
MIN_M1_LENGTH = snap(RULES["M1_d"] / RULES["M1_a"] + RULES["grid"])

CORE_DEVICES = ("MPP1", "MPP2", "MPK1", "MPK2", "MNX1", "MNX2",
                "MSP1", "MSN1", "MWP1", "MWN1", "MSP2", "MSN2", "MWP2", "MWN2")


def sized(sizes):
    def device(name, gate, width=None, label=None):
        w, l = sizes[name]
        return Device(label or name, width or w, l, gate)
    return device


def core_columns(sizes):
    device = sized(sizes)

    def both(kind, n, p, **options):
        return Column(kind, nmos=n, pmos=p, **options)

    return [
        # Y staticizer and Y
        both("diffusion", Node("ys"), Node("ys"), pad_right=0.09),
        both("gate", device("MSN1", "Y"), device("MSP1", "Y")),
        both("diffusion", Node("VSS"), Node("VDD")),
        both("gate", device("MWN1", "ys"), device("MWP1", "ys")),
        both("diffusion", Node("Y"), Node("Y")),
        both("gate", None, device("MPP1", "PRE")),
        both("diffusion", Node("ty"), Node("VDD"), pad=0.03),
        both("gate", device("MNX1", "Y_N"), device("MPK1", "Y_N")),
        both("diffusion", Node("Y"), Node("Y")),

        # cross-over contacts
        Column("space", width=0.44),

        # Y_N and its staticizer
        both("diffusion", Node("Y_N"), Node("Y_N")),
        both("gate", device("MNX2", "Y"), device("MPK2", "Y")),
        both("diffusion", Node("tn"), Node("VDD"), pad_right=0.03),
        both("gate", None, device("MPP2", "PRE")),
        both("diffusion", Node("Y_N"), Node("Y_N")),
        both("gate", device("MWN2", "yns"), device("MWP2", "yns")),
        both("diffusion", Node("VSS"), Node("VDD")),
        both("gate", device("MSN2", "Y_N"), device("MSP2", "Y_N")),
        both("diffusion", Node("yns"), Node("yns"), pad=0.09),
    ]


def check_widths(cell, sizes, limits=None):
    """The wiring levels between the rows are fixed, so a device wider than the channel beside them allows
    must take fingers."""
    limits = limits or {}
    for name, (w, _) in sizes.items():
        limit = limits.get(name, SINGLE_FINGER)
        if w > limit + 1e-9:
            raise LayoutError(f"{cell}: {name} w = {w} leaves no room for the routing levels (at most {limit})")


class Wiring:
    def __init__(self, cell, drawer, geometry):
        self.cell, self.drawer, self.geometry = cell, drawer, geometry
        self.obstacles = []

    def contacts(self, net, row):
        found = sorted((c for c in self.geometry["contacts"].get(net, []) if c[0] == row), key=lambda c: c[1])
        if not found:
            raise LayoutError(f"{self.cell}: no {row} contact on {net}")
        return found

    def gate(self, name):
        x0, x1, y0, y1 = self.geometry["gates"][name]
        return snap((x0 + x1) / 2), x0, x1, y0, y1

    def metal1(self, points, net):
        self.drawer.metal1(points)
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        self.obstacles.append((net, min(xs) - HALF_M1, min(ys) - HALF_M1, max(xs) + HALF_M1, max(ys) + HALF_M1))

    def box(self, net, x0, y0, x1, y1):
        self.drawer.box(layers.METAL1, x0, y0, x1, y1)
        self.obstacles.append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def hub(self, net, x_near):
        """Metal1 from the NMOS contact of a net up to its PMOS contact in the same column."""
        n = min(self.contacts(net, "n"), key=lambda c: abs(c[1] - x_near))
        p = min(self.contacts(net, "p"), key=lambda c: abs(c[1] - x_near))
        if abs(n[1] - p[1]) > 0.05:
            raise LayoutError(f"{self.cell}: the {net} contacts near x={x_near:.3f} are not in one column")

        # Contacts that the placer set a few nm apart are joined by one wire wide enough for both.
        self.box(net, min(n[1], p[1]) - HALF_M1, n[3] - 0.08, max(n[1], p[1]) + HALF_M1, p[2] + 0.08)
        return snap(p[1])

    def poly_contact(self, net, x, y, metal="horizontal"):
        self.drawer.poly_contact(x, y, metal=metal)
        self.contact_obstacle(net, x, y, metal)

    def gate_contact(self, net, name_n, name_p, y, metal="horizontal"):
        """A poly contact on the line that joins two gates; returns its x."""
        x = gate_contact(self.drawer, self.geometry["gates"], name_n, name_p, y, metal)
        self.contact_obstacle(net, x, y, metal)
        return x

    def contact_obstacle(self, net, x, y, metal):
        half = RULES["Cnt_a"] / 2
        cap = half + RULES["M1_c1"]
        if metal == "horizontal":
            box = (x - cap, y - half, x + cap, y + half)
        else:
            box = (x - half, y - cap, x + half, y + cap)

        # On a short gate column the contact's Metal1 can come within M1_b of the diffusion column beside it.
        if not self.clear(net, box):
            raise LayoutError(f"{self.cell}: the {net} poly contact at x={x:.3f} y={y:.3f} is too close to "
                              f"another net's Metal1")
        self.obstacles.append((net, *box))

    def via(self, net, x, y, metal1="vertical"):
        self.drawer.via1(x, y, metal1=metal1, metal2="horizontal")
        side = RULES["V1_a"] / 2 + RULES["V1_c"]
        if metal1 == "vertical":
            self.obstacles.append((net, x - side, y - VIA_PAD_ALONG, x + side, y + VIA_PAD_ALONG))
        else:
            self.obstacles.append((net, x - VIA_PAD_ALONG, y - side, x + VIA_PAD_ALONG, y + side))

    def metal2(self, points):
        self.drawer.metal2(points)

    def poly_strap(self, x0, x1, y, height=STRAP, line=None):
        """A horizontal poly strap. line names the two joined gates whose line it meets, if any."""
        box = (min(x0, x1), y - height / 2, max(x0, x1), y + height / 2)
        self.drawer.box(layers.GATPOLY, *box)
        if line:
            fill_notches(self.drawer, self.geometry["gates"], *line, box)

    def poly_to(self, name, y):
        """Extends a gate's poly from its end cap to level y, above or below the device."""
        x, x0, x1, y0, y1 = self.gate(name)
        if y > y1:
            self.drawer.box(layers.GATPOLY, x0, y1 - 0.01, x1, y)
        elif y < y0:
            self.drawer.box(layers.GATPOLY, x0, y, x1, y0 + 0.01)
        return x

    def clear(self, net, box):
        x0, y0, x1, y1 = box
        for other, a0, b0, a1, b1 in self.obstacles:
            if other == net:
                continue
            if x1 + M1_SPACE <= a0 + 1e-9 or a1 + M1_SPACE <= x0 + 1e-9:
                continue
            if y1 + M1_SPACE <= b0 + 1e-9 or b1 + M1_SPACE <= y0 + 1e-9:
                continue
            return False
        return True

    def pin_on_track(self, net, x, y0, y1, span=None, join=False):
        """A pin box on the Metal2 track nearest x that keeps clear of other nets' Metal1. With join, the box
        also covers the vertical wire at x, so the two leave no notch."""
        nearest = round((x - template.M2_TRACK_OFFSET) / TRACK)
        for index in sorted(range(nearest - 3, nearest + 4), key=lambda i: (abs(track(i) - x), i)):
            centre = track(index)
            box = (snap(centre - PIN_WIDTH / 2), y0, snap(centre + PIN_WIDTH / 2), y1)
            if join:
                box = (min(box[0], snap(x - HALF_M1)), y0, max(box[2], snap(x + HALF_M1)), y1)
            if span is not None and not (span[0] - 1e-9 <= box[0] and box[2] <= span[1] + 1e-9):
                continue
            if self.clear(net, box):
                self.drawer.pin(net, *box)
                self.obstacles.append((net, *box))
                return centre
        raise LayoutError(f"{self.cell}: pin {net} near x={x:.3f} finds no free Metal2 track")


def reach_via(wiring, net, strip, level):
    """A Via1 at level on a contact column, with the column's Metal1 stretched to enclose it."""
    _, x, bottom, top = strip
    low = min(bottom, level - VIA_PAD_ALONG)
    high = max(top, level + VIA_PAD_ALONG)
    if high - low < MIN_M1_LENGTH:
        if level < (bottom + top) / 2:
            high = low + MIN_M1_LENGTH
        else:
            low = high - MIN_M1_LENGTH
    wiring.box(net, x - HALF_M1, low, x + HALF_M1, high)
    wiring.via(net, x, level)


class Core:
    """Positions in the drawn rail core that the cell's own tree and pins need."""

    def __init__(self, **positions):
        self.__dict__.update(positions)


def draw_core(wiring, cell_width):
    drawer, geometry = wiring.drawer, wiring.geometry

    # SUPPLIES
    for _, x, _, top in wiring.contacts("VSS", "n"):
        rail_strap(drawer, x, top - 0.08, "VSS")
        wiring.obstacles.append(("VSS", x - HALF_M1, 0.0, x + HALF_M1, top))
    for _, x, bottom, _ in wiring.contacts("VDD", "p"):
        rail_strap(drawer, x, bottom + 0.08, "VDD")
        wiring.obstacles.append(("VDD", x - HALF_M1, bottom, x + HALF_M1, template.CELL_HEIGHT))

    # COLUMNS OF THE CORE
    x_ys = wiring.hub("ys", 0.0)
    x_yns = wiring.hub("yns", cell_width)
    y_hubs = [c[1] for c in wiring.contacts("Y", "p")]
    y_n_hubs = [c[1] for c in wiring.contacts("Y_N", "p")]
    x_y_outer, x_y_inner = wiring.hub("Y", y_hubs[0]), wiring.hub("Y", y_hubs[-1])
    x_y_n_inner, x_y_n_outer = wiring.hub("Y_N", y_n_hubs[0]), wiring.hub("Y_N", y_n_hubs[-1])
    x_middle = snap((x_y_inner + x_y_n_inner) / 2)

    # STATICIZERS
    x_sense = wiring.gate_contact("Y", "MSN1", "MSP1", Y_LEVEL, metal="vertical")
    x_weak = wiring.gate_contact("ys", "MWN1", "MWP1", CROSS_LEVEL)
    wiring.metal1([(x_ys, CROSS_LEVEL), (x_weak, CROSS_LEVEL)], "ys")

    x_sense_n = wiring.gate_contact("Y_N", "MSN2", "MSP2", Y_N_LEVEL, metal="vertical")
    x_weak_n = wiring.gate_contact("yns", "MWN2", "MWP2", YNS_LEVEL)
    wiring.metal1([(x_weak_n, YNS_LEVEL), (x_yns, YNS_LEVEL)], "yns")

    # CROSS-COUPLED PAIR
    # Each rail reaches the far gate on a poly strap that passes under the other rail's column.
    x_gate_y_n = join_gates(drawer, geometry["gates"], "MNX1", "MPK1")
    x_gate_y = join_gates(drawer, geometry["gates"], "MNX2", "MPK2")
    wiring.poly_strap(x_middle, x_gate_y, Y_LEVEL, line=("MNX2", "MPK2"))
    wiring.poly_contact("Y", x_middle, Y_LEVEL, metal="vertical")
    wiring.poly_strap(x_gate_y_n, x_middle, CROSS_LEVEL, line=("MNX1", "MPK1"))
    wiring.poly_contact("Y_N", x_middle, CROSS_LEVEL, metal="vertical")

    # RAILS
    wiring.metal1([(x_sense, Y_LEVEL), (x_middle, Y_LEVEL)], "Y")
    wiring.metal1([(x_middle, CROSS_LEVEL), (x_y_n_inner, CROSS_LEVEL)], "Y_N")
    wiring.metal1([(x_y_n_inner, Y_N_LEVEL), (x_sense_n, Y_N_LEVEL)], "Y_N")

    # TREE TOPS ON METAL2
    x_ty = wiring.contacts("ty", "n")
    x_tn = wiring.contacts("tn", "n")
    for net, strips, level in (("ty", x_ty, HIGH_TRACK), ("tn", x_tn, LOW_TRACK)):
        for strip in strips:
            reach_via(wiring, net, strip, level)
        wiring.metal2([(strips[0][1], level), (strips[-1][1], level)])
    return Core(x_ys=x_ys, x_yns=x_yns, x_y_outer=x_y_outer, x_y_n_outer=x_y_n_outer)


def draw_precharge(wiring, core):
    """Precharge gate contacts with their Via1, at PRE_LEVEL; returns their x."""
    # Each contact sits between the rail column and the cross-coupled gate, as far from the gate as poly
    # spacing allows, because the pad has no room beside either column.
    pre_contacts = []
    pad = RULES["Cnt_a"] / 2 + RULES["Cnt_d"]
    pad_side = PIN_WIDTH / 2
    for name, pair, hub, side in (("MPP1", ("MNX1", "MPK1"), core.x_y_outer, 1),
                                  ("MPP2", ("MNX2", "MPK2"), core.x_y_n_outer, -1)):
        # A keeper gate longer than the NMOS below reaches past it, so it also counts where it ends within Gat_b
        # of the pad.
        near = [wiring.gate(gate) for gate in pair
                if gate == pair[0] or wiring.gate(gate)[3] < PRE_LEVEL + pad + RULES["Gat_b"] - 1e-9]
        if side > 0:
            x_contact = snap(min(gate[1] for gate in near) - RULES["Gat_b"] - pad)
        else:
            x_contact = snap(max(gate[2] for gate in near) + RULES["Gat_b"] + pad)
        if side * (x_contact - hub) < HALF_M1 + M1_SPACE + pad_side - 1e-9:
            raise LayoutError(f"{wiring.cell}: no room for the {name} gate contact beside its rail column")
        wiring.poly_to(name, PRE_LEVEL)
        wiring.poly_strap(wiring.gate(name)[0], x_contact, PRE_LEVEL)
        wiring.poly_contact("PRE", x_contact, PRE_LEVEL, metal="vertical")
        wiring.via("PRE", x_contact, PRE_LEVEL)
        wiring.box("PRE", x_contact - pad_side, PRE_PAD[0], x_contact + pad_side, PRE_PAD[1])
        pre_contacts.append(x_contact)
    return pre_contacts


def draw_foot_precharge(wiring, core, x_contact, x_tree, level):
    """The two foot fingers MNF and MNF_b joined by a poly strap at level, with the PRE contact and Via1 at
    x_contact, and the precharge Metal2 brought down to it between the core and the tree at x_tree."""
    pre_contacts = draw_precharge(wiring, core)
    pad = RULES["Cnt_a"] / 2 + RULES["Cnt_d"]
    for name in ("MNF", "MNF_b"):
        wiring.poly_to(name, level + STRAP / 2)
    x_fingers = [wiring.gate(name)[0] for name in ("MNF", "MNF_b")]
    wiring.poly_strap(x_fingers[0], x_fingers[1], level, height=2 * pad)
    wiring.poly_contact("PRE", x_contact, level, metal="vertical")
    wiring.via("PRE", x_contact, level)
    x_step = snap((core.x_yns + x_tree) / 2)
    wiring.metal2([(pre_contacts[0], PRE_LEVEL), (x_step, PRE_LEVEL), (x_step, level), (x_contact, level)])


def output_pins(wiring, core):
    for net, x in (("Y", core.x_y_outer), ("Y_N", core.x_y_n_outer)):
        wiring.pin_on_track(net, x, *OUTPUT_PIN, join=True)
