import klayout.db as db

from gudrel import cdl, layers, template
from gudrel.primitives import Drawer, LayoutError, check_device, frame, midpoint, snap
from gudrel.rules import RULES

TRACK = template.M2_TRACK_PITCH
PIN_WIDTH = 0.23            # covers an on-track Via1 with its Metal1 enclosure
POLY_PAD = RULES["Cnt_a"] / 2 + RULES["Cnt_d"]     # half side of a poly contact pad


def track(index):
    return snap(template.M2_TRACK_OFFSET + index * TRACK)


def sites_for(width):
    sites = int(-(-round(width / template.SITE_WIDTH, 6) // 1))
    return sites, snap(sites * template.SITE_WIDTH)


class CellPCell(db.PCellDeclarationHelper):
    """A library cell whose parameters are its device sizes, with the hand schematic's values as defaults."""

    schematic_name = None
    devices = ()
    fingers = {}                # devices drawn as more than one finger

    def __init__(self):
        super().__init__()
        schematic = cdl.read(self.schematic_name)
        for name in self.devices:
            device = schematic.device(name)
            self.param(f"w_{name}", self.TypeDouble, f"{name} w (um)", default=device.w)
            self.param(f"l_{name}", self.TypeDouble, f"{name} l (um)", default=device.l)

    def display_text_impl(self):
        return self.schematic_name

    def sizes(self):
        return {name: (getattr(self, f"w_{name}"), getattr(self, f"l_{name}")) for name in self.devices}

    def produce_impl(self):
        schematic = cdl.read(self.schematic_name)
        sizes = self.sizes()
        for name, (w, l) in sizes.items():
            check_device(name, schematic.device(name).kind, w, l, self.fingers.get(name, 1))
        self.draw(Drawer(self.cell), sizes)


def join_gates(drawer, gates, name_n, name_p):
    """One poly line from an NMOS gate up to the PMOS gate above it, as long as the shorter of the two, so
    that the longer gate's length never reaches the other row; returns its x."""
    n0, n1, _, top = gates[name_n]
    p0, p1, bottom, _ = gates[name_p]
    x0, x1 = max(n0, p0), min(n1, p1)
    if x1 - x0 < min(n1 - n0, p1 - p0) - 1e-9:
        raise LayoutError(f"gates {name_n} and {name_p} are not nested, so the line would be narrower than both")
    drawer.box(layers.GATPOLY, x0, top - 0.01, x1, bottom + 0.01)
    return midpoint(x0, x1)


def fill_notches(drawer, gates, name_n, name_p, box):
    """Poly that meets the line joining two gates, as the box (x0, y0, x1, y1), leaves a notch where a gate
    longer than the line ends less than Gat_b from it, so the gap is filled over the x range they share."""
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        raise LayoutError(f"poly box {box} beside {name_n} and {name_p} is empty")
    line = min(gates[name][1] - gates[name][0] for name in (name_n, name_p))
    for name in (name_n, name_p):
        g0, g1, bottom, top = gates[name]
        left, right = max(x0, g0), min(x1, g1)
        if g1 - g0 <= line + 1e-9 or right - left < 1e-9:
            continue
        if y0 >= top:
            gap, low, high = y0 - top, top - 0.01, y0 + 0.01
        elif y1 <= bottom:
            gap, low, high = bottom - y1, y1 - 0.01, bottom + 0.01
        else:
            continue
        if 1e-9 < gap < RULES["Gat_b"] - 1e-9:
            drawer.box(layers.GATPOLY, left, low, right, high)


def gate_contact(drawer, gates, name_n, name_p, y, metal):
    """A poly contact at y on the line that joins two gates; returns its x."""
    x = join_gates(drawer, gates, name_n, name_p)
    drawer.poly_contact(x, y, metal=metal)
    fill_notches(drawer, gates, name_n, name_p, (x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD))
    return x


def join_rows(drawer, contacts, net):
    """Metal1 from the NMOS contacts of a net up to its PMOS contacts in the same column; returns its x."""
    pairs = [(n, p) for n in contacts.get(net, []) if n[0] == "n"
             for p in contacts.get(net, []) if p[0] == "p" and abs(n[1] - p[1]) < 1e-6]
    if not pairs:
        raise LayoutError(f"{net} has no column with both an NMOS and a PMOS contact")
    n, p = pairs[0]
    drawer.metal1([(n[1], n[3] - 0.08), (n[1], p[2] + 0.08)])
    return n[1]


def vertical_pin(drawer, name, x, y0, y1, width=PIN_WIDTH, within=None):
    """A pin box over the wire at x that also covers a Via1 landing on a Metal2 track, the nearest one whose
    box fits inside the x range `within`."""
    half = RULES["M1_a"] / 2
    nearest = round((x - template.M2_TRACK_OFFSET) / TRACK)
    for index in sorted(range(nearest - 2, nearest + 3), key=lambda i: abs(track(i) - x)):
        on_track = track(index)
        x0 = snap(min(on_track - width / 2, x - half))
        x1 = snap(max(on_track + width / 2, x + half))
        if within is None or (within[0] - 1e-9 <= x0 and x1 <= within[1] + 1e-9):
            drawer.pin(name, x0, y0, x1, y1)
            return x0, x1
    raise LayoutError(f"pin {name} at x={x:.3f} has no Metal2 track within {within}")


def rail_strap(drawer, x, y_from, rail):
    """Metal1 from a contact column up or down into its rail."""
    y_rail = template.VDD_RAIL_Y[0] + 0.01 if rail == "VDD" else template.VSS_RAIL_Y[1] - 0.01
    drawer.metal1([(x, y_from), (x, y_rail)])


def band_pins(drawer, pins, obstacles, y0, y1, y_bar):
    """Pins in one horizontal band: each joins its contact at (x, y_bar) to a box on a free Metal2 track.
    pins: [(name, x)]; obstacles: x ranges of other Metal1 in the band."""
    space = RULES["M1_b"]
    half_wire = RULES["M1_a"] / 2
    taken = [tuple(o) for o in obstacles]
    placed = {}
    for name, x in sorted(pins, key=lambda item: item[1]):
        nearest = round((x - template.M2_TRACK_OFFSET) / TRACK)
        for index in sorted(range(nearest - 3, nearest + 4), key=lambda i: (abs(track(i) - x), i)):
            on_track = track(index)
            x0 = snap(min(on_track - PIN_WIDTH / 2, x - half_wire))
            x1 = snap(max(on_track + PIN_WIDTH / 2, x + half_wire))
            if all(x1 + space <= a + 1e-9 or b + space <= x0 + 1e-9 for a, b in taken):
                break
        else:
            raise LayoutError(f"pin {name} at x={x:.3f} finds no free Metal2 track in its band")
        drawer.pin(name, snap(on_track - PIN_WIDTH / 2), y0, snap(on_track + PIN_WIDTH / 2), y1)
        drawer.pin(name, x0, y_bar - half_wire, x1, y_bar + half_wire)
        taken.append((x0, x1))
        placed[name] = (x0, x1)
    return placed
