import argparse
import math
import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DEFAULT_OUT = Path(__file__).resolve().parent.parent / "gudrel" / "template.py"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

REFERENCE_CELLS = (
    "sg13g2_inv_1",
    "sg13g2_buf_1",
    "sg13g2_nand2_1",
    "sg13g2_and2_1",
    "sg13g2_xor2_1",
    "sg13g2_xnor2_1",
    "sg13g2_fill_1",
    "sg13g2_fill_2",
    "sg13g2_fill_4",
    "sg13g2_fill_8",
    "sg13g2_dlygate4sd3_1",
    "sg13g2_tiehi",
    "sg13g2_tielo",
)

GRID = 0.005

# Metal1 and Activ are read in a strip one grid step wide, because pins and
# devices may come close to the side. NWell and pSD must stay straight over a
# band as wide as the NWell overhang, where a neighbour's well merges with ours.
STRIP = 0.005
WELL_BAND = 0.24
REACH = 1.0

SIDE_EDGES = {
    "metal1_vss_bottom": "Metal1 VSS rail bottom",
    "metal1_vss_top": "Metal1 VSS rail top",
    "metal1_vdd_bottom": "Metal1 VDD rail bottom",
    "metal1_vdd_top": "Metal1 VDD rail top",
    "activ_ptap_bottom": "ptap Activ bottom",
    "activ_ptap_top": "ptap Activ top",
    "activ_ntap_bottom": "ntap Activ bottom",
    "activ_ntap_top": "ntap Activ top",
    "nwell_bottom": "NWell bottom",
    "nwell_top": "NWell top",
    "psd_ptap_bottom": "ptap pSD bottom",
    "psd_ptap_top": "ptap pSD top",
    "psd_pmos_bottom": "PMOS pSD bottom",
    "psd_pmos_top": "PMOS pSD top",
}

OVERHANGS = {
    "nwell_overhang": "NWell side overhang",
    "psd_ptap_overhang": "ptap pSD side overhang",
    "psd_pmos_overhang": "PMOS pSD side overhang",
}

CONTACT_ROW = {
    "bottom": "Cont bottom",
    "top": "Cont top",
    "size": "tap Cont size",
    "pitch": "tap Cont pitch",
    "x0": "tap Cont offset from the left side",
    "end_gap": "tap Cont offset from the right side",
}


class TemplateError(Exception):
    pass


# INPUTS

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"GDS not found: {path}")

    # KLayout reads LEF, DXF and others as well, so the GDS HEADER record is checked first
    with path.open("rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise TemplateError(f"{path} is not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"cannot read GDS {path}: {error}") from None
    if layout.cells() == 0:
        raise TemplateError(f"GDS {path} holds no cells")
    return layout


def read_tracks(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"tech LEF not found: {path}")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError(f"cannot read tech LEF {path}: {error}") from None

    # Via and ViaRule blocks name layers too, so only LAYER blocks at the top
    # level are read.
    layers = {}
    block = None
    fields = None
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("#", 1)[0]
        words = code.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0].upper()
        if block is None:
            if keyword == "END" or ";" in code:
                continue
            block = words[1] if len(words) > 1 else words[0]
            fields = layers.setdefault(block, {}) if keyword == "LAYER" else None
            continue
        if keyword == "END" and words[1:] == [block]:
            block = None
        elif fields is not None and keyword in ("DIRECTION", "PITCH", "OFFSET"):
            fields[keyword] = (number, words[1:])
    if block is not None:
        raise TemplateError(f"tech LEF {path}: block {block} has no END")

    tracks = {}
    for name, direction in (("Metal1", "HORIZONTAL"), ("Metal2", "VERTICAL")):
        if name not in layers:
            raise TemplateError(f"tech LEF {path} has no LAYER {name}")
        fields = layers[name]
        for key in ("DIRECTION", "PITCH", "OFFSET"):
            if key not in fields:
                raise TemplateError(f"tech LEF {path}: {name} has no {key}")
        number, words = fields["DIRECTION"]
        if words != [direction]:
            raise TemplateError(f"tech LEF {path} line {number}: {name} must be {direction}, found {' '.join(words)}")
        tracks[name] = {}
        for key in ("PITCH", "OFFSET"):
            number, words = fields[key]
            try:
                values = [float(word) for word in words]
            except ValueError:
                values = []
            if len(values) not in (1, 2):
                raise TemplateError(f"tech LEF {path} line {number}: cannot read {name} {key}")
            # a pair is x then y, and a horizontal layer steps in y
            if len(values) == 2:
                values = values[1:] if direction == "HORIZONTAL" else values[:1]
            tracks[name][key] = values[0]
        if tracks[name]["PITCH"] <= 0:
            raise TemplateError(f"tech LEF {path}: {name} pitch must be positive")
    return tracks


