import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from haven_sizer import parasitics, sizing, spiral, wiring  # noqa: E402
from haven_sizer.layout import pcells  # noqa: E402
from haven_sizer.layout import spiral as spiral_cell  # noqa: E402

BUDGET = ROOT / "blocks" / "lna" / "layout_budget.yaml"
PLACES = ROOT / "blocks" / "lna" / "parasitic_places.yaml"
SIZING = ROOT / "blocks" / "lna" / "sizing.yaml"
# A budget figure stands for the wiring below when the two agree this closely.
AGREE = 0.05

# ---- LEADS ----
# (layer, width in um, straight pieces in um in the current's direction, what they are); LS is
# drawn on the floorplan (planned_leads)
LEADS = {
    "GATE": ("Metal5", 1.0, [((0, 0), (0, 35))],
             "M2's gate strap from CG's plate to RGM, 35 um"),
    "CGGND": ("Metal1", 2.0, [((0, 0), (0, 22))], "CG's bottom plate to the ptap ring, 22 um"),
    "LG": ("TopMetal2", 6.0, [((0, 0), (0, 23))], "Lg's port to Q1's base stack, 23 um"),
    "LD": ("TopMetal2", 6.0, [((0, 0), (0, 23))], "Ld's port to M2's drain stack, 23 um"),
    "GROUND": ("TopMetal1", 40.0, [((0, 0), (0, 40))],
               "the ground mesh from lna_core's ptap ring to the edge where the input and output "
               "ports take their ground (the probe pads' ground), a plane 40 um long"),
}

# ---- NODES ----
# rectangles (layer, length, width in um) on each net, to the substrate
NODES = {
    "DRAIN": ([("Metal2", 20, 3), ("TopMetal2", 80, 6)],
              "M2's drain strap in lna_core, and the route to Ld, C1 and C2"),
    "BASE": ([("Metal2", 20, 0.6), ("TopMetal2", 36, 6)], "Q1's base strap, and the route from Lg"),
    "EMIT": ([("Metal2", 20, 3), ("TopMetal2", 24, 6)], "Q1's emitter strap, and the route to Ls"),
    "RFIN": ([("TopMetal2", 50, 8)], "the input port's route to Cin"),
    "RFOUT": ([("TopMetal2", 50, 8)], "the output port's route from the output match"),
}


# ---- FLOORPLAN ----
# The top cell's plan, from which the spirals' coupling is drawn. lna_core is placed mirrored in
# x about its own origin, which is the plan's origin; its box and the pins of the leads are
# those of blocks/lna/layout.py's drawing, mirrored (tests/test_layout.py holds them to it).
CORE_BOX = (-10.375, -5.44, 46.015, 31.82)       # left, bottom, right, top (um)
CORE_PINS = {"BASE": (1.175, -5.14), "EMIT": (-1.525, -5.14), "DRAIN": (-2.91, 18.46)}

# Each spiral cell: its sizing key, the centre of its turns (um), its turn counter-clockwise
# from the cell as drawn (leads below the centre, LA left of LB), and the lead of LEADS that
# joins its port to the core's pin. A lead may bend, but it is no longer than its first piece.
SPIRALS = {
    "XLG": ("lg", (22.675, -58.39), 180, "LG", "LB", "BASE"),
    "XLS": ("ls", (-71.635, -5.14), 90, "LS", "LA", "EMIT"),
    "XLD": ("ld", (-6.41, 92.525), 0, "LD", "LB", "DRAIN"),
}
SPACE_UM = 5.0      # least gap between two spirals' rings, or a ring and the core


def turned(point, degrees):
    quarters = round(degrees / 90) % 4
    x, y = point
    for _ in range(quarters):
        x, y = -y, x
    return x, y


def placed(points, centre, degrees):
    return [(centre[0] + x, centre[1] + y) for x, y in (turned(p, degrees) for p in points)]


def box_gap_um(first, second):
    """Gap between two boxes (left, bottom, right, top); less than 0 where they overlap."""
    across = max(first[0] - second[2], second[0] - first[2])
    along = max(first[1] - second[3], second[1] - first[3])
    if across < 0 and along < 0:
        return max(across, along)
    return math.hypot(max(across, 0), max(along, 0))


