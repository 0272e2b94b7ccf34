import argparse
import os
import re
import sys
import tempfile
from fractions import Fraction

import klayout.db as db

from gudrel.layers import METAL1, METAL1_PIN, METAL2, PR_BOUNDARY, VIA1
from gudrel.layers import METAL1_LABEL as METAL1_TEXT

KNOWN_METAL = {METAL1, METAL1_PIN, METAL1_TEXT, METAL2, VIA1}
METAL_LAYER_NUMBERS = {8, 10, 19, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134}

SITE = "CoreSite"
GRID_NM = 5
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
PININFO_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# COORDINATES
class Units:
    def __init__(self, dbu):
        self.nm_per_dbu = Fraction(repr(dbu)) * 1000

    def um(self, value, what):
        nm = self.nm_per_dbu * value
        if nm.denominator != 1 or nm.numerator % GRID_NM:
            raise LefError(f"{what} has a coordinate {float(nm) / 1000:g} um off the {GRID_NM / 1000} um grid")
        sign = "-" if nm < 0 else ""
        whole, fraction = divmod(abs(nm.numerator), 1000)
        text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
        return sign + text

    def rect(self, box, what):
        return " ".join(self.um(value, what) for value in (box.left, box.bottom, box.right, box.top))


def slabs(polygon):
    # Horizontal bands between vertex heights, with a span that repeats in the next band extended into it.
    region = db.Region(polygon)
    frame = polygon.bbox()
    heights = sorted({edge.p1.y for edge in polygon.each_edge()})
    boxes, open_spans = [], {}
    for bottom, top in zip(heights, heights[1:]):
        band = (region & db.Region(db.Box(frame.left, bottom, frame.right, top))).merged()
        spans = {(piece.bbox().left, piece.bbox().right) for piece in band.each()}
        for span in sorted(set(open_spans) - spans):
            boxes.append(db.Box(span[0], open_spans.pop(span), span[1], bottom))
        for span in spans:
            open_spans.setdefault(span, bottom)
    for span, bottom in open_spans.items():
        boxes.append(db.Box(span[0], bottom, span[1], heights[-1]))
    return boxes


def rectangles(polygon, what):
    if not polygon.is_rectilinear():
        raise LefError(f"{what} is not Manhattan near {polygon.bbox()}")

    # The slicing with fewer pieces is kept, horizontal on a tie, so a rail with straps stays one rectangle.
    transpose = db.Trans(db.Trans.M45)
    horizontal = slabs(polygon)
    vertical = [box.transformed(transpose) for box in slabs(polygon.transformed(transpose))]
    return vertical if len(vertical) < len(horizontal) else horizontal


def sorted_boxes(boxes):
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


