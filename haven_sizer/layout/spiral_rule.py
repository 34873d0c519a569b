import argparse
import sys
from collections import deque
from pathlib import Path

import klayout.db as db

from .layers import LAYERS

# ---- LAYERS ----
# Everything that conducts, and what joins one conductor to another: a cut layer, or an overlap
# (a tap's Activ in its well, a well on its buried layer).
CONDUCTORS = ("nBuLay", "NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4",
              "Metal5", "MIM", "TopMetal1", "TopMetal2")
# cut: the conductors below it and above it
CUTS = {
    "Cont": (("Activ", "GatPoly"), ("Metal1",)),
    "Via1": (("Metal1",), ("Metal2",)),
    "Via2": (("Metal2",), ("Metal3",)),
    "Via3": (("Metal3",), ("Metal4",)),
    "Via4": (("Metal4",), ("Metal5",)),
    "Vmim": (("MIM",), ("TopMetal1",)),
    "TopVia1": (("Metal5",), ("TopMetal1",)),
    "TopVia2": (("TopMetal1",), ("TopMetal2",)),
}
OVERLAPS = (("Activ", "NWell"), ("NWell", "nBuLay"))
MARKERS = ("IND", "pSD")

# ---- LIMITS ----
SHIELD_COVER_MIN = 0.50   # Metal1 tied to the ring, of the spiral's footprint
FINGER_MAX_NM = 2000      # a wider piece of Metal1 under the spiral is a plate, not a finger
RING_GAP_MAX_NM = 5000    # the ring's gap, bridged when its enclosure is judged
RING_REACH_NM = 10000     # the ring's inner edge is less than this from the IND marker


class RuleError(RuntimeError):
    """A layout can't be read or judged."""


# ---- READING ----
def read_layers(path):
    """Flat regions of every layer the rule reads, from the one top cell of a GDS."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from error
    tops = ly.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise RuleError(f"{path}: database unit {ly.dbu} um, not 1 nm")
    layers = {}
    for name in CONDUCTORS + tuple(CUTS) + MARKERS:
        index = ly.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        layers[name] = region.merged()
    return tops[0].name, layers


# ---- SHIELD AND RING ----
def footprint(layers, marker):
    """The box of the spiral's TopMetal2 and TopMetal1 inside its marker."""
    core = (layers["TopMetal2"] + layers["TopMetal1"]) & marker
    if core.is_empty():
        return None
    return db.Region(core.bbox())


def ring_taps(layers, marker):
    """p+ Activ near the marker: the candidates for the spiral's ptap ring."""
    window = db.Region(marker.bbox().enlarged(RING_REACH_NM, RING_REACH_NM))
    return ((layers["Activ"] & layers["pSD"]) - layers["NWell"]) & window


def encloses(taps, marker):
    """Whether the taps, with gaps of up to RING_GAP_MAX_NM bridged, close round the marker."""
    half = RING_GAP_MAX_NM // 2
    closed = taps.sized(half).sized(-half).merged()
    return not closed.holes().covering(marker).is_empty()


def shield_cover(layers, marker, area):
    """The part of the footprint that Metal1 tied to the ring's contacts covers."""
    tied = layers["Metal1"].interacting(layers["Cont"] & ring_taps(layers, marker))
    return (tied & area).area() / area.area()