# GEOMETRY

class CellGeometry:
    def __init__(self, layout, cell, layers):
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = {
            name: db.Region(cell.begin_shapes_rec(index)).merged()
            for name, index in layers.items()
        }
        boundary = self.regions["prBoundary"]
        if boundary.is_empty():
            raise TemplateError(f"{self.name} has no prBoundary")
        if boundary.count() != 1 or not next(iter(boundary.each())).is_box():
            raise TemplateError(f"{self.name}: prBoundary is not a single rectangle")
        self.box = boundary.bbox()
        self.height = self.box.height()
        self.width = self.box.width()

    def dbu_of(self, microns):
        return round(microns / self.dbu)

    def band(self, side, width, reach):
        box = self.box
        if side == "left":
            return db.Box(box.left, box.bottom - reach, box.left + width, box.top + reach)
        return db.Box(box.right - width, box.bottom - reach, box.right, box.top + reach)

    def side_intervals(self, layer, side, width):
        width = self.dbu_of(width)
        band = self.band(side, width, self.dbu_of(REACH))
        pieces = (self.regions[layer] & db.Region(band)).merged()
        intervals = []
        for polygon in pieces.each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != width:
                raise TemplateError(
                    f"{self.name} {side} side: {layer} edge is not straight within "
                    f"{width * self.dbu:g} um of the side near y = {box.bottom * self.dbu:g} um"
                )
            intervals.append((box.bottom - self.box.bottom, box.top - self.box.bottom))
        return sorted(intervals)

    def overhang(self, layer, side, interval):
        # The overhang is the depth over which the layer covers the whole
        # interval beyond the boundary, not its furthest point.
        reach = self.dbu_of(REACH)
        bottom, top = (self.box.bottom + edge for edge in interval)
        if side == "left":
            window = db.Box(self.box.left - reach, bottom, self.box.left, top)
        else:
            window = db.Box(self.box.right, bottom, self.box.right + reach, top)
        gap = db.Region(window) - self.regions[layer]
        if gap.is_empty():
            raise TemplateError(f"{self.name} {side} side: {layer} reaches {REACH:g} um beyond the boundary")
        if side == "left":
            return self.box.left - max(polygon.bbox().right for polygon in gap.each())
        return min(polygon.bbox().left for polygon in gap.each()) - self.box.right

    def lowest(self, layer, above=None):
        region = self.regions[layer]
        if above is not None:
            region = region & db.Region(db.Box(
                self.box.left - self.dbu_of(REACH), self.box.bottom + above,
                self.box.right + self.dbu_of(REACH), self.box.top + self.dbu_of(REACH),
            ))
        if region.is_empty():
            raise TemplateError(f"{self.name} has no {layer}")
        return region.bbox().bottom - self.box.bottom

    def side_clearance(self, layer, below, above=None):
        floor = self.box.bottom + above if above is not None else self.box.bottom - self.dbu_of(REACH)
        region = self.regions[layer] & db.Region(db.Box(self.box.left, floor, self.box.right, self.box.bottom + below))
        extent = region.bbox()
        return min(extent.left - self.box.left, self.box.right - extent.right)


def pick_interval(intervals, inside, what, where):
    found = [interval for interval in intervals if interval[0] < inside < interval[1]]
    if len(found) != 1:
        raise TemplateError(f"{where}: expected one {what}, found {len(found)}")
    return found[0]


