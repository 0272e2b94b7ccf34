import argparse
import re
import sys
import tomllib
from pathlib import Path

from gudrel import build, cdl, lef
from gudrel.primitives import LayoutError

NAME_PATTERN = re.compile(r"[a-z][a-z0-9_]*")


class VariantError(ValueError):
    pass


def read_cases(path):
    """Variants from a TOML file of [[variant]] tables: name, cell, sizes = {DEVICE = [w, l]}, about."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"no variant list at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise VariantError(f"{path}: {error}") from None
    unknown = set(data) - {"variant"}
    if unknown:
        raise VariantError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    variants = data.get("variant", [])
    if not variants:
        raise VariantError(f"{path} lists no [[variant]]")

    cells = build.known_cells()
    seen = set()
    for entry in variants:
        if set(entry) != {"name", "cell", "sizes", "about"}:
            raise VariantError(f"{path}: a variant needs exactly name, cell, sizes and about, not {sorted(entry)}")
        name, cell = entry["name"], entry["cell"]
        if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name) or name in cells:
            raise VariantError(f"{path}: {name!r} is no new cell name")
        if name in seen:
            raise VariantError(f"{path}: {name} is listed twice")
        seen.add(name)
        if cell not in cells:
            raise VariantError(f"{path}: {name} names the unknown cell {cell!r}")
        if not entry["sizes"]:
            raise VariantError(f"{path}: {name} changes no size")
        for device, size in entry["sizes"].items():
            if not (isinstance(size, list) and len(size) == 2
                    and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in size)):
                raise VariantError(f"{path}: {name} {device} must be [w, l] in um, not {size!r}")
    return variants


def sizes_of(entry):
    from gudrel.cells import PCELLS
    declaration = PCELLS[entry["cell"]]
    sizes = build.sizes_from_schematic(entry["cell"], declaration.devices, declaration.fingers)
    for device, (w, l) in entry["sizes"].items():
        if device not in sizes:
            raise VariantError(f"{entry['name']}: {entry['cell']} draws no device {device}")
        sizes[device] = (float(w), float(l))
    return sizes


def size_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def schematic_text(entry, sizes):
    """The cell's hand-written CDL under the variant's name, with the changed devices resized."""
    cell, name = entry["cell"], entry["name"]
    lines = []
    for line in cdl.cdl_path(cell).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            words[1] = name
            line = " ".join(words)
        elif words and words[0] in entry["sizes"]:
            w, l = sizes[words[0]]
            line = re.sub(r"\bl=\S+", f"l={size_text(l)}", re.sub(r"\bw=\S+", f"w={size_text(w)}", line))
        lines.append(line)
    return "\n".join(lines) + "\n"


def build_variant(entry, out):
    sizes = sizes_of(entry)
    name = entry["name"]
    folders = {kind: Path(out) / kind for kind in ("gds", "cdl", "lef")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    schematic = folders["cdl"] / f"{name}.cdl"
    schematic.write_text(schematic_text(entry, sizes))
    cdl.read(name, schematic)
    gds = build.build_cell(entry["cell"], folders["gds"], sizes=sizes, name=name)
    lef.write_lef(str(gds), name, str(folders["lef"] / f"{name}.lef"), lef.cdl_directions(str(schematic), name))
    return gds


def check_configuration(variants, path):
    """The sign-off configuration must list exactly the variants that are built."""
    path = Path(path)
    try:
        listed = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise VariantError(f"cannot read [library] cells of {path}: {error}") from None
    built = [entry["name"] for entry in variants]
    if sorted(listed) != sorted(built):
        raise VariantError(f"{path} lists {sorted(listed)}, the variant list {sorted(built)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gudrel.variants",
                                     description="Build cells at sizes other than their CDL's, under their own names.")
    parser.add_argument("--cases", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        variants = read_cases(arguments.cases)
        check_configuration(variants, arguments.config)
        for entry in variants:
            print(f"variants: {build_variant(entry, arguments.out)}")
    except (VariantError, LayoutError, cdl.CdlError, lef.LefError, OSError) as error:
        print(f"variants: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