def segment_distance_um(first, second):
    (ax, ay), (bx, by) = first
    (cx, cy), (dx, dy) = second

    def cross(ox, oy, px, py, qx, qy):
        return (px - ox) * (qy - oy) - (py - oy) * (qx - ox)

    if (cross(ax, ay, bx, by, cx, cy) * cross(ax, ay, bx, by, dx, dy) < 0
            and cross(cx, cy, dx, dy, ax, ay) * cross(cx, cy, dx, dy, bx, by) < 0):
        return 0.0

    def to_segment(point, start, end):
        length = math.dist(start, end) ** 2
        if length == 0:
            return math.dist(point, start)
        along = ((point[0] - start[0]) * (end[0] - start[0])
                 + (point[1] - start[1]) * (end[1] - start[1])) / length
        along = min(max(along, 0.0), 1.0)
        return math.dist(point, (start[0] + along * (end[0] - start[0]),
                                 start[1] + along * (end[1] - start[1])))

    return min(to_segment((ax, ay), (cx, cy), (dx, dy)),
               to_segment((bx, by), (cx, cy), (dx, dy)),
               to_segment((cx, cy), (ax, ay), (bx, by)),
               to_segment((dx, dy), (ax, ay), (bx, by)))


def plan():
    """Each spiral of SPIRALS as placed: {instance: (geometry, centre line, ring box, ports)},
    the centre line, the box of the ptap ring's outer edge and the ends of LA and LB in the
    plan's um. The ring and the ports are those of the spiral cell as haven_sizer.layout.spiral
    draws it; only the two leads reach beyond the ring."""
    inductors = sizing.load(SIZING)["inductors"]
    found = {}
    for instance, (key, centre, degrees, _, _, _) in SPIRALS.items():
        if degrees % 90:
            raise ValueError(f"{instance}: a turn of {degrees} degrees is not a multiple of 90")
        if key not in inductors:
            raise ValueError(f"{instance}: the sizing has no inductor {key}")
        geometry = spiral.of_sizing(inductors[key])
        layout = pcells.new_layout()
        cell, drawing = spiral_cell.draw_cell(layout, f"lna_{key}", geometry.w_um, geometry.s_um,
                                              geometry.d_um, geometry.nr_r)
        ring = drawing.ring
        corners = placed([(ring.left, ring.bottom), (ring.right, ring.top)], centre, degrees)
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        ports = {}
        for name in ("LA", "LB"):
            _, port = drawing.ports[name]
            ports[name] = placed([(port.center().x / 1000, port.bottom / 1000)], centre,
                                 degrees)[0]
        found[instance] = (geometry, placed(spiral.centre_line(geometry), centre, degrees),
                           (min(xs), min(ys), max(xs), max(ys)), ports)
    return found


def check_plan(cells):
    """Every spiral's ring clear of the others and of the core by SPACE_UM, and each lead's port
    within its lead's length of the core's pin; a ValueError otherwise."""
    names = list(cells)
    for index, instance in enumerate(names):
        box = cells[instance][2]
        if box_gap_um(box, CORE_BOX) < SPACE_UM:
            raise ValueError(f"{instance} is {box_gap_um(box, CORE_BOX):.2f} um from lna_core, "
                             f"less than {SPACE_UM:g} um")
        for other in names[index + 1:]:
            apart = box_gap_um(box, cells[other][2])
            if apart < SPACE_UM:
                raise ValueError(f"{instance} is {apart:.2f} um from {other}, less than "
                                 f"{SPACE_UM:g} um")
        _, _, _, lead, port, pin = SPIRALS[instance]
        if lead not in LEADS:
            continue        # drawn on the plan from the port itself
        end = cells[instance][3][port]
        reach = abs(end[0] - CORE_PINS[pin][0]) + abs(end[1] - CORE_PINS[pin][1])
        length = math.dist(*LEADS[lead][2][0])
        if reach > length + 1e-6:
            raise ValueError(f"{instance}: {port} is {reach:.2f} um from {pin} along x and y, "
                             f"longer than lead {lead}'s {length:g} um")


def coupling(cells, first, second):
    """k of two placed spirals: the mutual inductance of their centre lines over the root of
    the product of each one's partial inductance (the Greenhouse sum), and the gap in um
    between their outer turns' edges."""
    geometry, line, _, _ = cells[first]
    other, other_line, _, _ = cells[second]
    mutual = spiral.lines_mutual_h(line, other_line)
    k = mutual / math.sqrt(spiral.summed_inductance_h(geometry)
                           * spiral.summed_inductance_h(other))
    centres = min(segment_distance_um(piece, across)
                  for piece in zip(line, line[1:]) for across in zip(other_line, other_line[1:]))
    return k, centres - (geometry.w_um + other.w_um) / 2


def couplings(places):
    """{name: (k, words)} of each spiral pair of the places file, on the plan."""
    cells = plan()
    check_plan(cells)
    found = {}
    for name, pair in places.couplings.items():
        for instance in (pair.first, pair.second):
            if instance not in cells:
                raise ValueError(f"{name}: {instance} has no place in the plan")
        k, edge = coupling(cells, pair.first, pair.second)
        words = (f"{pair.first} turned {SPIRALS[pair.first][2]}, {pair.second} turned "
                 f"{SPIRALS[pair.second][2]}: {edge:.1f} um between the outer turns, "
                 f"{box_gap_um(cells[pair.first][2], cells[pair.second][2]):.1f} um between "
                 f"the rings")
        found[name] = (k, words)
    return found


