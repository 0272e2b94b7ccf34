import argparse
import os
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from gudrel import template
from gudrel.rules import RULES

DBU = 0.001
SUPPLIES = ("VDD", "VSS")
OBSTRUCTION_LAYERS = ("Metal1", "Via1", "Metal2")
VIA_LAYERS = ("Metal1", "Via1", "Metal2")
TECH_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# The kit's _s variants (0.72 um Metal2 bars) are stacking vias and are left out, as is the square Via1_s.
ROUTER_VIAS = ("Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY")


class PinAccessError(ValueError):
    pass


def nm(value):
    return round(value / DBU)


# LEF READING
def read_rect(line, where):
    match = re.fullmatch(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line.strip())
    if not match:
        raise PinAccessError(f"{where}: cannot read {line.strip()!r}")
    try:
        return tuple(nm(float(value)) for value in match.groups())
    except ValueError as error:
        raise PinAccessError(f"{where}: cannot read {line.strip()!r}") from error


def read_lef(path):
    """Pin Metal1, OBS shapes by layer and cell width of a one-macro LEF, all in nm."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"LEF {path} is missing")
    pins = {}
    obstruction = {layer: [] for layer in OBSTRUCTION_LAYERS}
    width = None
    section, pin, layer = None, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword in ("PIN", "OBS") and section is not None:
            raise PinAccessError(f"{where}: {keyword} inside {section}")

        if keyword == "SIZE":
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                width = nm(float(match.group(1)))
            except (AttributeError, ValueError) as error:
                raise PinAccessError(f"{where}: cannot read {line.strip()!r}") from error
        elif keyword == "PIN" and len(words) == 2:
            section, pin, layer = f"PIN {words[1]}", words[1], None
            pins[pin] = []
        elif keyword == "OBS":
            section, layer = "OBS", None
        elif keyword == "END" and section == f"PIN {pin}" and words[1:] == [pin]:
            section = None
        elif keyword == "END" and section == "OBS" and len(words) == 1:
            section = None
        elif section and keyword == "LAYER":
            layer = words[1].rstrip(";") if len(words) > 1 else None
        elif section and keyword == "RECT":
            box = read_rect(line, where)
            if section == "OBS" and layer in obstruction:
                obstruction[layer].append(box)
            elif section != "OBS" and layer == "Metal1":
                pins[pin].append(box)

    if section is not None:
        raise PinAccessError(f"{path}: {section} has no END")
    if not pins:
        raise PinAccessError(f"{path} has no PIN")
    if width is None:
        raise PinAccessError(f"{path} has no SIZE")
    return pins, obstruction, width


# ROUTER VIAS
@dataclass(frozen=True)
class ViaShapes:
    enclosures: tuple  # Metal1 boxes around the via centre, one per distinct shape
    cut: tuple
    pad: tuple


def tech_lef_file(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise PinAccessError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(root) / TECH_LEF


def read_router_vias(path):
    """Metal1, Via1 and Metal2 box of every router Via1, around the via centre in nm: {name: {layer: box}}."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"technology LEF {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"technology LEF {path} cannot be read: {error}") from error

    vias = {}
    name, layer = None, None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0].upper()
        if keyword == "VIA" and name is not None:
            raise PinAccessError(f"{where}: VIA {' '.join(words[1:2])} inside {name}")
        if keyword == "VIA" and len(words) >= 2 and words[1] in ROUTER_VIAS:
            if words[1] in vias:
                raise PinAccessError(f"{where}: {words[1]} is defined twice")
            if "DEFAULT" not in (word.upper() for word in words[2:]):
                raise PinAccessError(f"{where}: {words[1]} is not a DEFAULT via")
            name, layer = words[1], None
            vias[name] = {}
        elif name is None:
            continue
        elif keyword == "END" and words[1:] == [name]:
            name = None
        elif keyword == "LAYER":
            layer = words[1].rstrip(";") if len(words) > 1 else None
        elif keyword == "RECT":
            box = read_rect(line, where)
            if layer not in VIA_LAYERS:
                raise PinAccessError(f"{where}: {name} has a shape on {layer}")
            if layer in vias[name]:
                raise PinAccessError(f"{where}: {name} has a second {layer} shape")
            vias[name][layer] = box

    if name is not None:
        raise PinAccessError(f"{path}: {name} has no END")
    for via in ROUTER_VIAS:
        if via not in vias:
            raise PinAccessError(f"{path} has no {via}")
        for layer in VIA_LAYERS:
            if layer not in vias[via]:
                raise PinAccessError(f"{path}: {via} has no {layer} shape")
    return vias


def envelope(boxes):
    boxes = list(boxes)
    return (
        min(box[0] for box in boxes),
        min(box[1] for box in boxes),
        max(box[2] for box in boxes),
        max(box[3] for box in boxes),
    )