# LAYOUT
def read_cell(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise LefError(f"no GDS file at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LefError(f"cannot read GDS file {gds_path}: {error}") from None
    if not layout.has_cell(cell_name):
        raise LefError(f"cell {cell_name} is not in {gds_path}")
    return layout, layout.cell(cell_name)


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def top_labels(layout, cell):
    # Only the top cell's labels are ports, as the sign-off reads them.
    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        return []
    labels = []
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        labels.append((text.string.strip(), text.trans.disp.x, text.trans.disp.y))
    return sorted(labels)


def check_layers(layout, cell):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if info.layer not in METAL_LAYER_NUMBERS or layer in KNOWN_METAL:
            continue
        if not cell.begin_shapes_rec(index).at_end():
            raise LefError(f"{cell.name} has shapes on {info.layer}/{info.datatype}, which the abstract cannot hold")


def boundary_box(layout, cell):
    boundary = flat_region(layout, cell, PR_BOUNDARY).merged()
    if boundary.is_empty():
        raise LefError(f"{cell.name} has no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{cell.name} prBoundary is not a single rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name} prBoundary does not start at the origin")
    return box


def assign_regions(cell_name, metal1, labels, ports):
    port_polygons = {port: [] for port in ports}
    obstructions = []
    placed = set()
    for polygon in metal1.each():
        inside = [label for label in labels if polygon.inside(db.Point(label[1], label[2]))]
        placed.update(inside)
        names = sorted({label[0] for label in inside})
        if len(names) > 1:
            raise LefError(f"{cell_name} shorts {' and '.join(names)} on one Metal1 region at {polygon.bbox()}")
        if names:
            port_polygons[names[0]].append(polygon)
        else:
            obstructions.append(polygon)

    for name, x, y in labels:
        if (name, x, y) not in placed:
            raise LefError(f"{cell_name} label {name} at ({x}, {y}) is on no Metal1")
    return port_polygons, obstructions


# WRITER
def macro_text(layout, cell, directions):
    for port, direction in directions.items():
        if direction not in DIRECTIONS:
            raise LefError(f"port {port} has direction {direction}; expected one of {', '.join(DIRECTIONS)}")
        if port in SUPPLY_USE and direction != "INOUT":
            raise LefError(f"supply port {port} must be INOUT, not {direction}")

    name = cell.name
    units = Units(layout.dbu)
    check_layers(layout, cell)
    boundary = boundary_box(layout, cell)

    labels = top_labels(layout, cell)
    labelled = {label[0] for label in labels}
    stray = sorted(labelled - set(directions))
    if stray:
        raise LefError(f"{name} has labels that name no port: {', '.join(stray)}")
    missing = sorted(set(directions) - labelled)
    if missing:
        raise LefError(f"{name} has no Metal1 label for ports: {', '.join(missing)}")

    metal1 = flat_region(layout, cell, METAL1).merged()
    pin_shapes = flat_region(layout, cell, METAL1_PIN)
    if not (pin_shapes - metal1).is_empty():
        raise LefError(f"{name} has Metal1 pin shapes outside Metal1 drawing")
    port_polygons, obstructions = assign_regions(name, metal1, labels, directions)

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {units.um(boundary.width(), 'prBoundary')} BY {units.um(boundary.height(), 'prBoundary')} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    for port in sorted(directions):
        what = f"{name} pin {port}"
        boxes = [box for polygon in port_polygons[port] for box in rectangles(polygon, what)]
        lines += [f"  PIN {port}", f"    DIRECTION {directions[port]} ;"]
        if port in SUPPLY_USE:
            lines += [f"    USE {SUPPLY_USE[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {units.rect(box, what)} ;" for box in sorted_boxes(boxes)]
        lines += ["    END", f"  END {port}"]

    via1 = flat_region(layout, cell, VIA1).merged()
    metal2 = flat_region(layout, cell, METAL2).merged()
    obstruction_layers = [
        ("Metal1", obstructions),
        ("Via1", list(via1.each())),
        ("Metal2", list(metal2.each())),
    ]
    obstruction_lines = []
    for layer, polygons in obstruction_layers:
        what = f"{name} {layer} obstruction"
        boxes = [box for polygon in polygons for box in rectangles(polygon, what)]
        if boxes:
            obstruction_lines.append(f"    LAYER {layer} ;")
            obstruction_lines += [f"      RECT {units.rect(box, what)} ;" for box in sorted_boxes(boxes)]
    if obstruction_lines:
        lines += ["  OBS", *obstruction_lines, "  END"]

    lines.append(f"END {name}")
    return lines


def lef_text(gds_path, cell_name, directions):
    layout, cell = read_cell(gds_path, cell_name)
    lines = [
        f"# Generated by gudrel/lef.py from the drawn layout of {cell_name}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        *macro_text(layout, cell, directions),
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def write_lef(gds_path, cell_name, out_path, directions):
    text = lef_text(gds_path, cell_name, directions)

    # Written beside the target and renamed, so a failed run leaves no partial file.
    folder = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{os.path.basename(out_path)}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", newline="\n") as stream:
            stream.write(text)
        os.replace(temporary, out_path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


# CDL
def cdl_directions(cdl_path, cell_name):
    try:
        with open(cdl_path) as stream:
            raw = stream.read().splitlines()
    except OSError as error:
        raise LefError(f"cannot read CDL file {cdl_path}: {error.strerror}") from None

    # Continuation lines are joined first so a long .SUBCKT header reads as one.
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    directions = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if ports is None:
            if keyword == ".SUBCKT" and len(words) > 1 and words[1] == cell_name:
                ports = words[2:]
            continue
        if keyword == ".ENDS":
            break
        if keyword == "*.PININFO":
            for token in words[1:]:
                match = re.fullmatch(r"([^:\s]+):([A-Za-z])", token)
                if not match or match.group(2).upper() not in PININFO_DIRECTIONS:
                    raise LefError(f"{cdl_path}: cannot read PININFO entry {token!r}")
                port = match.group(1)
                if port in directions:
                    raise LefError(f"{cdl_path}: PININFO lists {port} twice")
                directions[port] = PININFO_DIRECTIONS[match.group(2).upper()]

    if ports is None:
        raise LefError(f"{cdl_path} has no .SUBCKT {cell_name}")
    if not directions:
        raise LefError(f"{cdl_path} has no *.PININFO line for {cell_name}")
    if set(directions) != set(ports) or len(ports) != len(set(ports)):
        raise LefError(
            f"{cdl_path}: PININFO ports ({' '.join(sorted(directions))}) differ from the .SUBCKT ports ({' '.join(ports)})"
        )
    return directions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gudrel.lef", description="Write a LEF abstract of a drawn row cell.")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        directions = cdl_directions(arguments.cdl, arguments.cell)
        write_lef(arguments.gds, arguments.cell, arguments.out, directions)
    except LefError as error:
        print(f"gudrel.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
