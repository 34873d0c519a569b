from .base import GRID_NM


def reach(nm):
    return nm + GRID_NM


def main():
    from . import first

    print(first.snapped(12))