def side_profile(cell, side):
    where = f"{cell.name} {side} side"
    edges = {}

    metal1 = cell.side_intervals("Metal1", side, STRIP)
    vss = pick_interval(metal1, 0, "Metal1 rail across the bottom edge", where)
    vdd = pick_interval(metal1, cell.height, "Metal1 rail across the top edge", where)
    if len(metal1) != 2:
        raise TemplateError(f"{where}: Metal1 other than the rails touches the side")
    edges["metal1_vss_bottom"], edges["metal1_vss_top"] = vss
    edges["metal1_vdd_bottom"], edges["metal1_vdd_top"] = vdd

    activ = cell.side_intervals("Activ", side, STRIP)
    ptap = pick_interval(activ, 0, "ptap Activ across the bottom edge", where)
    ntap = pick_interval(activ, cell.height, "ntap Activ across the top edge", where)
    if len(activ) != 2:
        raise TemplateError(f"{where}: Activ other than the tap strips touches the side")
    edges["activ_ptap_bottom"], edges["activ_ptap_top"] = ptap
    edges["activ_ntap_bottom"], edges["activ_ntap_top"] = ntap

    nwell = cell.side_intervals("NWell", side, WELL_BAND)
    if len(nwell) != 1 or not nwell[0][0] < cell.height < nwell[0][1]:
        raise TemplateError(f"{where}: expected one NWell across the top edge, found {len(nwell)} NWell shapes")
    edges["nwell_bottom"], edges["nwell_top"] = nwell[0]

    psd = cell.side_intervals("pSD", side, WELL_BAND)
    psd_ptap = pick_interval(psd, 0, "pSD across the bottom edge", where)
    psd_pmos = [interval for interval in psd if interval != psd_ptap]
    if len(psd_pmos) != 1:
        raise TemplateError(f"{where}: expected one PMOS pSD above the ptap pSD, found {len(psd_pmos)}")
    edges["psd_ptap_bottom"], edges["psd_ptap_top"] = psd_ptap
    edges["psd_pmos_bottom"], edges["psd_pmos_top"] = psd_pmos[0]

    overhangs = {
        "nwell_overhang": cell.overhang("NWell", side, nwell[0]),
        "psd_ptap_overhang": cell.overhang("pSD", side, psd_ptap),
        "psd_pmos_overhang": cell.overhang("pSD", side, psd_pmos[0]),
    }
    return edges, overhangs


def contact_row(cell, strip, row):
    where = f"{cell.name} {row} row"
    polygons = [
        polygon for polygon in cell.regions["Cont"].each()
        if strip[0] <= polygon.bbox().bottom - cell.box.bottom and polygon.bbox().top - cell.box.bottom <= strip[1]
    ]
    if not polygons:
        raise TemplateError(f"{where}: no tap contacts")
    for polygon in polygons:
        if not polygon.is_box():
            raise TemplateError(f"{where}: tap contact at x = {polygon.bbox().left * cell.dbu:g} um is not a rectangle")
    boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in polygons))
    sizes = {(right - left, top - bottom) for left, bottom, right, top in boxes}
    if len(sizes) != 1 or len({size for pair in sizes for size in pair}) != 1:
        raise TemplateError(f"{where}: tap contacts are not squares of one size")
    spans = {(bottom, top) for _, bottom, _, top in boxes}
    if len(spans) != 1:
        raise TemplateError(f"{where}: tap contacts are not in one line")
    lefts = [left for left, _, _, _ in boxes]
    gaps = {b - a for a, b in zip(lefts, lefts[1:])}
    if len(gaps) > 1:
        raise TemplateError(f"{where}: tap contacts are not evenly spaced")
    bottom, top = spans.pop()
    measures = {
        "bottom": bottom - cell.box.bottom,
        "top": top - cell.box.bottom,
        "size": sizes.pop()[0],
        "x0": lefts[0] - cell.box.left,
        "end_gap": cell.box.right - boxes[-1][2],
    }
    if gaps:
        measures["pitch"] = gaps.pop()
    return measures


# AGREEMENT

def prevailing(values):
    counts = Counter(values).most_common()
    if not counts or len(counts) > 1 and counts[0][1] == counts[1][1]:
        raise ValueError(f"no value prevails among {sorted(counts)}")
    return counts[0][0]


def agree(label, values, dbu, errors, noun):
    """values maps a cell side, cell or contact row to a length in database units"""
    groups = {}
    for entity, value in values.items():
        groups.setdefault(value, []).append(entity)
    if len(groups) == 1:
        return next(iter(groups))
    ordered = sorted(groups.items(), key=lambda item: (-len(item[1]), item[0]))
    lines = [f"reference cells disagree on {label}:"]
    if len(ordered[0][1]) > len(ordered[1][1]):
        for value, entities in ordered[1:]:
            for entity in entities:
                lines.append(f"  {entity}: {value * dbu:g} um")
        lines.append(f"  the other {len(ordered[0][1])} reference {noun}: {ordered[0][0] * dbu:g} um")
    else:
        for value, entities in ordered:
            lines.append(f"  {value * dbu:g} um: {', '.join(entities)}")
    errors.append("\n".join(lines))
    return None


