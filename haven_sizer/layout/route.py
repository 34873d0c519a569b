import math

import klayout.db as db

from . import rules
from .layers import PORT_METALS, layer


class RouteError(ValueError):
    """A wire, via array or label can't be drawn as asked."""


def rect(cell, layer_name, x1, y1, x2, y2):
    """Draw a box on the named layer; corners in um, snapped to the grid."""
    xa, xb = sorted((rules.snap(x1), rules.snap(x2)))
    ya, yb = sorted((rules.snap(y1), rules.snap(y2)))
    if xb <= xa or yb <= ya:
        raise RouteError(f"empty box on {layer_name}: ({x1}, {y1}) to ({x2}, {y2})")
    cell.shapes(layer(cell.layout(), layer_name)).insert(db.DBox(xa, ya, xb, yb))
    return db.DBox(xa, ya, xb, yb)


def _cut_positions(low, high, size, space):
    """Centres of as many cuts of size as fit in [low, high] at the least pitch, centred."""
    pitch = size + space
    count = int(math.floor((high - low - size) / pitch + 1e-9)) + 1
    if high - low < size - 1e-9:
        return []
    span = (count - 1) * pitch
    first = (low + high) / 2 - span / 2
    return [first + i * pitch for i in range(count)]


def cut_array(cell, layer_name, size, space, x1, y1, x2, y2):
    """Fill a box with square cuts; return their count (raise if none fits)."""
    xs = _cut_positions(min(x1, x2), max(x1, x2), size, space)
    ys = _cut_positions(min(y1, y2), max(y1, y2), size, space)
    if not xs or not ys:
        raise RouteError(f"no {layer_name} cut of {size} um fits in ({x1}, {y1}) to ({x2}, {y2})")
    half = size / 2
    for x in xs:
        for y in ys:
            # snap the centre so every cut keeps its exact size on the grid
            cx, cy = rules.snap(x), rules.snap(y)
            rect(cell, layer_name, cx - half, cy - half, cx + half, cy + half)
    return len(xs) * len(ys)


def via1_array(cell, x1, y1, x2, y2):
    """Via1 cuts in a box, with Metal1 and Metal2 over the box grown by their enclosure."""
    inset = max(rules.M1_ENC_VIA1, rules.M2_ENC_VIA1)
    count = cut_array(cell, "Via1", rules.VIA1_SIZE, rules.VIA1_SPACE,
                      x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    rect(cell, "Metal1", x1, y1, x2, y2)
    rect(cell, "Metal2", x1, y1, x2, y2)
    return count


def width_for(current_ma):
    """Least strap width in um for a DC current in mA (rules.MA_PER_UM)."""
    if not current_ma > 0:
        raise RouteError(f"current {current_ma} mA: must be above 0")
    return current_ma / rules.MA_PER_UM


def label(cell, metal, text, x, y):
    """A port label on a metal's text purpose, at a point that must lie on that metal in cell."""
    if metal not in PORT_METALS:
        raise RouteError(f"port {text}: {metal} is not a port metal ({', '.join(PORT_METALS)})")
    ly = cell.layout()
    point = db.DPoint(rules.snap(x), rules.snap(y))
    probe = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
                      .to_itype(ly.dbu))
    metal_region = db.Region(cell.begin_shapes_rec(layer(ly, metal)))
    if (probe & metal_region).is_empty():
        raise RouteError(f"port {text}: ({x}, {y}) is not on {metal}")
    cell.shapes(layer(ly, f"{metal}.text")).insert(db.DText(text, db.DTrans(point)))
