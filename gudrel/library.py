import klayout.db as db

from gudrel import primitives
from gudrel.cells import PCELLS

NAME = "Gudrel"
PRIMITIVES = {
    "MosStack": primitives.MosStack,
    "TGPair": primitives.TGPair,
    "ContactRow": primitives.ContactRow,
    "Tap": primitives.Tap,
}


class Gudrel(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Dual-rail dynamic DCVSL gates and handshake cells for SG13G2"
        for name, declaration in {**PRIMITIVES, **PCELLS}.items():
            self.layout().register_pcell(name, declaration())
        self.register(NAME)


def load():
    existing = db.Library.library_by_name(NAME)
    return existing if existing is not None else Gudrel()


library = load()
