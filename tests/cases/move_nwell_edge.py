import argparse
import sys

import klayout.db as db

NWELL = (31, 0)
BOUNDARY = (189, 4)
REACH = 1.0


def move_edge(source, target, cell_name, side, by, start, length):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(cell_name):
        raise SystemExit(f"move_nwell_edge: no cell {cell_name} in {source}")
    cell = layout.cell(cell_name)
    nwell_layer = layout.find_layer(*NWELL)
    boundary = db.Region(cell.begin_shapes_rec(layout.find_layer(*BOUNDARY))).bbox()

    def units(microns):
        return round(microns / layout.dbu)

    # span of the move
    # A move that starts at the side also takes the overhang beyond it along.
    begin, end = units(start), units(start + length)
    outside = units(REACH) if start == 0 else 0
    if side == "left":
        left, right = boundary.left + begin - outside, boundary.left + end
    else:
        left, right = boundary.right - end, boundary.right - begin + outside

    nwell = db.Region(cell.shapes(nwell_layer)).merged()
    column = nwell & db.Region(db.Box(left, boundary.bottom - units(REACH), right, boundary.top + units(REACH)))
    if column.is_empty():
        raise SystemExit(f"move_nwell_edge: {cell_name} has no NWell in that span")
    bottom = column.bbox().bottom
    step = units(by)
    if step < 0:
        nwell = nwell + db.Region(db.Box(left, bottom + step, right, bottom))
    else:
        nwell = nwell - db.Region(db.Box(left, bottom, right, bottom + step))

    cell.shapes(nwell_layer).clear()
    cell.shapes(nwell_layer).insert(nwell.merged())
    layout.write(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy a GDS with the NWell bottom edge of one cell moved.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--side", choices=("left", "right"), required=True)
    parser.add_argument("--by", type=float, required=True, help="um, positive moves the edge up")
    parser.add_argument("--start", type=float, default=0.0, help="um from the side where the move begins")
    parser.add_argument("--length", type=float, default=0.48, help="um along the edge")
    arguments = parser.parse_args(argv)
    move_edge(arguments.source, arguments.target, arguments.cell, arguments.side, arguments.by, arguments.start, arguments.length)
    return 0


if __name__ == "__main__":
    sys.exit(main())
