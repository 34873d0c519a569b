from . import base
from .second import reach


def snapped(nm):
    return reach(nm) // base.GRID_NM * base.GRID_NM
