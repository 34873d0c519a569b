import math
from dataclasses import dataclass, field

import klayout.db as db

from . import guardring
from .layers import LAYERS

# ---- KIT FACTS ----
# Rule values from "SG13G2 Open Source Layout Rules" (TopVia2 table); TM2.a and TM2.b (2 um)
# are left to the kit's DRC, so w and s below them can be drawn and shown failing.
GRID_NM = 5
TV2_SIZE_NM = 900         # TV2.a
TV2_SPACE_NM = 1060       # TV2.b
TV2_ENC_NM = 500          # TV2.c and TV2.d

# Fill is kept out from under the marker, and PWell:block drawn there, as the kit's inductor
# cells do. Neither is needed by the kit's DRC or LVS (docs/lna_spiral_layout.md).
UNDER_MARKER = ("PWell.block", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill",
                "Metal3.nofill", "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill",
                "TopMetal2.nofill")

RECOGNITION = "inductor2"  # the TEXT the kit's deck looks for in the marker
GROUND = "SUB"            # the ring and shield: the schematic's third port, the ground above
LEAD_NM = 5000            # TopMetal2 lead from the outer turn to the IND edge
# IND beyond the outer turn; equal to LEAD_NM, so IND is a square about the centre
MARGIN_NM = 5000
PIN_NM = 1000             # IND pin depth inside the marker's edge
PIN_OUT_NM = 100          # and beyond it, over the lead outside, so the pin joins that lead

# ---- SHIELD AND RING ----
RING_CLEAR_NM = 1000      # IND to the ring's Activ: no Activ under IND, PWB.f (0.24) to PWell:block
RING_WIDTH_NM = 1000      # three contact rows
RING_GAP_NM = 1000        # the ring's one gap, below the centre; also the fingers' middle slot
FINGER_NM = 1000
SLOT_NM = 500             # between fingers, over M1.e (0.22)
DIAGONAL_NM = 355         # finger ends off each diagonal: SLOT_NM / sqrt(2) on the grid
FINGER_MIN_NM = 1000      # shorter fingers at the corners are left out
PORT_REACH_NM = 2000      # leads beyond the ring's outer edge

BIG_NM = 10**7
TAN8 = math.tan(math.pi / 8)


class SpiralError(ValueError):
    """A spiral can't be drawn as asked."""


