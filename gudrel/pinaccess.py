import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from gudrel import template
from gudrel.rules import RULES

DBU = 0.001
SUPPLIES = ("VDD", "VSS")


class PinAccessError(ValueError):
    pass


def read_pins(path):
    """Metal1 rectangles of every signal pin in a one-macro LEF, as {pin: [(x0, y0, x1, y1)]}."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"LEF {path} is missing")
    pins, current, layer = {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "PIN" and len(words) == 2:
            current, layer = words[1], None
            pins[current] = []
        elif words[0] == "END" and len(words) == 2 and words[1] == current:
            current = None
        elif current and words[0] == "LAYER":
            layer = words[1] if len(words) > 1 else None
        elif current and words[0] == "RECT":
            match = re.fullmatch(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line.strip())
            if not match:
                raise PinAccessError(f"{path}:{number}: cannot read {line.strip()!r}")
            try:
                box = tuple(float(value) for value in match.groups())
            except ValueError as error:
                raise PinAccessError(f"{path}:{number}: cannot read {line.strip()!r}") from error
            if layer == "Metal1":
                pins[current].append(box)
    if current is not None:
        raise PinAccessError(f"{path}: pin {current} has no END")
    if not pins:
        raise PinAccessError(f"{path} has no PIN")
    return pins


def landing_tracks(rectangles, cell_width):
    """Metal2 track positions (um) where a Via1 with its Metal1 enclosure fits inside the pin's Metal1."""
    region = db.Region()
    for x0, y0, x1, y1 in rectangles:
        region.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    region.merge()
    half = RULES["V1_a"] / 2
    inner = []
    for side, cap in ((half + RULES["V1_c"], half + RULES["V1_c1"]), (half + RULES["V1_c1"], half + RULES["V1_c"])):
        # One database unit is kept back so that an exact fit leaves a sliver rather than nothing.
        inner.append(region.sized(-round(side / DBU) + 1, -round(cap / DBU) + 1, 2))
    found = []
    index = 0
    while True:
        x = template.M2_TRACK_OFFSET + index * template.M2_TRACK_PITCH
        if x > cell_width + 1e-9:
            break
        probe = db.Region(db.Box(round(x / DBU), -10_000, round(x / DBU) + 1, 10_000))
        if any(not (shrunk & probe).is_empty() for shrunk in inner):
            found.append(round(x, 3))
        index += 1
    return found


def cell_width(path):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise PinAccessError(f"{path} has no SIZE")
    return float(match.group(1))


def check(path):
    pins = read_pins(path)
    width = cell_width(path)
    problems = []
    for pin, rectangles in sorted(pins.items()):
        if pin in SUPPLIES:
            continue
        if not rectangles:
            problems.append(f"{pin}: no Metal1 shape")
        elif not landing_tracks(rectangles, width):
            problems.append(f"{pin}: no on-track Via1 landing")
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