def router_via_shapes(pdk_root=None):
    vias = read_router_vias(tech_lef_file(pdk_root)).values()

    # The router may pick the horizontal or the vertical pad at any landing, so spacing is tested against the
    # box holding all of them (0.29 by 0.29 um in this kit). The box also fills the corner notches of their
    # cross-shaped union, which makes it stricter than trying every pair of pads.
    return ViaShapes(
        enclosures=tuple(sorted({via["Metal1"] for via in vias})),
        cut=envelope(via["Via1"] for via in vias),
        pad=envelope(via["Metal2"] for via in vias),
    )


# LANDING GEOMETRY
def placed(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def gap_squared(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy


# Spacing is Euclidean at corners, as the kit's DRC measures V1.b and Mn.b.
def via_clear(first, second):
    return gap_squared(first, second) >= nm(RULES["V1_b"]) ** 2


def metal2_clear(first, second):
    return gap_squared(first, second) >= nm(RULES["Mn_b"]) ** 2


def tracks(width):
    x, pitch = nm(template.M2_TRACK_OFFSET), nm(template.M2_TRACK_PITCH)
    while x <= width:
        yield x
        x += pitch


def covered_spans(boxes, left, right):
    """Y spans over which the union of boxes covers every x from left to right."""
    edges = sorted({y for box in boxes for y in (box[1], box[3])})
    spans = []
    for low, high in zip(edges, edges[1:]):
        reach = left
        for x0, _, x1, _ in sorted(box for box in boxes if box[1] <= low and box[3] >= high):
            if x0 > reach:
                break
            reach = max(reach, x1)
        if reach < right:
            continue
        if spans and spans[-1][1] == low:
            spans[-1] = (spans[-1][0], high)
        else:
            spans.append((low, high))
    return spans


def landings(boxes, width, shapes):
    """Via centres on the grid, per Metal2 track, where one of the vias' Metal1 fits inside the pin: {x: [y]}."""
    grid = nm(RULES["grid"])
    found = {}
    for x in tracks(width):
        centres = set()
        for left, bottom, right, top in shapes.enclosures:
            for low, high in covered_spans(boxes, x + left, x + right):
                first = -(-(low - bottom) // grid) * grid
                centres.update(range(first, high - top + 1, grid))
        if centres:
            found[x] = sorted(centres)
    return found


def clear_of_obstruction(x, y, obstruction, shapes):
    cut, pad = placed(shapes.cut, x, y), placed(shapes.pad, x, y)
    return all(via_clear(cut, shape) for shape in obstruction["Via1"]) and all(
        metal2_clear(pad, shape) for shape in obstruction["Metal2"]
    )


def clear_of_each_other(first, second, shapes):
    return via_clear(placed(shapes.cut, *first), placed(shapes.cut, *second)) and metal2_clear(
        placed(shapes.pad, *first), placed(shapes.pad, *second)
    )


def landable_together(first, second, shapes):
    # For two given tracks the clearance only grows with the vertical distance, so the lowest and highest
    # landing on each track decide.
    for x, centres in first.items():
        for other_x, other_centres in second.items():
            if clear_of_each_other((x, centres[-1]), (other_x, other_centres[0]), shapes):
                return True
            if clear_of_each_other((x, centres[0]), (other_x, other_centres[-1]), shapes):
                return True
    return False


# CHECK
def check(path, pdk_root=None):
    shapes = router_via_shapes(pdk_root)
    pins, obstruction, width = read_lef(path)
    problems = []
    reachable = {}
    for pin in sorted(pins):
        if pin in SUPPLIES:
            continue
        if not pins[pin]:
            problems.append(f"{pin}: no Metal1 shape")
            continue
        fitting = landings(pins[pin], width, shapes)
        clear = {}
        for x, centres in fitting.items():
            kept = [y for y in centres if clear_of_obstruction(x, y, obstruction, shapes)]
            if kept:
                clear[x] = kept
        if not fitting:
            problems.append(f"{pin}: no on-track Via1 landing")
        elif not clear:
            problems.append(f"{pin}: no on-track Via1 landing clear of the obstruction")
        else:
            reachable[pin] = clear

    # Every pair of signal pins is taken as neighbours. Pins far apart pass at the first tracks tried, and a pin
    # that has already failed on its own is left out of the pairs.
    for first, second in combinations(sorted(reachable), 2):
        if not landable_together(reachable[first], reachable[second], shapes):
            problems.append(f"{first}/{second}: no landings clear of each other")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gudrel.pinaccess")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.lef:
        try:
            problems = check(path)
        except PinAccessError as error:
            print(f"pinaccess: {error}", file=sys.stderr)
            failed = True
            continue
        for problem in problems:
            print(f"pinaccess: {path}: {problem}", file=sys.stderr)
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
