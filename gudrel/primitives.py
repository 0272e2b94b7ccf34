import klayout.db as db

from gudrel import layers, template
from gudrel.rules import RULES

GRID = RULES["grid"]
DBU = 0.001

# ROW GEOMETRY
N_BOTTOM = 0.48             # pSD_j from the ptap pSD strip
N_TOP_LIMIT = template.NWELL_Y[0] - RULES["NW_d"]
P_TOP = template.PSD_PMOS_Y[1] - RULES["pSD_i"]
P_BOTTOM_LIMIT = template.NWELL_Y[0] + RULES["NW_c"]
EDGE_ACTIV = 0.11           # the kit's cells keep Activ, GatPoly and Metal1 this far from the sides
EDGE_POLY = 0.105
EDGE_METAL1 = 0.105
CONTACTED_ACTIV = round(2 * RULES["Cnt_c"] + RULES["Cnt_a"], 3)
CONTACT_PITCH = RULES["Cnt_a"] + RULES["Cnt_b"]
JOG_GAP = RULES["Gat_d"]    # a wider diffusion starts this far from the gate beside it
ROW_WIDTH = {"n": round(N_TOP_LIMIT - N_BOTTOM, 3), "p": round(P_TOP - P_BOTTOM_LIMIT, 3)}


class LayoutError(ValueError):
    pass


def snap(value):
    steps = round(value / GRID)
    return steps * GRID


