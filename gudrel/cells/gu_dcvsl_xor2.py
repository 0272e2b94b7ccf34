from gudrel.cells.base import CellPCell

NAME = "gu_dcvsl_xor2"
DEVICES = ()


def draw(drawer, sizes):
    raise NotImplementedError


class GuDcvslXor2(CellPCell):
    cell_name = NAME
    devices = DEVICES
