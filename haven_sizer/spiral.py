import math
from dataclasses import dataclass

from .spiral_drawing import (D_GRID_NM, D_MAX_UM, GRID_NM, MAX_TURNS, S_MIN_UM, SQRT2, TAN8,
                             TV2_ENC_NM, TV2_SIZE_NM, TV2_SPACE_NM, W_MIN_UM, SpiralError, _nm,
                             _turns, landings_of, least_d_um)


# ---- PARASITIC TECHNOLOGY FILE ----
# The kit's parasitic technology file for the typical corner, by its own layer names.
TM2_OHM_SQ = 0.011        # TopMetal2 RPSQ
TM2_THICK_UM = 3.0        # TopMetal2 THICKNESS
TM1_OHM_SQ = 0.018        # TopMetal1 RPSQ
TM1_THICK_UM = 2.0        # TopMetal1 THICKNESS
TV2_OHM = 1.1             # TopVia2 RPV
METAL1_THICK_UM = 0.42    # Metal1 THICKNESS
# Dielectrics from Metal1's foot up, as (name, thickness in um, relative permittivity). A
# conductor stands on the dielectric listed under it, so Metal1 stands on dummyOx, TopMetal1 on
# ox5 and TopMetal2 on oxTopMetal1.
UNDER_TM1 = (("ox1", 0.92, 4.1), ("ox2", 1.03, 4.1), ("ox3", 1.03, 4.1), ("ox4", 1.03, 4.1),
             ("ox5", 1.34, 4.1))
UNDER_TM2 = UNDER_TM1 + (("oxTopMetal1", 4.8, 4.1),)

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi

# Current-sheet expression for octagonal spirals ("Simple Accurate Expressions for Planar Spiral
# Inductances", section on the current-sheet approximation), c1 to c4 of its octagon row.
OCTAGON_SHEET = (1.07, 2.29, 0.00, 0.19)
# The same paper's octagon rows of its other two closed forms: K1 and K2 of the modified Wheeler
# formula, and beta and alpha1 to alpha5 of the data-fitted monomial (L in nH from lengths in um).
OCTAGON_WHEELER = (2.25, 3.55)
OCTAGON_MONOMIAL = (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049)
# Edge term of a line over a plane ("Simple Formulas for Two- and Three-Dimensional
# Capacitances"): 2.80 (t/h)^0.222 for both edges, so half of it for one.
FRINGE_EDGE = 1.40
FRINGE_POWER = 0.222


def stack_over_metal1(layers):
    """Height in um of a conductor's foot over Metal1's top, and the stack's relative
    permittivity (the dielectrics in series)."""
    height = sum(thick for _, thick, _ in layers) - METAL1_THICK_UM
    # Metal1 sits in the lowest dielectric, so only the part above its top counts
    parts = [(thick, er) for _, thick, er in layers]
    parts[0] = (parts[0][0] - METAL1_THICK_UM, parts[0][1])
    return height, height / sum(thick / er for thick, er in parts)


TM2_HEIGHT_UM, TM2_STACK_ER = stack_over_metal1(UNDER_TM2)
TM1_HEIGHT_UM, TM1_STACK_ER = stack_over_metal1(UNDER_TM1)


# ---- GEOMETRY ----

@dataclass(frozen=True)
class Geometry:
    """A symmetric octagonal spiral as the kit's LVS deck reads it: w, s and d (inner diameter
    across the flats) in um, and nr_r turns, one TopMetal2 piece each."""
    w_um: float
    s_um: float
    d_um: float
    nr_r: int

    def __post_init__(self):
        _nm(self.w_um, "w", W_MIN_UM)
        _nm(self.s_um, "s", S_MIN_UM)
        _nm(self.d_um, "d", 0.01)
        _turns(self.nr_r)
        least = least_d_um(self.w_um, self.s_um, self.nr_r)
        if self.d_um < least - 1e-9:
            raise SpiralError(f"d = {self.d_um:g} um is past its bound: at w = {self.w_um:g}, "
                              f"s = {self.s_um:g} um and {self.nr_r} turns it must be at least "
                              f"{least:g} um")
        if self.d_um > D_MAX_UM + 1e-9:
            raise SpiralError(f"d = {self.d_um:g} um is past its bound: at most {D_MAX_UM:g} um")

    @property
    def pitch_um(self):
        return self.w_um + self.s_um

    @property
    def d_out_um(self):
        return self.d_um + 2 * self.nr_r * self.w_um + 2 * (self.nr_r - 1) * self.s_um

    @property
    def d_avg_um(self):
        return (self.d_um + self.d_out_um) / 2

    @property
    def fill(self):
        return (self.d_out_um - self.d_um) / (self.d_out_um + self.d_um)

    def radius_um(self, ring):
        """Half-width across the flats of a turn's centre line."""
        return self.d_um / 2 + self.w_um / 2 + ring * self.pitch_um