def planned_leads(cells):
    """The leads drawn from the placed spirals' ports. LS: from Q1's emitter pin along y to the
    level of Ls's LA and along x to LA, then from LB along x back to lna_core's ptap ring (the
    ground mesh), on Ls's own width so the two pieces beside each other keep their gap."""
    if "XLS" not in cells:
        raise ValueError("LS: XLS has no place in the plan")
    geometry, _, _, ports = cells["XLS"]
    emitter, into, out = CORE_PINS["EMIT"], ports["LA"], ports["LB"]
    ring = CORE_BOX[0] if out[0] < CORE_BOX[0] else CORE_BOX[2]
    pieces = [(emitter, (emitter[0], into[1])), ((emitter[0], into[1]), into),
              (out, (ring, out[1]))]
    pieces = [piece for piece in pieces if math.dist(*piece) > 1e-9]
    lengths = " + ".join(f"{math.dist(*piece):.1f}" for piece in pieces)
    return {"LS": ("TopMetal2", geometry.w_um, pieces,
                   f"Q1's emitter to Ls's LA and Ls's LB back to lna_core's ptap ring on the "
                   f"floorplan, {lengths} um")}


def drawn(places=None):
    """Each budget name's figure from its wiring: {section: {name: (value, words)}}, leads in pH,
    nodes in fF and coupling factors on the floorplan. The coupling is drawn only when places
    is given."""
    rules = wiring.substrate_rules()
    cells = plan()
    check_plan(cells)
    leads = {name: (wiring.pieces_inductance_h(pieces, layer, width) * 1e12,
                    f"{layer}, {width:g} um wide: {words}")
             for name, (layer, width, pieces, words) in {**LEADS, **planned_leads(cells)}.items()}
    nodes = {}
    for name, (rectangles, words) in NODES.items():
        total = sum(wiring.wire_capacitance_f(layer, length, width, rules)
                    for layer, length, width in rectangles)
        shapes = ", ".join(f"{layer} {length:g} x {width:g} um" for layer, length, width in rectangles)
        nodes[name] = (total * 1e15, f"{shapes}: {words}")
    found = {"lead_ph": leads, "node_c_ff": nodes}
    if places is not None:
        found[parasitics.COUPLING] = couplings(places)
    return found


def compare(budget_path=BUDGET):
    """Rows (section, name, budget, drawn, words); a name of the budget with no drawing, or a
    drawing with no budget figure, is an error. The coupling is drawn once the leads agree in
    their names, because the floorplan measures each lead's length."""
    places = parasitics.load_places(PLACES)
    values = parasitics.load(budget_path, places)
    found = drawn()
    rows = []
    for section in parasitics.SECTIONS + (parasitics.COUPLING,):
        if section == parasitics.COUPLING:
            found[section] = couplings(places)
        if set(values[section]) != set(found[section]):
            missing = sorted(set(values[section]) ^ set(found[section]))
            raise ValueError(f"{budget_path}: {section} and the drawings differ in "
                             f"{', '.join(missing)}")
        for name, value in values[section].items():
            figure, words = found[section][name]
            rows.append((section, name, value, figure, words))
    return rows


def agrees(value, figure):
    if value == 0:
        return figure == 0
    return abs(figure / value - 1) <= AGREE


def table(rows):
    units = {"lead_ph": " pH", "node_c_ff": " fF", parasitics.COUPLING: ""}
    lines = ["| name | budget | drawn | wiring |", "|---|---|---|---|"]
    for section, name, value, figure, words in rows:
        unit = units[section]
        shown = f"{figure:.3g}" if section == parasitics.COUPLING else f"{figure:.2f}"
        lines.append(f"| {name} | {value:g}{unit} | {shown}{unit} | {words} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python blocks/lna/layout_budget.py",
                                     description="the layout budget against its wiring")
    parser.add_argument("--budget", type=Path, default=BUDGET)
    args = parser.parse_args(argv)
    try:
        rows = compare(args.budget)
    except (ValueError, parasitics.ParasiticError) as exc:
        raise SystemExit(f"layout budget: {exc}")
    print(table(rows))
    apart = [(name, value, figure) for _, name, value, figure, _ in rows
             if not agrees(value, figure)]
    for name, value, figure in apart:
        print(f"layout budget: {name} is {value:g} but its wiring gives {figure:.3g}")
    return 1 if apart else 0


if __name__ == "__main__":
    sys.exit(main())
