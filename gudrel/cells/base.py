import klayout.db as db

from gudrel import cdl, template
from gudrel.primitives import Drawer, LayoutError, frame, snap
from gudrel.rules import RULES

TRACK = template.M2_TRACK_PITCH
PIN_WIDTH = 0.23            # covers an on-track Via1 with its Metal1 enclosure


def track(index):
    return snap(template.M2_TRACK_OFFSET + index * TRACK)


def sites_for(width):
    sites = int(-(-round(width / template.SITE_WIDTH, 6) // 1))
    return sites, snap(sites * template.SITE_WIDTH)


class CellPCell(db.PCellDeclarationHelper):
    """A library cell whose parameters are its device sizes, with the hand schematic's values as defaults."""

    cell_name = None
    devices = ()

    def __init__(self):
        super().__init__()
        schematic = cdl.read(self.cell_name)
        for name in self.devices:
            device = schematic.device(name)
            self.param(f"w_{name}", self.TypeDouble, f"{name} w (um)", default=device.w)
            self.param(f"l_{name}", self.TypeDouble, f"{name} l (um)", default=device.l)

    def display_text_impl(self):
        return self.cell_name

    def sizes(self):
        return {name: (getattr(self, f"w_{name}"), getattr(self, f"l_{name}")) for name in self.devices}

    def produce_impl(self):
        self.draw(Drawer(self.cell), self.sizes())

    @classmethod
    def default_sizes(cls):
        schematic = cdl.read(cls.cell_name)
        return {name: (schematic.device(name).w, schematic.device(name).l) for name in cls.devices}


def nearest_track(x):
    index = round((x - template.M2_TRACK_OFFSET) / TRACK)
    return track(index)


def vertical_pin(drawer, name, x, y0, y1, width=PIN_WIDTH, on_track=None):
    """A pin box over the wire at x that also covers a Via1 landing on the nearest Metal2 track."""
    on_track = nearest_track(x) if on_track is None else on_track
    half = RULES["M1_a"] / 2
    x0 = min(on_track - width / 2, x - half)
    x1 = max(on_track + width / 2, x + half)
    drawer.pin(name, snap(x0), y0, snap(x1), y1)
    return snap(x0), snap(x1)


def rail_strap(drawer, x, y_from, rail):
    """Metal1 from a contact column up or down into its rail."""
    y_rail = template.VDD_RAIL_Y[0] + 0.01 if rail == "VDD" else template.VSS_RAIL_Y[1] - 0.01
    drawer.metal1([(x, y_from), (x, y_rail)])