def midpoint(x0, x1):
    """The grid point halfway from x0 to x1, or one step left of the middle where the span is odd."""
    steps = round((x1 - x0) / GRID)
    return snap(x0 + (steps // 2) * GRID)


def to_dbu(value):
    return int(round(value / DBU))


def check_range(name, value, low, high):
    if not (low - 1e-9 <= value <= high + 1e-9):
        raise LayoutError(f"{name} = {value} is outside {low} to {high}")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise LayoutError(f"{name} = {value} is off the {GRID} um grid")


def check_device(name, kind, width, length, fingers=1):
    """A device drawn as fingers of equal width, each of which must fit its row."""
    if kind not in ROW_WIDTH:
        raise LayoutError(f"{name} kind must be n or p, not {kind}")
    check_range(f"{name} w", width, fingers * RULES["Act_a"], fingers * ROW_WIDTH[kind])
    check_range(f"{name} l", length, RULES["Gat_a"], 2.0)


class Drawer:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.index = {}

    def layer(self, spec):
        if spec not in self.index:
            self.index[spec] = self.layout.layer(spec[0], spec[1])
        return self.index[spec]

    def box(self, spec, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        shape = db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))
        self.cell.shapes(self.layer(spec)).insert(shape)
        return shape

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.Text(name, db.Trans(to_dbu(x), to_dbu(y))))

    def contact(self, x, y):
        half = RULES["Cnt_a"] / 2
        self.box(layers.CONT, x - half, y - half, x + half, y + half)

    def wire(self, spec, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"wire segment {(xa, ya)} to {(xb, yb)} is not orthogonal")
            self.box(spec, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def metal1(self, points, width=None):
        self.wire(layers.METAL1, points, width or RULES["M1_a"])

    def metal2(self, points, width=None):
        self.wire(layers.METAL2, points, width or RULES["Mn_a"])

    def poly_contact(self, x, y, metal="vertical"):
        pad = RULES["Cnt_a"] / 2 + RULES["Cnt_d"]
        self.box(layers.GATPOLY, x - pad, y - pad, x + pad, y + pad)
        self.contact(x, y)
        half = RULES["Cnt_a"] / 2
        cap = half + RULES["M1_c1"]
        if metal == "vertical":
            self.box(layers.METAL1, x - half, y - cap, x + half, y + cap)
        else:
            self.box(layers.METAL1, x - cap, y - half, x + cap, y + half)

    def via1(self, x, y, metal1="vertical", metal2="vertical"):
        half = RULES["V1_a"] / 2
        self.box(layers.VIA1, x - half, y - half, x + half, y + half)
        side, cap = half + RULES["V1_c"], half + RULES["V1_c1"]
        if metal1 == "vertical":
            self.box(layers.METAL1, x - side, y - cap, x + side, y + cap)
        else:
            self.box(layers.METAL1, x - cap, y - side, x + cap, y + side)
        side, cap = half + RULES["Vn_c"], half + RULES["Vn_c1"]
        if metal2 == "vertical":
            self.box(layers.METAL2, x - side, y - cap, x + side, y + cap)
        else:
            self.box(layers.METAL2, x - cap, y - side, x + cap, y + side)

    def pin(self, name, x0, y0, x1, y1):
        self.box(layers.METAL1, x0, y0, x1, y1)
        self.box(layers.METAL1_PIN, x0, y0, x1, y1)
        self.text(layers.METAL1_LABEL, name, (x0 + x1) / 2, (y0 + y1) / 2)


# CONTACT ROW

def contact_count(length):
    usable = length - 2 * RULES["Cnt_c"]
    return max(0, int((usable + RULES["Cnt_b"] + 1e-9) // CONTACT_PITCH))


def contact_row(drawer, x, y0, y1, metal=True, enclosure=None):
    """Contacts in a column centred on x between y0 and y1 (the enclosing Activ or GatPoly)."""
    margin = RULES["Cnt_c"] if enclosure is None else enclosure
    count = int((y1 - y0 - 2 * margin + RULES["Cnt_b"] + 1e-9) // CONTACT_PITCH)
    if count < 1:
        raise LayoutError(f"no room for a contact between y={y0:.3f} and y={y1:.3f}")
    span = count * RULES["Cnt_a"] + (count - 1) * RULES["Cnt_b"]
    start = snap((y0 + y1 - span) / 2)
    centres = [start + RULES["Cnt_a"] / 2 + k * CONTACT_PITCH for k in range(count)]
    for y in centres:
        drawer.contact(x, y)
    top = centres[-1] + RULES["Cnt_a"] / 2 + RULES["M1_c1"]
    bottom = centres[0] - RULES["Cnt_a"] / 2 - RULES["M1_c1"]
    if metal:
        half = RULES["Cnt_a"] / 2
        drawer.box(layers.METAL1, x - half, bottom, x + half, top)
    return bottom, top


# DIFFUSION ROWS

class Device:
    def __init__(self, name, width, length, gate):
        check_range(f"{name} w", width, RULES["Act_a"], 1.24)
        check_range(f"{name} l", length, RULES["Gat_a"], 2.0)
        self.name, self.width, self.length, self.gate = name, width, length, gate


class Node:
    def __init__(self, net, contact=True):
        self.net, self.contact = net, contact


class Column:
    """One slot of the gate matrix: a gate column or a diffusion column, holding the NMOS and PMOS rows."""

    def __init__(self, kind, nmos=None, pmos=None, pad=0.0, width=0.0, pad_right=0.0):
        if kind not in ("gate", "diffusion", "space"):
            raise LayoutError(f"unknown column kind {kind}")
        self.kind, self.nmos, self.pmos = kind, nmos, pmos
        self.pad, self.width = pad, width       # room before the contact, least width
        self.pad_right = pad_right              # room after the contact
        self.x0 = self.x1 = None

    @property
    def centre(self):
        return midpoint(self.x0, self.x1)

    def gate_span(self, device):
        """x range of a gate on the column's centre line. The half length is taken from the centre in whole
        steps, so that a gate an odd number of steps long still lies inside a column of its own length."""
        x0 = snap(self.centre - (round(device.length / GRID) // 2) * GRID)
        x1 = snap(x0 + device.length)
        if x0 < self.x0 - 1e-9 or x1 > self.x1 + 1e-9:
            raise LayoutError(f"gate {device.name} of l = {device.length} does not fit its column "
                              f"from x={self.x0:.3f} to x={self.x1:.3f}")
        return x0, x1

    def rows(self):
        return (("n", self.nmos), ("p", self.pmos))


def row_extent(kind, width):
    if kind == "n":
        return N_BOTTOM, N_BOTTOM + width
    return P_TOP - width, P_TOP


class Matrix:
    """Places NMOS and PMOS diffusion rows column by column, so that a gate column can carry one poly line
    through both rows, and keeps the geometry for the cell's own routing."""

    def __init__(self, columns, space=None):
        self.columns = columns
        self.space = space or RULES["Act_b"]
        self._check()

    def _neighbours(self, index, row):
        left = self.columns[index - 1] if index > 0 else None
        right = self.columns[index + 1] if index + 1 < len(self.columns) else None
        pick = (lambda c: getattr(c, row) if c is not None and c.kind == "gate" else None)
        return pick(left), pick(right)

    def _check(self):
        for index, column in enumerate(self.columns):
            if column.kind != "gate":
                continue
            for row in ("nmos", "pmos"):
                device = getattr(column, row)
                if device is None:
                    continue

                # Device alone allows the PMOS row's width, which the NMOS row cannot hold.
                check_range(f"{device.name} w", device.width, RULES["Act_a"], ROW_WIDTH[row[0]])
                for side in (index - 1, index + 1):
                    if not (0 <= side < len(self.columns)) or self.columns[side].kind != "diffusion" \
                            or getattr(self.columns[side], row) is None:
                        raise LayoutError(f"gate {getattr(column, row).name} has no diffusion on one side")

    def diffusion_height(self, index, row):
        node = getattr(self.columns[index], row)
        left, right = self._neighbours(index, row)
        widths = [d.width for d in (left, right) if d is not None]
        height = max(widths) if widths else 0
        if node.contact:
            height = max(height, CONTACTED_ACTIV)
        return snap(height)

    def _gap(self, device, height):
        """Distance from a gate edge to the contact, and where the taller diffusion begins."""
        jog = device.width < height - 1e-9
        contact_gap = JOG_GAP + RULES["Cnt_c"] if jog else RULES["Cnt_f"]
        return max(contact_gap, RULES["Cnt_f"]), (JOG_GAP if jog else 0.0)

    def place(self, x_start):
        x = x_start
        for index, column in enumerate(self.columns):
            column.x0 = snap(x)
            if column.kind == "gate":
                lengths = [d.length for _, d in column.rows() if d is not None]
                x += max(lengths) if lengths else 0
            elif column.kind == "space":
                x += max(self.space, column.width)
            else:
                need = 0.0
                for row in ("nmos", "pmos"):
                    node = getattr(column, row)
                    if node is None:
                        continue
                    left, right = self._neighbours(index, row)
                    height = self.diffusion_height(index, row)
                    if node.contact:
                        width = RULES["Cnt_a"] + (self._left_gap(index) if left else RULES["Cnt_c"])
                        width += self._gap(right, height)[0] if right else RULES["Cnt_c"]
                    else:
                        width = RULES["Gat_b"] if left and right else RULES["Act_c"]
                    need = max(need, width + column.pad + column.pad_right)
                x += max(need, column.width)
            column.x1 = snap(x)
        return snap(x)

    def draw(self, drawer):
        geometry = {"gates": {}, "contacts": {}}
        for index, column in enumerate(self.columns):
            if column.kind == "gate":
                for row, device in column.rows():
                    if device is None:
                        continue
                    y0, y1 = row_extent(row, device.width)
                    x0, x1 = column.gate_span(device)
                    drawer.box(layers.ACTIV, x0, y0, x1, y1)
                    cap = RULES["Gat_c"]
                    drawer.box(layers.GATPOLY, x0, y0 - cap, x1, y1 + cap)
                    geometry["gates"][device.name] = (x0, x1, y0 - cap, y1 + cap)
            elif column.kind == "diffusion":
                for row in ("nmos", "pmos"):
                    node = getattr(column, row)
                    if node is None:
                        continue
                    left, right = self._neighbours(index, row)
                    height = self.diffusion_height(index, row)
                    gate_left = self._gate_edge(index - 1, left, right=True)
                    gate_right = self._gate_edge(index + 1, right, right=False)
                    y0, y1 = row_extent(row[0], height)
                    half = RULES["Cnt_a"] / 2
                    x = self.contact_x(index, row)

                    # A row that ends here stops at its contact or at the drain/source extension.
                    if left is not None:
                        x0 = gate_left
                    elif node.contact:
                        x0 = x - half - RULES["Cnt_c"]
                    else:
                        x0 = gate_right - RULES["Act_c"]
                    if right is not None:
                        x1 = gate_right
                    elif node.contact:
                        x1 = x + half + RULES["Cnt_c"]
                    else:
                        x1 = gate_left + RULES["Act_c"]
                    inner0 = x0 + (self._gap(left, height)[1] if left else 0)
                    inner1 = x1 - (self._gap(right, height)[1] if right else 0)
                    drawer.box(layers.ACTIV, inner0, y0, inner1, y1)
                    for device, a, b in ((left, x0, inner0), (right, inner1, x1)):
                        if device is not None and b > a:
                            d0, d1 = row_extent(row[0], device.width)
                            drawer.box(layers.ACTIV, a, d0, b, d1)
                    if node.contact:
                        bottom, top = contact_row(drawer, x, y0, y1)
                        geometry["contacts"].setdefault(node.net, []).append((row[0], x, bottom, top))
        return geometry

    def contact_x(self, index, row):
        """x of the contact of a placed diffusion column in row nmos or pmos, None where it has none."""
        column = self.columns[index]
        node = getattr(column, row)
        if node is None or not node.contact:
            return None
        left, right = self._neighbours(index, row)
        if left is None and right is None:
            raise LayoutError(f"diffusion {node.net} has no gate beside it")

        # Where both rows contact one net beside a column of gates of different lengths, the gap is taken from
        # the longer gate in both, so that the net keeps one contact column.
        shared = [other for other in ("nmos", "pmos") if getattr(column, other) is not None
                  and getattr(column, other).contact and getattr(column, other).net == node.net]
        half = RULES["Cnt_a"] / 2
        if left is not None:
            edge = max(self._gate_edges(index, shared, left=True))
            return snap(edge + self._left_gap(index) + column.pad + half)
        edge = min(self._gate_edges(index, shared, left=False))
        height = self.diffusion_height(index, row)
        return snap(edge - self._gap(right, height)[0] - column.pad_right - half)

    def _gate_edges(self, index, rows, left):
        """Edges that face diffusion column index, of the gates in these rows on its left or on its right."""
        edges = []
        for row in rows:
            device = self._neighbours(index, row)[0 if left else 1]
            if device is not None:
                edges.append(self._gate_edge(index - 1 if left else index + 1, device, right=left))
        return edges

    def _left_gap(self, index):
        """Contact gap after the left gate, the same in both rows so that the two contacts share a column."""
        gap = 0.0
        for row in ("nmos", "pmos"):
            node = getattr(self.columns[index], row)
            left, _ = self._neighbours(index, row)
            if node is not None and node.contact and left is not None:
                gap = max(gap, self._gap(left, self.diffusion_height(index, row))[0])
        return gap

    def _gate_edge(self, index, device, right):
        if device is None:
            return None
        x0, x1 = self.columns[index].gate_span(device)
        return x1 if right else x0


# CELL FRAME

def frame(drawer, width):
    if abs(width / template.SITE_WIDTH - round(width / template.SITE_WIDTH)) > 1e-6:
        raise LayoutError(f"cell width {width} is not a whole number of {template.SITE_WIDTH} um sites")
    height = template.CELL_HEIGHT
    drawer.box(layers.PR_BOUNDARY, 0, 0, width, height)
    tap(drawer, width, "p")
    tap(drawer, width, "n")
    overhang = template.NWELL_SIDE_OVERHANG
    drawer.box(layers.NWELL, -overhang, template.NWELL_Y[0], width + overhang, template.NWELL_Y[1])
    overhang = template.PSD_SIDE_OVERHANG
    drawer.box(layers.PSD, -overhang, template.PSD_PMOS_Y[0], width + overhang, template.PSD_PMOS_Y[1])


def tap(drawer, width, kind):
    """An ntap (kind n, under VDD) or ptap (kind p, under VSS) strip with its rail, as the kit's cells have."""
    if kind not in ("n", "p"):
        raise LayoutError(f"tap kind must be n or p, not {kind}")
    activ = template.NTAP_ACTIV_Y if kind == "n" else template.PTAP_ACTIV_Y
    contact = template.NTAP_CONT_Y if kind == "n" else template.PTAP_CONT_Y
    rail = template.VDD_RAIL_Y if kind == "n" else template.VSS_RAIL_Y
    drawer.box(layers.ACTIV, 0, activ[0], width, activ[1])
    if kind == "p":
        overhang = template.PSD_SIDE_OVERHANG
        drawer.box(layers.PSD, -overhang, template.PSD_PTAP_Y[0], width + overhang, template.PSD_PTAP_Y[1])
    x = template.TAP_CONT_X0
    while x + template.TAP_CONT_SIZE <= width - template.TAP_CONT_X0 + 1e-9:
        drawer.box(layers.CONT, x, contact[0], x + template.TAP_CONT_SIZE, contact[1])
        x = snap(x + template.TAP_CONT_PITCH)
    name = "VDD" if kind == "n" else "VSS"
    drawer.pin(name, 0, rail[0], width, rail[1])


# PCELLS

class _Base(db.PCellDeclarationHelper):
    def produce_impl(self):
        drawer = Drawer(self.cell)
        self.draw(drawer)


class MosStack(_Base):
    """A finger stack of one NMOS or PMOS device: every diffusion contacted, or only the outer two when shared."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Finger width (um)", default=0.74)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("shared", self.TypeBoolean, "Inner diffusions uncontacted (series stack)", default=False)

    def display_text_impl(self):
        return f"MosStack {self.kind} w={self.w} l={self.l} nf={self.fingers}"

    def draw(self, drawer):
        build_stack(drawer, self.kind, self.w, self.l, self.fingers, self.shared)


def stack_columns(kind, w, l, fingers, shared):
    if kind not in ("n", "p"):
        raise LayoutError(f"kind must be n or p, not {kind}")
    if not 1 <= fingers <= 32:
        raise LayoutError(f"fingers = {fingers} is outside 1 to 32")
    limit = (N_TOP_LIMIT - N_BOTTOM) if kind == "n" else (P_TOP - P_BOTTOM_LIMIT)
    check_range("w", w, RULES["Act_a"], snap(limit))
    check_range("l", l, RULES["Gat_a"], 2.0)
    row = "nmos" if kind == "n" else "pmos"
    columns = []
    for finger in range(fingers):
        end = finger == 0
        columns.append(Column("diffusion", **{row: Node(f"d{finger}", contact=end or not shared)}))
        columns.append(Column("gate", **{row: Device(f"m{finger}", w, l, "g")}))
    columns.append(Column("diffusion", **{row: Node(f"d{fingers}")}))
    return columns


def build_stack(drawer, kind, w, l, fingers, shared):
    matrix = Matrix(stack_columns(kind, w, l, fingers, shared))
    matrix.place(0.0)
    return matrix.draw(drawer)


class TGPair(_Base):
    """A transmission gate: one NMOS and one PMOS in their own rows, sharing both diffusion nets by Metal1."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "NMOS width (um)", default=0.5)
        self.param("wp", self.TypeDouble, "PMOS width (um)", default=0.5)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)

    def display_text_impl(self):
        return f"TGPair wn={self.wn} wp={self.wp} l={self.l}"

    def draw(self, drawer):
        build_tg_pair(drawer, self.wn, self.wp, self.l)


def tg_columns(wn, wp, l, names=("mn", "mp"), nets=("a", "b"), gates=("g", "g_n")):
    for name, value, limit in (("wn", wn, N_TOP_LIMIT - N_BOTTOM), ("wp", wp, P_TOP - P_BOTTOM_LIMIT)):
        check_range(name, value, RULES["Act_a"], snap(limit))
    check_range("l", l, RULES["Gat_a"], 2.0)
    return [
        Column("diffusion", nmos=Node(nets[0]), pmos=Node(nets[0])),
        Column("gate", nmos=Device(names[0], wn, l, gates[0]), pmos=Device(names[1], wp, l, gates[1])),
        Column("diffusion", nmos=Node(nets[1]), pmos=Node(nets[1])),
    ]


def build_tg_pair(drawer, wn, wp, l):
    matrix = Matrix(tg_columns(wn, wp, l))
    matrix.place(0.0)
    geometry = matrix.draw(drawer)
    for net, pieces in geometry["contacts"].items():
        x = pieces[0][1]
        bottom = min(p[2] for p in pieces)
        top = max(p[3] for p in pieces)
        drawer.metal1([(x, bottom + 0.08), (x, top - 0.08)])
    return geometry


class ContactRow(_Base):
    """A column of contacts on Activ or GatPoly with its Metal1 cover."""

    def __init__(self):
        super().__init__()
        self.param("layer", self.TypeString, "Activ or GatPoly", default="Activ")
        self.param("contacts", self.TypeInt, "Contacts", default=2)

    def display_text_impl(self):
        return f"ContactRow {self.layer} x{self.contacts}"

    def draw(self, drawer):
        build_contact_row(drawer, self.layer, self.contacts)


def build_contact_row(drawer, layer, contacts):
    if layer not in ("Activ", "GatPoly"):
        raise LayoutError(f"contact row layer must be Activ or GatPoly, not {layer}")
    if not 1 <= contacts <= 64:
        raise LayoutError(f"contacts = {contacts} is outside 1 to 64")
    margin = RULES["Cnt_c"] if layer == "Activ" else RULES["Cnt_d"]
    length = 2 * margin + contacts * RULES["Cnt_a"] + (contacts - 1) * RULES["Cnt_b"]
    width = RULES["Cnt_a"] + 2 * margin
    drawer.box(layers.NAMES[layer], -width / 2, 0, width / 2, length)
    contact_row(drawer, 0.0, 0.0, length, enclosure=margin)
    return length


class Tap(_Base):
    """An ntap or ptap strip of whole sites with its rail, drawn as the kit's cells draw theirs."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n (under VDD) or p (under VSS)", default="p")
        self.param("sites", self.TypeInt, "Width in sites", default=2)

    def display_text_impl(self):
        return f"Tap {self.kind} x{self.sites}"

    def draw(self, drawer):
        if not 1 <= self.sites <= 256:
            raise LayoutError(f"sites = {self.sites} is outside 1 to 256")
        tap(drawer, snap(self.sites * template.SITE_WIDTH), self.kind)