def shield_faults(layers, marker, area):
    faults = []
    taps = ring_taps(layers, marker)
    cover = shield_cover(layers, marker, area)
    if cover < SHIELD_COVER_MIN:
        faults.append(f"no shield under the spiral: Metal1 tied to its ring covers {cover:.0%} "
                      f"of its footprint, at least {SHIELD_COVER_MIN:.0%} needed")
    plates = (layers["Metal1"] & area).sized(-(FINGER_MAX_NM // 2))
    if not plates.is_empty():
        faults.append(f"Metal1 under the spiral is wider than {FINGER_MAX_NM / 1000:g} um in "
                      f"places: a shield must be slotted fingers")
    if not encloses(taps, marker):
        faults.append(f"no ptap ring round the spiral within {RING_REACH_NM / 1000:g} um of its "
                      f"marker and with no gap over {RING_GAP_MAX_NM / 1000:g} um")
    return faults


# ---- CLOSED LOOPS ----
def free_point(layers, area):
    """A point of the spiral's footprint that no conductor covers, nearest its centre."""
    taken = db.Region()
    for name in CONDUCTORS:
        taken += layers[name]
    free = (area - taken).merged()
    if free.is_empty():
        raise RuleError("conductors cover the whole footprint, so no loop round it can be judged")
    centre = area.bbox().center()

    def distance(piece):
        box = piece.bbox()
        return (max(box.left - centre.x, 0, centre.x - box.right)
                + max(box.bottom - centre.y, 0, centre.y - box.top), -box.area())

    # the middle of the nearest trapezoid's middle line
    best = min(free.decompose_trapezoids_to_region().each(), key=distance)
    box = best.bbox()
    middle = (box.bottom + box.top) // 2
    line = (db.Region(best) & db.Region(db.Box(box.left, middle, box.right, middle + 1))).bbox()
    return line.center()


def loop_layers(layers, point, reach):
    """Conductors that make a closed loop round point: the names of the layers where a loop
    crosses the ray from point to the right, or none.

    Every conductor is cut along the ray. Each net of the cut conductors gets a potential that
    rises by one wherever a conductor crossed the ray from below to above; a net that needs two
    potentials closes a loop round the point."""
    # a 1 nm slit off the 5 nm grid, so no drawn edge lies on it or on the probes beside it
    y0 = point.y - point.y % 5 + 2
    slit = db.Region(db.Box(point.x, y0, reach, y0 + 1))
    cut = {name: layers[name] - slit for name in list(CONDUCTORS) + list(CUTS)}
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("cut")
    indices = {}
    for number, name in enumerate(list(CONDUCTORS) + list(CUTS)):
        indices[name] = ly.layer(number + 1, 0)
        top.shapes(indices[name]).insert(cut[name])
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regions = {name: l2n.make_layer(index, name) for name, index in indices.items()}
    for name in CONDUCTORS:
        l2n.connect(regions[name])
    for name, (lower, upper) in CUTS.items():
        for conductor in lower + upper:
            l2n.connect(regions[name], regions[conductor])
    for first, second in OVERLAPS:
        l2n.connect(regions[first], regions[second])
    l2n.extract_netlist()

    def nets(name, box, y):
        found = set()
        for piece in (cut[name] & db.Region(box)).each():
            piece_box = piece.bbox()
            net = l2n.probe_net(regions[name], db.Point((piece_box.left + piece_box.right) // 2, y))
            if net is not None:
                found.add(net.cluster_id)
        return found

    # the crossings: below each one's strip the net stays, above it the potential is one more
    steps = []
    for name in CONDUCTORS:
        for strip in (layers[name] & slit).each():
            box = strip.bbox()
            below = nets(name, db.Box(box.left, y0 - 2, box.right, y0), y0 - 1)
            above = nets(name, db.Box(box.left, y0 + 1, box.right, y0 + 3), y0 + 2)
            steps += [(low, high, name) for low in below for high in above]
    links = {}
    for low, high, name in steps:
        links.setdefault(low, []).append((high, 1, name))
        links.setdefault(high, []).append((low, -1, name))
    potential, found = {}, set()
    for start in links:
        if start in potential:
            continue
        potential[start] = 0
        queue = deque([start])
        while queue:
            net = queue.popleft()
            for other, rise, name in links[net]:
                if other not in potential:
                    potential[other] = potential[net] + rise
                    queue.append(other)
                elif potential[other] != potential[net] + rise:
                    found.add(name)
    return sorted(found)


# ---- THE RULE ----
def check_spiral(layers, marker, reach):
    """Faults of the spiral in one IND marker (a db.Region of one polygon)."""
    faults = []
    under = (layers["Activ"] + layers["GatPoly"]) & marker
    if not under.is_empty():
        faults.append("Activ or GatPoly under the IND marker")
    area = footprint(layers, marker)
    if area is None:
        return faults + ["the IND marker holds no TopMetal2 or TopMetal1"]
    faults += shield_faults(layers, marker, area)
    try:
        found = loop_layers(layers, free_point(layers, area), reach)
    except RuleError as error:
        return faults + [str(error)]
    if found:
        faults.append(f"closed conducting loop round the spiral, crossing east of its centre on "
                      f"{', '.join(found)}")
    return faults


def check_file(path):
    """Lines of the rule's report on one GDS, and whether it passed."""
    try:
        name, layers = read_layers(path)
        markers = list(layers["IND"].each())
        if not markers:
            return [f"{path}: {name}: no IND marker, no spiral to judge"], True
        reach = max(region.bbox().right for region in layers.values()
                    if not region.is_empty()) + RING_REACH_NM
        lines, passed = [], True
        for polygon in sorted(markers, key=lambda item: (item.bbox().left, item.bbox().bottom)):
            marker = db.Region(polygon)
            centre = polygon.bbox().center()
            where = f"{path}: {name}: spiral at ({centre.x / 1000:g}, {centre.y / 1000:g}) um"
            faults = check_spiral(layers, marker, reach)
            for fault in faults:
                lines.append(f"{where}: FAIL {fault}")
            if not faults:
                cover = shield_cover(layers, marker, footprint(layers, marker))
                lines.append(f"{where}: shield ({cover:.0%} of the footprint), ring and gaps pass")
            passed = passed and not faults
        return lines, passed
    except RuleError as error:
        return [f"{path}: FAIL {error}"], False


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m haven_sizer.layout.spiral_rule",
        description="Every spiral has its slotted shield and its ptap ring, and no closed "
                    "conducting loop runs round it")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        lines, passed = check_file(path)
        print("\n".join(lines))
        failed += not passed
    print(f"spiral rule: {len(args.gds) - failed} of {len(args.gds)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