# MEASUREMENT

def measure(layout, tracks, reference_cells=REFERENCE_CELLS):
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            raise TemplateError(f"GDS has no {name} layer ({number}/{datatype})")
        layers[name] = index

    names = [cell.name for cell in layout.top_cells()]
    missing = [name for name in reference_cells if name not in names]
    if missing:
        raise TemplateError(f"reference cell missing from the GDS: {', '.join(missing)}")
    cells = {name: CellGeometry(layout, layout.cell(name), layers) for name in sorted(names)}
    dbu = layout.dbu
    errors = []

    # frame
    height = agree("cell height", {name: cells[name].height for name in reference_cells}, dbu, errors, "cells")
    widths = [cell.width for cell in cells.values()]
    site = math.gcd(*widths)
    if site != min(widths):
        raise TemplateError(f"cell widths share a step of {site * dbu:g} um, below the smallest cell ({min(widths) * dbu:g} um)")

    # sides of every cell
    profiles = {}
    for name, cell in cells.items():
        for side in ("left", "right"):
            profiles[name, side] = side_profile(cell, side)
    reference_sides = [(name, side) for name in reference_cells for side in ("left", "right")]

    edges = {
        key: agree(label, {f"{name} {side} side": profiles[name, side][0][key] for name, side in reference_sides}, dbu, errors, "sides")
        for key, label in SIDE_EDGES.items()
    }

    # tap contacts of the reference cells
    rows = {}
    for name in reference_cells:
        profile = profiles[name, "left"][0]
        strips = {
            "ptap": (profile["activ_ptap_bottom"], profile["activ_ptap_top"]),
            "ntap": (profile["activ_ntap_bottom"], profile["activ_ntap_top"]),
        }
        for row, strip in strips.items():
            rows[name, row] = contact_row(cells[name], strip, row)
    contacts = {}
    for key, label in CONTACT_ROW.items():
        if key in ("bottom", "top"):
            for row in ("ptap", "ntap"):
                contacts[row, key] = agree(
                    f"{row} {label}", {f"{name} {row} row": rows[name, row][key] for name in reference_cells}, dbu, errors, "rows",
                )
            continue
        values = {f"{name} {row} row": rows[name, row][key] for name in reference_cells for row in ("ptap", "ntap") if key in rows[name, row]}
        if not values:
            raise TemplateError(f"no reference cell has two tap contacts in a row, so there is no {label}")
        contacts[key] = agree(label, values, dbu, errors, "rows")

    if errors:
        raise TemplateError("\n".join(errors))
    if edges["metal1_vss_top"] - edges["metal1_vss_bottom"] != edges["metal1_vdd_top"] - edges["metal1_vdd_bottom"]:
        raise TemplateError("the VSS and VDD rails differ in width at the reference sides")

    # overhangs
    reference_overhangs = {
        key: [profiles[name, side][1][key] for name, side in reference_sides] for key in OVERHANGS
    }
    try:
        nwell_overhang = prevailing(reference_overhangs["nwell_overhang"])
        psd_overhang = prevailing(reference_overhangs["psd_ptap_overhang"] + reference_overhangs["psd_pmos_overhang"])
    except ValueError as error:
        raise TemplateError(f"side overhang of the reference cells: {error} (database units)") from None

    # spread over all kit cells
    side_spread = {}
    for key in SIDE_EDGES:
        values = {name: [profiles[name, side][0][key] for side in ("left", "right")] for name in cells}
        flat = [value for pair in values.values() for value in pair]
        other = sum(1 for pair in values.values() if any(value != edges[key] for value in pair))
        side_spread[key] = (min(flat), max(flat), other)
    overhang_spread = {}
    for keys, value in ((("nwell_overhang",), nwell_overhang), (("psd_ptap_overhang", "psd_pmos_overhang"), psd_overhang)):
        per_cell = {name: [profiles[name, side][1][key] for side in ("left", "right") for key in keys] for name in cells}
        flat = [entry for entries in per_cell.values() for entry in entries]
        reference_flat = [entry for name in reference_cells for entry in per_cell[name]]
        other = sum(1 for entries in per_cell.values() if any(entry != value for entry in entries))
        overhang_spread[keys[0].split("_")[0]] = (min(reference_flat), max(reference_flat), min(flat), max(flat), other)

    nwell_lowest = {name: cell.lowest("NWell") for name, cell in cells.items()}
    nwell_low = sorted(name for name, value in nwell_lowest.items() if value < edges["nwell_bottom"])
    psd_lowest = {name: cell.lowest("pSD", above=edges["psd_ptap_top"]) for name, cell in cells.items()}
    psd_low = sorted(name for name, value in psd_lowest.items() if value < edges["psd_pmos_bottom"])
    nwell_clearance = min(
        (cells[name].side_clearance("NWell", edges["nwell_bottom"]) for name in nwell_low), default=None,
    )
    psd_clearance = min(
        (cells[name].side_clearance("pSD", edges["psd_pmos_bottom"], above=edges["psd_ptap_top"]) for name in psd_low), default=None,
    )
    height_other = sum(1 for cell in cells.values() if cell.height != height)

    # tracks
    m2_pitch = round(tracks["Metal2"]["PITCH"] / dbu)
    if site % m2_pitch:
        raise TemplateError(
            f"Metal2 pitch {tracks['Metal2']['PITCH']:g} um does not divide the {site * dbu:g} um site, "
            "so a pin cannot be on track at every placement"
        )

    return {
        "dbu": dbu,
        "reference_cells": tuple(reference_cells),
        "kit_cells": len(cells),
        "height": height,
        "site": site,
        "edges": edges,
        "contacts": contacts,
        "nwell_overhang": nwell_overhang,
        "psd_overhang": psd_overhang,
        "overhang_spread": overhang_spread,
        "side_spread": side_spread,
        "height_other": height_other,
        "nwell_lowest": (min(nwell_lowest.values()), max(nwell_lowest.values())),
        "nwell_low": nwell_low,
        "nwell_clearance": nwell_clearance,
        "psd_lowest": (min(psd_lowest.values()), max(psd_lowest.values())),
        "psd_low": psd_low,
        "psd_clearance": psd_clearance,
        "tracks": tracks,
    }


