import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from gudrel import cdl
from gudrel.primitives import Drawer, LayoutError, check_device

ROOT = Path(__file__).resolve().parent.parent


def known_cells():
    from gudrel.cells import DRAW
    return DRAW


def sizes_from_schematic(cell, devices, fingers=None):
    schematic = cdl.read(cell)
    sizes = {}
    for name in devices:
        device = schematic.device(name)
        try:
            check_device(name, device.kind, device.w, device.l, (fingers or {}).get(name, 1))
        except LayoutError as error:
            raise LayoutError(f"{cell}: {error}") from None
        sizes[name] = (device.w, device.l)
    return sizes


def build_cell(cell, out_dir, sizes=None, name=None):
    """Writes OUT_DIR/NAME.gds with the cell drawn at the CDL's sizes, or at the sizes given."""
    cells = known_cells()
    if cell not in cells:
        raise LayoutError(f"unknown cell {cell}; known cells are {', '.join(sorted(cells))}")
    from gudrel.cells import PCELLS
    declaration = PCELLS[cell]
    if sizes is None:
        sizes = sizes_from_schematic(cell, declaration.devices, declaration.fingers)
    else:
        kinds = cdl.read(cell)
        for device, (w, l) in sizes.items():
            check_device(device, kinds.device(device).kind, w, l, declaration.fingers.get(device, 1))
    name = name or cell
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells[cell](Drawer(top), sizes)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.gds"
    handle, partial = tempfile.mkstemp(suffix=".gds", dir=out_dir)
    os.close(handle)
    try:
        layout.write(partial)
        os.replace(partial, target)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gudrel.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    names = args.cells or sorted(known_cells())
    try:
        for name in names:
            if name not in known_cells():
                raise LayoutError(f"unknown cell {name}; known cells are {', '.join(sorted(known_cells()))}")
        for name in names:
            print(f"build: {build_cell(name, Path(args.out))}")
    except (LayoutError, cdl.CdlError, OSError, RuntimeError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