# ---- ARGUMENTS ----
def to_nm(value, name, step_nm=10):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpiralError(f"{name} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SpiralError(f"{name} must be a positive number of um, not {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % step_nm:
        raise SpiralError(f"{name} = {value} um is off the {step_nm} nm grid")
    return nm


def check_turns(turns):
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise SpiralError(f"turns must be a whole number of at least 1, not {turns!r}")
    return turns


# ---- COIL ----
@dataclass
class Landing:
    ring: int
    site: str             # "flat" beside the crossing or "side" on the vertical flat
    vias: int


@dataclass
class Spiral:
    w_nm: int
    s_nm: int
    d_nm: int
    turns: int
    shapes: dict = field(default_factory=dict)       # layer name: db.Region
    landings: list = field(default_factory=list)
    leads: db.Region = None                           # lead stubs outside the outer turn
    pins: list = field(default_factory=list)          # (name, db.Box)

    @property
    def w(self):
        return self.w_nm / 1000

    @property
    def s(self):
        return self.s_nm / 1000

    @property
    def d(self):
        return self.d_nm / 1000

    @property
    def d_out_nm(self):
        return self.d_nm + 2 * self.turns * self.w_nm + 2 * (self.turns - 1) * self.s_nm


def snap_down(nm):
    return math.floor(nm / GRID_NM) * GRID_NM


def snap_up(nm):
    return math.ceil(nm / GRID_NM) * GRID_NM


def octagon(a, b):
    points = [(b, a), (a, b), (a, -b), (b, -a), (-b, -a), (-a, -b), (-a, b), (-b, a)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def box(x1, y1, x2, y2):
    return db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def levels(w_nm, s_nm, d_nm, turns):
    # Each diagonal's offset b is stepped up from the level inside it, rounded up, so the
    # 45 degree runs keep at least w and s although every vertex sits on the 5 nm grid.
    a_values = []
    for ring in range(turns):
        inner = d_nm // 2 + ring * (w_nm + s_nm)
        a_values += [inner, inner + w_nm]
    b_values = [round(TAN8 * a_values[0] / GRID_NM) * GRID_NM]
    for previous, current in zip(a_values, a_values[1:]):
        b_values.append(b_values[-1] + snap_up(TAN8 * (current - previous)))
    return [(a_values[2 * k], b_values[2 * k], a_values[2 * k + 1], b_values[2 * k + 1])
            for k in range(turns)]


def via_row(low, high):
    if high - low < TV2_SIZE_NM:
        return []
    count = (high - low + TV2_SPACE_NM) // (TV2_SIZE_NM + TV2_SPACE_NM)
    span = count * TV2_SIZE_NM + (count - 1) * TV2_SPACE_NM
    start = low + snap_down((high - low - span) / 2)
    return [start + k * (TV2_SIZE_NM + TV2_SPACE_NM) for k in range(count)]


def via_reach(level, w_nm):
    # how far along a flat a via edge may go: inside the straight run of the inner edge, and
    # TV2_ENC_NM from the outer edge's diagonal
    a_in, b_in, a_out, b_out = level
    inset = (w_nm - TV2_SIZE_NM) // 2
    diagonal = a_out + b_out - (a_in + inset + TV2_SIZE_NM) - TV2_ENC_NM * math.sqrt(2)
    return min(b_in - TV2_ENC_NM, math.floor(diagonal))


def crossing(rings, ring_levels, j, w_nm, s_nm):
    """One crossing in the top frame: TopMetal2 joins ring j+1 left to ring j right, TopMetal1
    ring j left to ring j+1 right."""
    a0, _, a1, _ = ring_levels[j]
    a2, _, a3, _ = ring_levels[j + 1]
    inner, outer = rings[j], rings[j + 1]
    inset = (w_nm - TV2_SIZE_NM) // 2

    jog_width = snap_up(w_nm * math.sqrt(2))
    c_low = snap_down((a0 + a3 - jog_width) / 2)
    c_high = c_low + jog_width
    x_start = c_low - a1       # TopMetal2 of ring j starts here on the right
    x_end = c_high - a2        # TopMetal2 of ring j+1 ends here on the left
    jog = db.Region(db.Polygon([db.Point(c_low - a1, a1), db.Point(c_high - a1, a1),
                                db.Point(c_high - a2, a2), db.Point(c_low - a2, a2)]))
    under = jog.transformed(db.Trans(db.Trans.M90))

    tm2_cut, tm1, vias, landings = db.Region(), under.dup(), db.Region(), []

    # ring j, left of the crossing
    end_left = snap_down(x_start - s_nm * math.sqrt(2))
    reach = via_reach(ring_levels[j], w_nm)
    flat = via_row(-reach, end_left - TV2_ENC_NM)
    side = via_row(-reach, reach)
    if flat and len(flat) >= len(side):
        tm2_cut += inner & box(end_left, 0, x_start, BIG_NM)
        tm1 += inner & box(flat[0] - TV2_ENC_NM, 0, -x_start, BIG_NM)
        for x in flat:
            vias += box(x, a0 + inset, x + TV2_SIZE_NM, a0 + inset + TV2_SIZE_NM)
        landings.append(Landing(j, "flat", len(flat)))
    elif side:
        top = side[-1] + TV2_SIZE_NM + TV2_ENC_NM
        tm2_cut += inner & box(-BIG_NM, top, x_start, BIG_NM)
        tm1 += inner & box(-BIG_NM, side[0] - TV2_ENC_NM, -x_start, BIG_NM)
        for y in side:
            vias += box(-a1 + inset, y, -a1 + inset + TV2_SIZE_NM, y + TV2_SIZE_NM)
        landings.append(Landing(j, "side", len(side)))
    else:
        raise SpiralError(f"ring {j} has no room for a TopVia2 (d too small)")

    # ring j+1, right of the crossing
    start_right = snap_up(x_end + s_nm * math.sqrt(2))
    reach = via_reach(ring_levels[j + 1], w_nm)
    flat = via_row(start_right + TV2_ENC_NM, reach)
    side = via_row(-reach, reach)
    if flat and len(flat) >= len(side):
        tm2_cut += outer & box(x_end, 0, start_right, BIG_NM)
        tm1 += outer & box(-x_end, 0, flat[-1] + TV2_SIZE_NM + TV2_ENC_NM, BIG_NM)
        for x in flat:
            vias += box(x, a2 + inset, x + TV2_SIZE_NM, a2 + inset + TV2_SIZE_NM)
        landings.append(Landing(j + 1, "flat", len(flat)))
    elif side:
        top = side[-1] + TV2_SIZE_NM + TV2_ENC_NM
        tm2_cut += outer & box(x_end, top, BIG_NM, BIG_NM)
        tm1 += outer & box(-x_end, side[0] - TV2_ENC_NM, BIG_NM, BIG_NM)
        for y in side:
            vias += box(a2 + inset, y, a2 + inset + TV2_SIZE_NM, y + TV2_SIZE_NM)
        landings.append(Landing(j + 1, "side", len(side)))
    else:
        raise SpiralError(f"ring {j + 1} has no room for a TopVia2 (d too small)")

    return jog, tm2_cut, tm1, vias, landings


def crossing_side(j, turns):
    # the outermost crossing is on top, so the outer turn is free below for the leads
    return 1 if (turns - 2 - j) % 2 == 0 else -1


def draw(w, s, d, turns):
    """The coil, its leads to the IND edge, the marker and the pins, centred on the origin
    (nm)."""
    w_nm, s_nm = to_nm(w, "w"), to_nm(s, "s")
    d_nm = to_nm(d, "d")
    turns = check_turns(turns)
    if w_nm < TV2_SIZE_NM + 2 * TV2_ENC_NM:
        raise SpiralError(f"w = {w} um can't hold a TopVia2 with its enclosure")
    spiral = Spiral(w_nm, s_nm, d_nm, turns)

    ring_levels = levels(w_nm, s_nm, d_nm, turns)
    rings = [db.Region(octagon(a_out, b_out)) - db.Region(octagon(a_in, b_in))
             for a_in, b_in, a_out, b_out in ring_levels]

    # ---- crossings ----
    tm2_add, tm2_cut, tm1, vias = db.Region(), db.Region(), db.Region(), db.Region()
    for j in range(turns - 1):
        parts = crossing(rings, ring_levels, j, w_nm, s_nm)
        mirror = db.Trans(db.Trans.M0) if crossing_side(j, turns) < 0 else db.Trans()
        tm2_add += parts[0].transformed(mirror)
        tm2_cut += parts[1].transformed(mirror)
        tm1 += parts[2].transformed(mirror)
        vias += parts[3].transformed(mirror)
        spiral.landings += parts[4]

    # ---- leads ----
    a_in, _, a_out, _ = ring_levels[-1]
    gap = s_nm // 2
    bottom = -(a_out + LEAD_NM)
    tm2_cut += rings[-1] & box(-gap, -BIG_NM, gap, 0)
    leads = box(-gap - w_nm, bottom, -gap, -a_in) + box(gap, bottom, gap + w_nm, -a_in)
    spiral.leads = leads & box(-BIG_NM, -BIG_NM, BIG_NM, -a_out)

    tm2 = db.Region()
    for ring in rings:
        tm2 += ring
    tm2 = ((tm2 - tm2_cut) + tm2_add + leads).merged()
    spiral.shapes = {"TopMetal2": tm2, "TopMetal1": tm1.merged(), "TopVia2": vias.merged()}

    # ---- marker and pins ----
    reach = a_out + MARGIN_NM
    spiral.shapes["IND"] = box(-reach, bottom, reach, reach)
    spiral.pins = [("LA", db.Box(-gap - w_nm, bottom - PIN_OUT_NM, -gap, bottom + PIN_NM)),
                   ("LB", db.Box(gap, bottom - PIN_OUT_NM, gap + w_nm, bottom + PIN_NM))]
    return spiral


def tm2_pieces(spiral):
    inside = spiral.shapes["TopMetal2"] & spiral.shapes["IND"]
    return inside.merged().count()


def insert(cell, name, shapes):
    ly = cell.layout()
    cell.shapes(ly.layer(*LAYERS[name])).insert(shapes)


def label(cell, name, text, x, y):
    insert(cell, name, db.Text(text, db.Trans(int(x), int(y))))


def write_coil(spiral, cell):
    """The coil with its marker, pins and recognition texts, as the kit's deck reads them."""
    for name, region in spiral.shapes.items():
        insert(cell, name, region)
    for name, pin in spiral.pins:
        insert(cell, "IND.pin", pin)
        label(cell, "IND.text", name, pin.center().x, pin.center().y)
    label(cell, "TEXT", RECOGNITION, 0, 0)


# ---- SHIELD ----
def shield(half_nm, reach_nm):
    """Metal1 fingers across a square of half-size half_nm about the centre: in each quarter
    between the diagonals the fingers run outwards, across the spiral's current, from a
    diagonal clearance out past the square's edge by reach_nm, where the ring takes them."""
    quarter = db.Region()
    x = RING_GAP_NM // 2
    while True:
        x_out = x + FINGER_NM
        y_start = x_out + DIAGONAL_NM
        if half_nm - y_start < FINGER_MIN_NM:
            break
        quarter += box(x, y_start, x_out, half_nm + reach_nm)
        quarter += box(-x_out, y_start, -x, half_nm + reach_nm)
        x += FINGER_NM + SLOT_NM
    if quarter.is_empty():
        raise SpiralError(f"a shield of half-size {half_nm} nm holds no finger")
    fingers = db.Region()
    for rotation in (db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270):
        fingers += quarter.transformed(db.Trans(rotation))
    return fingers


# ---- CELL ----
@dataclass
class Drawn:
    spiral: Spiral
    ring: db.DBox                                   # ring's outer edge (um)
    ports: dict = field(default_factory=dict)       # name: (layer name, db.Box in nm)


def draw_cell(ly, name, w, s, d, turns):
    """A spiral cell: the coil, a slotted Metal1 shield under it and a ptap ring round it, both
    cut by one gap; ports LA and LB on TopMetal2 below the ring, SUB (the ground) on the ring's
    Metal1."""
    if abs(ly.dbu - 0.001) > 1e-12:
        raise SpiralError(f"the layout's database unit is {ly.dbu} um, not 1 nm")
    spiral = draw(w, s, d, turns)
    top = ly.create_cell(name)
    marker = spiral.shapes["IND"].bbox()
    if marker.center() != db.Point(0, 0) or marker.width() != marker.height():
        raise SpiralError("the IND marker is not a square about the spiral's centre")

    # ---- ring ----
    half = marker.right + RING_CLEAR_NM
    inner = db.DBox(-half / 1000, -half / 1000, half / 1000, half / 1000)
    ring = guardring.open_ptap_ring(top, inner, RING_WIDTH_NM / 1000, 0.0, RING_GAP_NM / 1000)

    # ---- shield ----
    insert(top, "Metal1", shield(half, RING_WIDTH_NM // 2))
    for layer in UNDER_MARKER:
        insert(top, layer, spiral.shapes["IND"])

    # ---- coil and leads ----
    end = round(ring.bottom * 1000) - PORT_REACH_NM
    outside = db.Region()
    for pin_name, pin in spiral.pins:
        outside += box(pin.left, end, pin.right, marker.bottom)
    spiral.shapes["TopMetal2"] = (spiral.shapes["TopMetal2"] + outside).merged()
    write_coil(spiral, top)

    # ---- ports ----
    drawn = Drawn(spiral, ring)
    for pin_name, pin in spiral.pins:
        port = db.Box(pin.left, end, pin.right, end + PIN_NM)
        label(top, "TopMetal2.text", pin_name, port.center().x, port.center().y)
        drawn.ports[pin_name] = ("TopMetal2", port)
    ring_top = db.Box(round(ring.left * 1000), half, round(ring.right * 1000),
                      half + RING_WIDTH_NM)
    label(top, "Metal1.text", GROUND, ring_top.center().x, ring_top.center().y)
    drawn.ports[GROUND] = ("Metal1", ring_top)
    return top, drawn