# ---- CENTRE LINE ----

def octagon_point(radius, position):
    """The point of an octagonal centre line at an arc position, clockwise from the top centre."""
    side = 2 * radius * TAN8
    position %= 8 * side
    corners = [(radius * TAN8, radius), (radius, radius * TAN8), (radius, -radius * TAN8),
               (radius * TAN8, -radius), (-radius * TAN8, -radius), (-radius, -radius * TAN8),
               (-radius, radius * TAN8), (-radius * TAN8, radius)]
    if position < side / 2:
        return (position, radius)
    index = min(int((position - side / 2) // side), 7)
    start = corners[index]
    end = corners[(index + 1) % 8]
    along = (position - side / 2 - index * side) / side
    return (start[0] + along * (end[0] - start[0]), start[1] + along * (end[1] - start[1]))


def octagon_arc(radius, start, stop):
    """Points from arc position start clockwise to stop, with every corner between."""
    side = 2 * radius * TAN8
    while stop <= start:
        stop += 8 * side
    points = [octagon_point(radius, start)]
    corner = side / 2 + math.floor((start - side / 2) / side + 1) * side
    while corner < stop - 1e-12:
        if corner > start + 1e-12:
            points.append(octagon_point(radius, corner))
        corner += side
    points.append(octagon_point(radius, stop))
    return points


def on_top(geometry, crossing):
    # the outermost crossing is on top, so the outer turn is open below for the leads
    return (geometry.nr_r - 2 - crossing) % 2 == 0


def centre_line(geometry):
    """The centre line from LA to LB in um, through every crossing; the current runs clockwise
    in every turn."""
    g = geometry
    radius = [g.radius_um(ring) for ring in range(g.nr_r)]
    perimeter = [16 * r * TAN8 for r in radius]
    half = g.pitch_um / 2
    lead = (g.s_um + g.w_um) / 2

    def first(ring, crossing):
        # the point reached first, walking clockwise, of a crossing's gap in a ring
        return -half if on_top(g, crossing) else perimeter[ring] / 2 - half

    def second(ring, crossing):
        return half if on_top(g, crossing) else perimeter[ring] / 2 + half

    outer = g.nr_r - 1
    legs = []
    for ring in range(outer, -1, -1):
        start = perimeter[outer] / 2 + lead if ring == outer else second(ring, ring)
        if ring:
            stop = first(ring, ring - 1)
        elif g.nr_r > 1:
            stop = first(0, 0)
        else:
            stop = perimeter[0] / 2 - lead
        legs.append((ring, start, stop))
    for ring in range(1, g.nr_r):
        stop = perimeter[outer] / 2 - lead if ring == outer else first(ring, ring)
        legs.append((ring, second(ring, ring - 1), stop))
    points = []
    for ring, start, stop in legs:
        points += octagon_arc(radius[ring], start, stop)
    return points


def path_length_um(points):
    return sum(math.dist(p, q) for p, q in zip(points, points[1:]))


def centre_length_um(geometry):
    """Length of the centre line by closed form: every turn's octagon, less the leads' gap, with
    each crossing's two gaps of one pitch bridged by diagonals of pitch times sqrt 2."""
    g = geometry
    turns = sum(16 * TAN8 * g.radius_um(ring) for ring in range(g.nr_r))
    return turns + 2 * (g.nr_r - 1) * g.pitch_um * (SQRT2 - 1) - (g.w_um + g.s_um)


def tm1_length_um(geometry, landings=None):
    """TopMetal1 on the centre line: each landing's run to its crossing, and each crossing's
    diagonal under the TopMetal2 jog."""
    g = geometry
    landings = landings_of(g.w_um, g.s_um, g.d_um, g.nr_r) if landings is None else landings
    return sum(item.tm1_um for item in landings) + (g.nr_r - 1) * g.pitch_um * SQRT2


# ---- INDUCTANCE ----

def sheet_inductance_h(geometry):
    """Series L by the current-sheet expression for octagons."""
    c1, c2, c3, c4 = OCTAGON_SHEET
    g = geometry
    rho = g.fill
    return MU0 * g.nr_r**2 * g.d_avg_um * 1e-6 * c1 / 2 * (math.log(c2 / rho) + c3 * rho
                                                           + c4 * rho**2)


def wheeler_inductance_h(geometry):
    """Series L by the modified Wheeler formula for octagons."""
    k1, k2 = OCTAGON_WHEELER
    g = geometry
    return k1 * MU0 * g.nr_r**2 * g.d_avg_um * 1e-6 / (1 + k2 * g.fill)


def monomial_inductance_h(geometry):
    """Series L by the data-fitted monomial for octagons."""
    beta, a_out, a_w, a_avg, a_turns, a_s = OCTAGON_MONOMIAL
    g = geometry
    return beta * (g.d_out_um**a_out * g.w_um**a_w * g.d_avg_um**a_avg * g.nr_r**a_turns
                   * g.s_um**a_s) * 1e-9


def bar_self_h(length_m, width_m, thick_m):
    """Partial self inductance of a straight bar of rectangular section (Greenhouse's self term)."""
    if not (length_m > 0 and width_m > 0 and thick_m > 0):
        raise SpiralError("a bar needs a length, width and thickness above 0")
    girth = width_m + thick_m
    return MU0 * length_m / (2 * math.pi) * (math.log(2 * length_m / girth) + 0.5
                                             + girth / (3 * length_m))


GAUSS_POINTS = 24


def filament_mutual_h(first, second):
    """Mutual inductance of two straight coplanar filaments, each ((x, y), (x, y)) in metres,
    signed by their directions. The inner integral of the Neumann formula is closed; the outer
    one is Gauss-Legendre after a substitution that flattens the logarithm where the filaments
    touch."""
    import numpy as np

    (ax, ay), (bx, by) = first
    (cx, cy), (ex, ey) = second
    length = math.hypot(bx - ax, by - ay)
    other = math.hypot(ex - cx, ey - cy)
    if length <= 0 or other <= 0:
        raise SpiralError("a filament has no length")
    ux, uy = (bx - ax) / length, (by - ay) / length
    vx, vy = (ex - cx) / other, (ey - cy) / other
    cosine = ux * vx + uy * vy
    if abs(cosine) < 1e-12:
        return 0.0
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_POINTS)
    u = (nodes + 1) / 2
    along = length * (3 * u**2 - 2 * u**3)
    jacobian = length * 6 * u * (1 - u) / 2
    px, py = ax + along * ux, ay + along * uy
    near = (cx - px) * vx + (cy - py) * vy
    far = near + other
    height = np.abs((cx - px) * vy - (cy - py) * vx)
    scale = max(length, other)
    potential = np.empty_like(along)
    apart = height > 1e-9 * scale
    potential[apart] = (np.arcsinh(far[apart] / height[apart])
                        - np.arcsinh(near[apart] / height[apart]))
    inline = ~apart
    if np.any(inline & (near < 0) & (far > 0)):
        raise SpiralError("two filaments overlap")
    with np.errstate(divide="ignore"):
        potential[inline] = np.sign(far[inline]) * np.log(np.abs(far[inline])
                                                          / np.abs(near[inline]))
    potential[~np.isfinite(potential)] = 0.0
    return MU0 / (4 * math.pi) * cosine * float(np.sum(weights * jacobian * potential))


def _pieces_m(points_um):
    points = [(x * 1e-6, y * 1e-6) for x, y in points_um]
    pieces = [(p, q) for p, q in zip(points, points[1:]) if math.dist(p, q) > 1e-12]
    if not pieces:
        raise SpiralError("the path has no straight piece")
    return pieces


def partial_inductance_h(points_um, width_um, thick_um):
    """Greenhouse sum over a polyline in um: the bar self term of every straight piece and the
    mutual term of every pair, signed by the current's direction."""
    pieces = _pieces_m(points_um)
    total = sum(bar_self_h(math.dist(p, q), width_um * 1e-6, thick_um * 1e-6) for p, q in pieces)
    for i, piece in enumerate(pieces):
        for other in pieces[i + 1:]:
            total += 2 * filament_mutual_h(piece, other)
    return total


def lines_mutual_h(first_um, second_um):
    """Mutual inductance of two coplanar polylines in um, each signed by the current's direction
    along it: the filament term of every pair of their straight pieces."""
    return sum(filament_mutual_h(piece, other)
               for piece in _pieces_m(first_um) for other in _pieces_m(second_um))


def summed_inductance_h(geometry, thick_um=TM2_THICK_UM):
    """Greenhouse sum over the drawn centre line, every piece w wide and thick_um thick."""
    return partial_inductance_h(centre_line(geometry), geometry.w_um, thick_um)


# ---- RESISTANCE ----

def skin_depth_m(ohm_sq, thick_um, f_hz):
    if not f_hz > 0:
        raise SpiralError(f"f = {f_hz!r} Hz: must be above 0")
    return math.sqrt(ohm_sq * thick_um * 1e-6 / (math.pi * f_hz * MU0))


def skin_factor(width_um, thick_um, depth_m):
    """R at frequency over R at DC: the current in a shell one skin depth deep round the whole
    section."""
    width, thick = width_um * 1e-6, thick_um * 1e-6
    if width <= 2 * depth_m or thick <= 2 * depth_m:
        return 1.0
    return width * thick / (width * thick - (width - 2 * depth_m) * (thick - 2 * depth_m))


def crowding_ratio(geometry, f_hz):
    """f over the critical frequency of current crowding in TopMetal2 turns ("Analysis of Current
    Crowding Effects in Multiturn Spiral Inductors", section on the approximate analysis):
    f_crit = 3.1 / (2 pi mu0) (w + s) / w^2 R_sq. The model's R takes no term from it, because
    the LNA's spirals are far past the range of its expression (docs/lna_spirals.md)."""
    if isinstance(f_hz, bool) or not isinstance(f_hz, (int, float)) or not f_hz > 0:
        raise SpiralError(f"f = {f_hz!r} Hz: must be above 0")
    g = geometry
    critical = 3.1 / (2 * math.pi * MU0) * g.pitch_um * 1e-6 / (g.w_um * 1e-6)**2 * TM2_OHM_SQ
    return f_hz / critical


@dataclass(frozen=True)
class Resistance:
    tm2_ohm: float
    tm1_ohm: float
    via_ohm: float

    @property
    def ohm(self):
        return self.tm2_ohm + self.tm1_ohm + self.via_ohm


def resistance(geometry, f_hz=None):
    """Series R from the centre line: TopMetal2, TopMetal1 and the TopVia2 of every landing (the
    vias of a landing in parallel). f_hz None is DC."""
    g = geometry
    landings = landings_of(g.w_um, g.s_um, g.d_um, g.nr_r)
    tm1 = tm1_length_um(g, landings)
    tm2 = centre_length_um(g) - tm1
    k2 = k1 = 1.0
    if f_hz is not None:
        k2 = skin_factor(g.w_um, TM2_THICK_UM, skin_depth_m(TM2_OHM_SQ, TM2_THICK_UM, f_hz))
        k1 = skin_factor(g.w_um, TM1_THICK_UM, skin_depth_m(TM1_OHM_SQ, TM1_THICK_UM, f_hz))
    return Resistance(k2 * TM2_OHM_SQ * tm2 / g.w_um, k1 * TM1_OHM_SQ * tm1 / g.w_um,
                      sum(TV2_OHM / item.vias for item in landings))


# ---- OXIDE CAPACITANCE ----

def octagon_area_um2(across_flats_um):
    return 2 * (SQRT2 - 1) * across_flats_um**2


def oxide_capacitance_f(geometry):
    """Capacitance to the Metal1 shield. The turns and the gaps between them act as one plate,
    because s is small against the height; the TopMetal1 runs sit lower. The plate's inner and
    outer edge each add the fringe term of a line over a plane."""
    g = geometry
    tm1_area = g.w_um * tm1_length_um(g)
    band = octagon_area_um2(g.d_out_um) - octagon_area_um2(g.d_um)
    plate = (EPS0 * TM2_STACK_ER * (band - tm1_area) / TM2_HEIGHT_UM
             + EPS0 * TM1_STACK_ER * tm1_area / TM1_HEIGHT_UM)
    edges = 8 * TAN8 * (g.d_um + g.d_out_um)
    fringe = EPS0 * TM2_STACK_ER * FRINGE_EDGE * (TM2_THICK_UM / TM2_HEIGHT_UM)**FRINGE_POWER * edges
    return (plate + fringe) * 1e-6


# ---- THE MODEL ----

@dataclass(frozen=True)
class Model:
    """The lumped model: L and R in series from LA to LB, C split half to SUB at each port."""
    l_h: float
    r_ohm: float
    c_f: float
    f0_hz: float

    def series_z(self, f_hz):
        return complex(self.r_ohm, 2 * math.pi * f_hz * self.l_h)

    def port_z(self, f_hz, oxide=True):
        """Impedance into LA with LB and SUB grounded."""
        z = self.series_z(f_hz)
        if not oxide:
            return z
        return 1 / (1 / z + 1j * 2 * math.pi * f_hz * self.c_f / 2)

    def q(self, f_hz=None):
        z = self.port_z(self.f0_hz if f_hz is None else f_hz)
        return z.imag / z.real

    @property
    def series_q(self):
        return 2 * math.pi * self.f0_hz * self.l_h / self.r_ohm

    @property
    def srf_hz(self):
        """Where the port's reactance crosses zero, with LB and SUB grounded."""
        root = 1 / (self.l_h * self.c_f / 2) - (self.r_ohm / self.l_h)**2
        if root <= 0:
            raise SpiralError("the model has no self-resonance")
        return math.sqrt(root) / (2 * math.pi)


def _scale(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpiralError(f"{name} = {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise SpiralError(f"{name} = {value!r} is past its bound: must be a finite number above 0")
    return float(value)


def model(geometry, f0_hz, r_scale=1.0, l_scale=1.0):
    """L by the current sheet times l_scale, R at f0 with the skin depth times r_scale, and the
    oxide C: the rscale and lscale of the SPICE model."""
    r_scale, l_scale = _scale(r_scale, "r_scale"), _scale(l_scale, "l_scale")
    return Model(l_scale * sheet_inductance_h(geometry), r_scale * resistance(geometry, f0_hz).ohm,
                 oxide_capacitance_f(geometry), f0_hz)


def of_sizing(inductor):
    """The Geometry of a sizing's inductor mapping {w_um, s_um, d_um, nr_r}."""
    if not isinstance(inductor, dict):
        raise SpiralError(f"{inductor!r} is not a mapping of w_um, s_um, d_um and nr_r")
    missing = [key for key in ("w_um", "s_um", "d_um", "nr_r") if key not in inductor]
    if missing:
        raise SpiralError(f"the inductor has no {', '.join(missing)}")
    return Geometry(inductor["w_um"], inductor["s_um"], inductor["d_um"], inductor["nr_r"])


def sum_lscale(inductor):
    """The lscale that puts a sizing's spiral at its Greenhouse sum's L: the sum over the
    current sheet."""
    g = of_sizing(inductor)
    return summed_inductance_h(g) / sheet_inductance_h(g)


def as_ideal(inductor, f0_hz):
    """A sizing's inductor as its model's L (nH) and series Q at f0, for code that takes a
    spiral as an ideal inductance with loss (the hand step)."""
    found = model(of_sizing(inductor), f0_hz)
    return {"l_nh": found.l_h * 1e9, "q": found.series_q}


# ---- SOLVER ----

def solve_d(target_h, w_um, s_um, nr_r):
    """The d on the 0.01 um grid whose current-sheet L is nearest target_h, at the given w, s
    and turns; a target outside what the least and the largest d give is an error."""
    if isinstance(target_h, bool) or not isinstance(target_h, (int, float)) \
            or not math.isfinite(target_h) or target_h <= 0:
        raise SpiralError(f"target L {target_h!r} H: must be a finite number above 0")
    low = round(least_d_um(w_um, s_um, nr_r) * 1000) // D_GRID_NM
    high = round(D_MAX_UM * 1000) // D_GRID_NM

    def sheet(step):
        return sheet_inductance_h(Geometry(w_um, s_um, step * D_GRID_NM / 1000, nr_r))

    least, largest = sheet(low), sheet(high)
    half_step = (sheet(low + 1) - least) / 2
    if target_h < least - half_step:
        raise SpiralError(f"{target_h * 1e9:.4g} nH is below the {least * 1e9:.4g} nH of the "
                          f"least d ({low * D_GRID_NM / 1000:g} um) at w = {w_um:g}, "
                          f"s = {s_um:g} um, {nr_r} turns")
    if target_h > largest:
        raise SpiralError(f"{target_h * 1e9:.4g} nH is above the {largest * 1e9:.4g} nH of "
                          f"d = {D_MAX_UM:g} um at w = {w_um:g}, s = {s_um:g} um, {nr_r} turns")
    # L rises with d, so bisect for the first step at or above the target
    while high - low > 1:
        middle = (low + high) // 2
        if sheet(middle) < target_h:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda step: (abs(sheet(step) - target_h), step))
    return best * D_GRID_NM / 1000


# ---- SPICE ----

def spice_constants():
    """The numbers the SPICE model's template prints, so both take them from here."""
    return {
        "grid_nm": GRID_NM, "tv2_size_nm": TV2_SIZE_NM, "tv2_space_nm": TV2_SPACE_NM,
        "tv2_enc_nm": TV2_ENC_NM, "tan8": repr(TAN8), "sqrt2": repr(SQRT2),
        "pi": repr(math.pi), "mu0": repr(MU0), "eps0": repr(EPS0), "sheet": [repr(c) for c in OCTAGON_SHEET],
        "tm2_ohm_sq": repr(TM2_OHM_SQ), "tm2_thick_um": repr(TM2_THICK_UM),
        "tm1_ohm_sq": repr(TM1_OHM_SQ), "tm1_thick_um": repr(TM1_THICK_UM),
        "tv2_ohm": repr(TV2_OHM), "tm2_height_um": repr(TM2_HEIGHT_UM),
        "tm1_height_um": repr(TM1_HEIGHT_UM), "tm2_er": repr(TM2_STACK_ER),
        "tm1_er": repr(TM1_STACK_ER), "fringe_edge": repr(FRINGE_EDGE),
        "fringe_power": repr(FRINGE_POWER), "max_turns": MAX_TURNS,
        "w_min_nm": round(W_MIN_UM * 1000), "s_min_nm": round(S_MIN_UM * 1000),
    }


# ---- THE KIT'S ONE-TURN ESTIMATE ----
# The inductor2 PCell's defaults and the lEstim and rEstim it quotes for them as fixed values.
# Its leads are TopMetal2, w wide and s apart, from the pins to the ring's bottom flat, 31 um
# from a pin's centre to that flat's centre line.
KIT_ONE_TURN = (2.0, 2.1, 15.48, 1)
KIT_L_H = 33.303e-12
KIT_R_OHM = 0.5777
KIT_LEAD_UM = 31.0


def kit_figures(f0_hz):
    """The model at the PCell's one-turn default, the ring alone and with the PCell's leads."""
    g = Geometry(*KIT_ONE_TURN)
    line = centre_line(g)
    leads = ([(line[0][0], line[0][1] - KIT_LEAD_UM)] + line
             + [(line[-1][0], line[-1][1] - KIT_LEAD_UM)])
    skin = skin_factor(g.w_um, TM2_THICK_UM, skin_depth_m(TM2_OHM_SQ, TM2_THICK_UM, f0_hz))
    lead_dc = 2 * KIT_LEAD_UM / g.w_um * TM2_OHM_SQ
    ring_dc, ring = resistance(g).ohm, resistance(g, f0_hz).ohm

    # the frequency at which the ring alone reaches rEstim by the skin effect; R rises with f
    low, high = f0_hz, 100 * f0_hz
    if not resistance(g, low).ohm < KIT_R_OHM < resistance(g, high).ohm:
        raise SpiralError("the ring's R does not reach rEstim between f0 and 100 f0")
    for _ in range(80):
        middle = (low + high) / 2
        if resistance(g, middle).ohm < KIT_R_OHM:
            low = middle
        else:
            high = middle

    return {"sheet_h": sheet_inductance_h(g), "sum_h": summed_inductance_h(g),
            "sum_leads_h": partial_inductance_h(leads, g.w_um, TM2_THICK_UM),
            "r_dc_ohm": ring_dc, "r_ohm": ring, "r_dc_leads_ohm": ring_dc + lead_dc,
            "r_leads_ohm": ring + skin * lead_dc,
            # one turn is TopMetal2 only, so its R scales with TopMetal2's sheet R
            "ohm_sq_at_estimate": TM2_OHM_SQ * KIT_R_OHM / (ring_dc + lead_dc),
            "f_at_estimate_hz": (low + high) / 2}


def kit_table(f0_hz):
    f = kit_figures(f0_hz)
    return "\n".join([
        "| figure | ring | ring and leads |", "|---|---|---|",
        f"| L, current sheet (pH) | {f['sheet_h'] * 1e12:.1f} | - |",
        f"| L, Greenhouse sum (pH) | {f['sum_h'] * 1e12:.1f} | {f['sum_leads_h'] * 1e12:.1f} |",
        f"| R dc (mohm) | {f['r_dc_ohm'] * 1e3:.1f} | {f['r_dc_leads_ohm'] * 1e3:.1f} |",
        f"| R f0 (mohm) | {f['r_ohm'] * 1e3:.1f} | {f['r_leads_ohm'] * 1e3:.1f} |",
        f"the kit's estimate: {KIT_L_H * 1e12:.1f} pH, {KIT_R_OHM * 1e3:.1f} mohm",
        f"rEstim over the ring's R: {KIT_R_OHM / f['r_dc_ohm']:.2f} at DC, "
        f"{KIT_R_OHM / f['r_ohm']:.2f} at f0",
        f"rEstim from the ring and leads at DC needs {f['ohm_sq_at_estimate'] * 1e3:.2f} mohm/sq, "
        f"from the ring alone {f['f_at_estimate_hz'] / 1e9:.1f} GHz"])


# ---- REPORT ----

def figures(inductor, f0_hz):
    """Every figure docs/lna_spirals.md gives for a sizing's spiral."""
    g = of_sizing(inductor)
    found = model(g, f0_hz)
    ac = resistance(g, f0_hz)
    return {"w_um": g.w_um, "s_um": g.s_um, "d_um": g.d_um, "nr_r": g.nr_r,
            "d_out_um": g.d_out_um, "l_nh": found.l_h * 1e9,
            "l_sum_nh": summed_inductance_h(g) * 1e9, "r_dc_ohm": resistance(g).ohm,
            "r_ohm": ac.ohm, "r_via_ohm": ac.via_ohm, "c_ff": found.c_f * 1e15,
            "q": found.q(), "series_q": found.series_q, "srf_ghz": found.srf_hz / 1e9,
            "vias": [item.vias for item in landings_of(g.w_um, g.s_um, g.d_um, g.nr_r)]}


def table(inductors, f0_hz):
    lines = ["| spiral | w, s, d (um) | turns | outer (um) | L (nH) | L sum (nH) | R dc (ohm) | "
             "R f0 (ohm) | of it vias (ohm) | C (fF) | Q f0 | wL/R | SRF (GHz) |",
             "|" + "---|" * 13]
    for name, inductor in inductors.items():
        f = figures(inductor, f0_hz)
        lines.append(f"| {name} | {f['w_um']:g}, {f['s_um']:g}, {f['d_um']:g} | {f['nr_r']} | "
                     f"{f['d_out_um']:.2f} | {f['l_nh']:.4f} | {f['l_sum_nh']:.4f} | "
                     f"{f['r_dc_ohm']:.3f} | {f['r_ohm']:.3f} | {f['r_via_ohm']:.3f} | "
                     f"{f['c_ff']:.2f} | {f['q']:.2f} | {f['series_q']:.2f} | "
                     f"{f['srf_ghz']:.1f} |")
    return "\n".join(lines)


def forms_table(inductors):
    """Each spiral's L by the three closed forms and the Greenhouse sum, the forms' difference
    from the sum, and the lscale that puts the model at the sum."""
    lines = ["| spiral | current sheet (nH) | modified Wheeler (nH) | monomial (nH) | "
             "Greenhouse sum (nH) | sheet, Wheeler, monomial over the sum | lscale to the sum |",
             "|" + "---|" * 7]
    for name, inductor in inductors.items():
        g = of_sizing(inductor)
        summed = summed_inductance_h(g)
        forms = [sheet_inductance_h(g), wheeler_inductance_h(g), monomial_inductance_h(g)]
        over = ", ".join(f"{(form / summed - 1) * 100:+.1f} %" for form in forms)
        lines.append(f"| {name} | " + " | ".join(f"{form * 1e9:.4f}" for form in forms)
                     + f" | {summed * 1e9:.4f} | {over} | {summed / forms[0]:.4f} |")
    return "\n".join(lines)


def crowding_table(inductors, f0_hz):
    """f0 over the critical frequency of current crowding for each spiral and the kit's one-turn
    default, the factor on R_dc that the source's quadratic would give, and w over the skin
    depth."""
    depth_um = skin_depth_m(TM2_OHM_SQ, TM2_THICK_UM, f0_hz) * 1e6
    shapes = [(name, of_sizing(inductor)) for name, inductor in inductors.items()]
    shapes.append(("kit one turn", Geometry(*KIT_ONE_TURN)))
    lines = ["| spiral | w, s (um) | f0 / f_crit | 1 + (f0 / f_crit)^2 / 10 | w / skin depth |",
             "|---|---|---|---|---|"]
    for name, g in shapes:
        ratio = crowding_ratio(g, f0_hz)
        lines.append(f"| {name} | {g.w_um:g}, {g.s_um:g} | {ratio:.2f} | {1 + ratio**2 / 10:.2f} "
                     f"| {g.w_um / depth_um:.2f} |")
    return "\n".join(lines)


def sweep(target_h, f0_hz, widths=(2.0, 3.0, 4.0, 5.0, 6.0, 8.0), spaces=(2.0, 3.0),
          turns=(2, 3, 4)):
    """Each w, s and turn count solved to target_h: (w, s, turns, d, outer size, Q at f0), or
    None in place of d where no d on the grid reaches the target."""
    found = []
    for w in widths:
        for s in spaces:
            for count in turns:
                try:
                    d = solve_d(target_h, w, s, count)
                except SpiralError:
                    found.append((w, s, count, None, None, None))
                    continue
                g = Geometry(w, s, d, count)
                found.append((w, s, count, d, g.d_out_um, model(g, f0_hz).q()))
    return found


def main(argv=None):
    import argparse

    from . import sizing, spec
    parser = argparse.ArgumentParser(prog="python -m haven_sizer.spiral",
                                     description="figures of a sizing's spirals at f0")
    parser.add_argument("--sizing", default="blocks/lna/sizing.yaml")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    instead = parser.add_mutually_exclusive_group()
    instead.add_argument("--sweep", type=float, metavar="L_NH",
                         help="solve w, s and turns to this L instead")
    instead.add_argument("--forms", action="store_true",
                         help="each spiral's L by the closed forms and the Greenhouse sum instead")
    instead.add_argument("--crowding", action="store_true",
                         help="each spiral's f0 over the critical frequency of current crowding "
                              "instead")
    instead.add_argument("--kit", action="store_true",
                         help="the model against the kit PCell's one-turn estimate instead")
    args = parser.parse_args(argv)
    try:
        f0_hz = spec.load(args.limits).frequency_hz("s21_f0")
        if args.kit:
            print(kit_table(f0_hz))
            return 0
        if args.sweep is not None:
            print("| w (um) | s (um) | turns | d (um) | outer (um) | Q f0 |\n|---|---|---|---|---|---|")
            for w, s, count, d, outer, q in sweep(args.sweep * 1e-9, f0_hz):
                print(f"| {w:g} | {s:g} | {count} | " + ("no d | - | - |" if d is None else
                      f"{d:g} | {outer:.1f} | {q:.1f} |"))
            return 0
        inductors = sizing.load(args.sizing).get("inductors", {})
        if args.forms:
            print(forms_table(inductors))
        elif args.crowding:
            print(crowding_table(inductors, f0_hz))
        else:
            print(table(inductors, f0_hz))
    except (SpiralError, ValueError) as exc:
        raise SystemExit(f"spiral: {exc}")
    return 0


if __name__ == "__main__":
    main()
