import functools
import math
from dataclasses import dataclass

# The standard library only: haven_sizer.sizing imports this module, and the layout scripts
# import that inside KLayout's own Python.


class SpiralError(ValueError):
    """A spiral geometry or model input past its bound."""


# ---- DRAWING RULES ----
# "SG13G2 Open Source Layout Rules": TopMetal2 (TM2.a, TM2.b) and TopVia2 (TV2.a to TV2.d)
GRID_NM = 5
D_GRID_NM = 10            # w, s and d are drawn on 0.01 um
W_MIN_UM = 2.0            # TM2.a
S_MIN_UM = 2.0            # TM2.b
TV2_SIZE_NM = 900         # TV2.a
TV2_SPACE_NM = 1060       # TV2.b
TV2_ENC_NM = 500          # TV2.c and TV2.d
MAX_TURNS = 8             # the SPICE model unrolls its crossings this far
D_MAX_UM = 200.0
TAN8 = math.tan(math.pi / 8)
SQRT2 = math.sqrt(2)


# ---- RINGS AND LANDINGS ----

def _nm(value, name, low_um):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpiralError(f"{name} = {value!r} um is not a number")
    if not math.isfinite(value):
        raise SpiralError(f"{name} = {value!r} um is not a finite number")
    if value < low_um - 1e-9:
        raise SpiralError(f"{name} = {value:g} um is past its bound: must be at least {low_um:g} um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % D_GRID_NM:
        raise SpiralError(f"{name} = {value:g} um is off the {D_GRID_NM / 1000:g} um grid")
    return nm


def _turns(nr_r):
    if isinstance(nr_r, bool) or not isinstance(nr_r, int):
        raise SpiralError(f"nr_r = {nr_r!r} is not a whole number")
    if not 1 <= nr_r <= MAX_TURNS:
        raise SpiralError(f"nr_r = {nr_r} is past its bound: must be 1 to {MAX_TURNS}")
    return nr_r


def snap_down(nm):
    return math.floor(nm / GRID_NM) * GRID_NM


def snap_up(nm):
    return math.ceil(nm / GRID_NM) * GRID_NM


def via_count(low, high):
    if high - low < TV2_SIZE_NM:
        return 0
    return (high - low + TV2_SPACE_NM) // (TV2_SIZE_NM + TV2_SPACE_NM)


@dataclass(frozen=True)
class Landing:
    ring: int
    vias: int
    tm1_um: float         # TopMetal1 along the ring, from the crossing to the middle of the vias


def levels_nm(w_nm, s_nm, d_nm, turns):
    """(a_in, b_in, a_out, b_out) of each ring as drawn: a is half the width across the flats,
    b the half-length of a flat. Each b steps up from the one inside it, rounded up to the grid."""
    b_first = round(TAN8 * (d_nm // 2) / GRID_NM) * GRID_NM
    b_w, b_s = snap_up(TAN8 * w_nm), snap_up(TAN8 * s_nm)
    found = []
    for ring in range(turns):
        a_in = d_nm // 2 + ring * (w_nm + s_nm)
        b_in = b_first + ring * (b_w + b_s)
        found.append((a_in, b_in, a_in + w_nm, b_in + b_w))
    return found


def via_reach(level, w_nm):
    # how far along a flat a TopVia2 edge may go: inside the straight run of the ring's inner
    # edge, and an enclosure from the outer edge's diagonal
    a_in, b_in, a_out, b_out = level
    inset = (w_nm - TV2_SIZE_NM) // 2
    diagonal = a_out + b_out - (a_in + inset + TV2_SIZE_NM) - TV2_ENC_NM * SQRT2
    return min(b_in - TV2_ENC_NM, math.floor(diagonal))


def jog_corner_nm(levels, crossing, w_nm):
    """x of the crossing's TopMetal2 jog where it leaves the inner ring's outer edge."""
    a0, _, a1, _ = levels[crossing]
    a3 = levels[crossing + 1][2]
    width = snap_up(w_nm * SQRT2)
    return snap_down((a0 + a3 - width) / 2) + width - a1


def landings_of(w_um, s_um, d_um, nr_r):
    """Each crossing's two landings, inner ring first, with TopVia2 counts as the probe draws
    them (DR-13). The drawing puts a landing on the crossing's flat when that holds at least as
    many vias as the ring's vertical flat, which no geometry allows: the crossing's flat is the
    shorter, and a tie needs a longer vertical flat than one via takes. So every landing sits on
    the vertical flat, a quarter turn from its crossing."""
    w_nm, s_nm, d_nm = (round(value * 1000) for value in (w_um, s_um, d_um))
    levels = levels_nm(w_nm, s_nm, d_nm, nr_r)
    pitch = w_um + s_um
    found = []
    for crossing in range(nr_r - 1):
        for ring in (crossing, crossing + 1):
            reach = via_reach(levels[ring], w_nm)
            vias = via_count(-reach, reach)
            if not vias:
                raise SpiralError(f"ring {ring} has no room for a TopVia2 (d too small)")
            radius = d_um / 2 + w_um / 2 + ring * pitch
            found.append(Landing(ring, vias, max(4 * TAN8 * radius - pitch / 2, 0.0)))
    return found


def _fits(w_nm, s_nm, d_nm, turns):
    levels = levels_nm(w_nm, s_nm, d_nm, turns)
    # the leads leave the outer turn's bottom flat side by side
    if 2 * levels[-1][1] < s_nm + 2 * w_nm:
        return False
    for crossing in range(turns - 1):
        # the jog may not pass the end of its inner ring's outer flat (DR-13: 7.64 um fails)
        if jog_corner_nm(levels, crossing, w_nm) > levels[crossing][3]:
            return False
    try:
        landings_of(w_nm / 1000, s_nm / 1000, d_nm / 1000, turns)
    except SpiralError:
        return False
    return True


@functools.lru_cache(maxsize=None)
def least_d_um(w_um, s_um, nr_r):
    """The least d on the drawing grid at which every crossing and landing can be drawn."""
    w_nm, s_nm = _nm(w_um, "w", W_MIN_UM), _nm(s_um, "s", S_MIN_UM)
    turns = _turns(nr_r)
    d_nm = D_GRID_NM
    while not _fits(w_nm, s_nm, d_nm, turns):
        d_nm += D_GRID_NM
        if d_nm > D_MAX_UM * 1000:
            raise SpiralError(f"no d up to {D_MAX_UM:g} um fits w = {w_um:g}, s = {s_um:g} um")
    return d_nm / 1000
