import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class CdlError(ValueError):
    pass


def length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([unpm]?)", text.strip())
    if not match:
        raise CdlError(f"cannot read the length {text!r}")
    try:
        return round(float(match.group(1)) * UNITS[match.group(2)], 4)
    except ValueError as error:
        raise CdlError(f"cannot read the length {text!r}") from error


class Transistor:
    def __init__(self, name, drain, gate, source, bulk, kind, w, l):
        self.name, self.drain, self.gate, self.source, self.bulk = name, drain, gate, source, bulk
        self.kind, self.w, self.l = kind, w, l


class Subckt:
    def __init__(self, name, ports, directions, devices):
        self.name, self.ports, self.directions, self.devices = name, ports, directions, devices

    def device(self, name):
        if name not in self.devices:
            raise CdlError(f"{self.name} has no device {name}")
        return self.devices[name]


def cdl_path(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


def read(cell, path=None):
    path = Path(path) if path else cdl_path(cell)
    if not path.is_file():
        raise CdlError(f"schematic {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, ports, directions, devices = False, None, {}, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if len(words) < 2:
                raise CdlError(f"{path}: .SUBCKT without a name")
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif head == ".ENDS":
            if inside:
                break
        elif not inside:
            continue
        elif head.startswith("*.PININFO"):
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                directions[pin] = direction
        elif head.startswith("*"):
            continue
        elif head.startswith("M"):
            if len(words) < 6 or words[5] not in MODELS:
                raise CdlError(f"{path}: cannot read the device line {line!r}")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
                raise CdlError(f"{path}: {words[0]} must have m=1 and ng=1")
            if "w" not in params or "l" not in params:
                raise CdlError(f"{path}: {words[0]} has no w or l")
            devices[words[0]] = Transistor(words[0], words[1], words[2], words[3], words[4], MODELS[words[5]],
                                           length_um(params["w"]), length_um(params["l"]))
        else:
            raise CdlError(f"{path}: cannot read the line {line!r}")
    if ports is None:
        raise CdlError(f"{path} has no subcircuit {cell}")
    return Subckt(cell, ports, directions, devices)