# OUTPUT

def on_grid(microns):
    return round(round(microns / GRID) * GRID, 3) + 0.0


def render(result):
    dbu = result["dbu"]
    edges = result["edges"]
    contacts = result["contacts"]
    tracks = result["tracks"]

    def um(value):
        return repr(on_grid(value * dbu)) if value is not None else "None"

    def pair(low, high):
        return f"({um(low)}, {um(high)})"

    lines = [
        "# Generated by tools/measure_template.py from the kit standard-cell GDS and tech LEF. Do not edit.",
        "# Lengths in um, measured from the lower left corner of the prBoundary.",
        "",
        "REFERENCE_CELLS = (",
        *(f'    "{name}",' for name in result["reference_cells"]),
        ")",
        f"KIT_CELL_COUNT = {result['kit_cells']}",
        "",
        "# CELL FRAME",
        f"CELL_HEIGHT = {um(result['height'])}",
        f"SITE_WIDTH = {um(result['site'])}",
        "",
        "# POWER RAILS",
        f"RAIL_WIDTH = {um(edges['metal1_vss_top'] - edges['metal1_vss_bottom'])}",
        f"VSS_RAIL_Y = {pair(edges['metal1_vss_bottom'], edges['metal1_vss_top'])}",
        f"VDD_RAIL_Y = {pair(edges['metal1_vdd_bottom'], edges['metal1_vdd_top'])}",
        "",
        "# TAPS",
        f"PTAP_ACTIV_Y = {pair(edges['activ_ptap_bottom'], edges['activ_ptap_top'])}",
        f"NTAP_ACTIV_Y = {pair(edges['activ_ntap_bottom'], edges['activ_ntap_top'])}",
        f"TAP_CONT_SIZE = {um(contacts['size'])}",
        f"TAP_CONT_PITCH = {um(contacts['pitch'])}",
        f"TAP_CONT_X0 = {um(contacts['x0'])}  # left side to the first contact",
        f"TAP_CONT_END_GAP = {um(contacts['end_gap'])}  # last contact to the right side",
        f"PTAP_CONT_Y = {pair(contacts['ptap', 'bottom'], contacts['ptap', 'top'])}",
        f"NTAP_CONT_Y = {pair(contacts['ntap', 'bottom'], contacts['ntap', 'top'])}",
        "",
        "# WELL AND IMPLANT AT THE SIDES",
        f"NWELL_Y = {pair(edges['nwell_bottom'], edges['nwell_top'])}",
        f"NWELL_SIDE_OVERHANG = {um(result['nwell_overhang'])}",
        f"PSD_PMOS_Y = {pair(edges['psd_pmos_bottom'], edges['psd_pmos_top'])}",
        f"PSD_PTAP_Y = {pair(edges['psd_ptap_bottom'], edges['psd_ptap_top'])}",
        f"PSD_SIDE_OVERHANG = {um(result['psd_overhang'])}",
        "",
        "# Overhangs are not part of the abutment and vary among the reference cells.",
        "# The values above are the ones that most reference sides share.",
        f"NWELL_SIDE_OVERHANG_REFERENCE_RANGE = {pair(*result['overhang_spread']['nwell'][:2])}",
        f"PSD_SIDE_OVERHANG_REFERENCE_RANGE = {pair(*result['overhang_spread']['psd'][:2])}",
        "",
        "# TRACKS",
        f"M1_TRACK_PITCH = {repr(on_grid(tracks['Metal1']['PITCH']))}  # horizontal",
        f"M1_TRACK_OFFSET = {repr(on_grid(tracks['Metal1']['OFFSET']))}",
        f"M2_TRACK_PITCH = {repr(on_grid(tracks['Metal2']['PITCH']))}  # vertical, from the row origin",
        f"M2_TRACK_OFFSET = {repr(on_grid(tracks['Metal2']['OFFSET']))}",
        "",
        "# SPREAD OVER ALL KIT CELLS",
        "# Side edges as (lowest, highest, cells whose edge differs from the value above).",
        "SIDE_EDGE_SPREAD = {",
        *(f'    "{key}": ({um(low)}, {um(high)}, {other}),' for key, (low, high, other) in result["side_spread"].items()),
        "}",
        f"CELL_HEIGHT_OTHER_CELLS = {result['height_other']}",
        f"NWELL_SIDE_OVERHANG_SPREAD = {pair(*result['overhang_spread']['nwell'][2:4])}",
        f"NWELL_SIDE_OVERHANG_OTHER_CELLS = {result['overhang_spread']['nwell'][4]}",
        f"PSD_SIDE_OVERHANG_SPREAD = {pair(*result['overhang_spread']['psd'][2:4])}",
        f"PSD_SIDE_OVERHANG_OTHER_CELLS = {result['overhang_spread']['psd'][4]}",
        "",
        "# Lowest NWell and PMOS pSD edge anywhere in a cell. Where it lies below the",
        "# side edge, the clearance is the least distance from that part to a side.",
        f"NWELL_BOTTOM_SPREAD = {pair(*result['nwell_lowest'])}",
        f"NWELL_BOTTOM_OTHER_CELLS = {len(result['nwell_low'])}",
        f"NWELL_LOW_SIDE_CLEARANCE = {um(result['nwell_clearance'])}",
        f"PSD_PMOS_BOTTOM_SPREAD = {pair(*result['psd_lowest'])}",
        f"PSD_PMOS_BOTTOM_OTHER_CELLS = {len(result['psd_low'])}",
        f"PSD_PMOS_LOW_SIDE_CLEARANCE = {um(result['psd_clearance'])}",
        "NWELL_LOW_CELLS = (",
        *(f'    "{name}",' for name in result["nwell_low"]),
        ")",
        "",
    ]
    return "\n".join(lines)


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError(f"PDK_ROOT is not set, so the kit's {Path(relative).name} cannot be found")
    return Path(root) / relative


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the cell template from the kit standard-cell GDS.")
    parser.add_argument("--gds", help="standard-cell GDS (default: the kit's)")
    parser.add_argument("--lef", help="tech LEF for the track grid (default: the kit's)")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="generated module (default: gudrel/template.py)")
    arguments = parser.parse_args(argv)

    try:
        layout = read_layout(arguments.gds or kit_path(KIT_GDS))
        tracks = read_tracks(arguments.lef or kit_path(KIT_TECH_LEF))
        text = render(measure(layout, tracks))
    except TemplateError as error:
        print(f"measure_template: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
