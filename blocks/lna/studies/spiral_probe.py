import argparse
import math
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
from scipy import integrate

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from haven_sizer.layout.spice_reader import SpiceError, number  # noqa: E402

# ---- KIT FACTS ----
# Rule values from "SG13G2 Open Source Layout Rules" (TopVia2 table); TM2.a and TM2.b (2 um)
# are left to the kit's DRC, so w and s below them can be drawn and shown failing.
GRID_NM = 5
TV2_SIZE_NM = 900         # TV2.a
TV2_SPACE_NM = 1060       # TV2.b
TV2_ENC_NM = 500          # TV2.c and TV2.d

# Sheet resistance, thickness and via resistance from the kit's parasitic technology file.
TM2_OHM_SQ = 0.011
TM2_THICK_M = 3.0e-6
TM1_OHM_SQ = 0.018
TM1_THICK_M = 2.0e-6
TV2_OHM = 1.1

LAYERS = {
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "TEXT": (63, 0),
}

CELL = "spiral_probe"
LEAD_NM = 5000            # TopMetal2 lead from the outer turn to the IND edge
MARGIN_NM = 5000          # IND marker beyond the outer turn
PIN_NM = 1000             # pin depth inside the IND edge
READ_TOLERANCE_UM = 0.001  # read back as drawn: one database unit

F0_HZ = 20.6e9
MU0 = 4e-7 * math.pi
OCTAGON_SHEET = (1.07, 2.29, 0.00, 0.19)   # c1..c4 of the current-sheet expression
TAN8 = math.tan(math.pi / 8)
BIG_NM = 10**7

KIT_SECONDS = 600


class ProbeError(RuntimeError):
    """The probe can't draw, run or read what it was asked for."""


# ---- ARGUMENTS ----
def to_nm(value, name, step_nm=10):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProbeError(f"{name} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ProbeError(f"{name} must be a positive number of um, not {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % step_nm:
        raise ProbeError(f"{name} = {value} um is off the {step_nm} nm grid")
    return nm


def check_turns(turns):
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise ProbeError(f"turns must be a whole number of at least 1, not {turns!r}")
    return turns


# ---- DRAWING ----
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
        raise ProbeError(f"ring {j} has no room for a TopVia2 (d too small)")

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
        raise ProbeError(f"ring {j + 1} has no room for a TopVia2 (d too small)")

    return jog, tm2_cut, tm1, vias, landings


def crossing_side(j, turns):
    # the outermost crossing is on top, so the outer turn is free below for the leads
    return 1 if (turns - 2 - j) % 2 == 0 else -1


def draw(w, s, d, turns):
    w_nm, s_nm = to_nm(w, "w"), to_nm(s, "s")
    d_nm = to_nm(d, "d")
    turns = check_turns(turns)
    if w_nm < TV2_SIZE_NM + 2 * TV2_ENC_NM:
        raise ProbeError(f"w = {w} um can't hold a TopVia2 with its enclosure")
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
    spiral.pins = [("LA", db.Box(-gap - w_nm, bottom, -gap, bottom + PIN_NM)),
                   ("LB", db.Box(gap, bottom, gap + w_nm, bottom + PIN_NM))]
    return spiral


def tm2_pieces(spiral):
    inside = spiral.shapes["TopMetal2"] & spiral.shapes["IND"]
    return inside.merged().count()


def write_gds(spiral, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    for name, region in spiral.shapes.items():
        top.shapes(ly.layer(*LAYERS[name])).insert(region)
    for name, pin in spiral.pins:
        top.shapes(ly.layer(*LAYERS["IND.pin"])).insert(pin)
        label = db.Text(name, db.Trans(pin.center().x, pin.center().y))
        top.shapes(ly.layer(*LAYERS["IND.text"])).insert(label)
    top.shapes(ly.layer(*LAYERS["TEXT"])).insert(db.Text("inductor2", db.Trans(0, 0)))
    path = folder / f"{CELL}.gds"
    ly.write(str(path))
    return path


def um_text(nm):
    return f"{nm / 1000:g}u"


# The kit's extractor names the device class "inductor"; a schematic line that names the model
# inductor2 (the recognition text) does not match. The third node is the substrate.
def netlist_line(spiral):
    return (f"L1 LA LB sub inductor w={um_text(spiral.w_nm)} s={um_text(spiral.s_nm)} "
            f"d={um_text(spiral.d_nm)} nr_r={spiral.turns} m=1")


def write_netlist(spiral, folder):
    path = Path(folder) / f"{CELL}.cir"
    path.write_text(f"* {CELL}: w={spiral.w} s={spiral.s} d={spiral.d} nr_r={spiral.turns}\n"
                    f".subckt {CELL} LA LB\n{netlist_line(spiral)}\n.ends {CELL}\n")
    return path


# ---- KIT RUNS ----
def kit_script(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ProbeError("PDK_ROOT is not set: the kit's DRC and LVS can't be found")
    path = Path(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", *parts)
    if not path.is_file():
        raise ProbeError(f"the kit's runner is missing: {path}")
    return path


# The kit's runners append to the logs of a reused run folder, and the LVS summary then reports
# a pass if any run in the log passed, so every run starts from an empty folder.
def run_tool(command, folder, log_name, run_dir):
    shutil.rmtree(Path(folder) / run_dir, ignore_errors=True)
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=KIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise ProbeError(f"{command[1]} timed out after {KIT_SECONDS} s") from error
    except OSError as error:
        raise ProbeError(f"{command[0]} can't be started: {error}") from error
    (Path(folder) / log_name).write_text(done.stdout + done.stderr)
    return done, time.monotonic() - started


def parse_extracted(text):
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[0][:1] in ("*", "."):
            continue
        if "inductor" in (item.lower() for item in fields):
            devices.append(fields)
    if len(devices) != 1:
        raise ProbeError(f"the extracted netlist holds {len(devices)} inductor devices, not one")
    params = {}
    for item in devices[0]:
        if "=" in item:
            key, value = item.split("=", 1)
            params[key.lower()] = value
    missing = [key for key in ("w", "s", "d", "nr_r") if key not in params]
    if missing:
        raise ProbeError(f"the extracted inductor has no {', '.join(missing)}: "
                         f"{' '.join(devices[0])}")
    try:
        read = {key: number(params[key]) * 1e6 for key in ("w", "s", "d")}
        read["nr_r"] = number(params["nr_r"])
    except SpiceError as error:
        raise ProbeError(f"the extracted inductor can't be read: {error}") from error
    if read["nr_r"] != int(read["nr_r"]):
        raise ProbeError(f"the extracted nr_r is not whole: {params['nr_r']}")
    read["nr_r"] = int(read["nr_r"])
    return read


def lvs_outcome(log_text):
    matched = "Congratulations! Netlists match." in log_text
    failed = "Netlists don't match" in log_text
    if matched == failed:
        raise ProbeError("the LVS log does not state exactly one outcome")
    return matched


def run_lvs(folder):
    folder = Path(folder)
    command = [sys.executable, str(kit_script("lvs", "run_lvs.py")), f"--layout={CELL}.gds",
               f"--netlist={CELL}.cir", "--run_dir=lvs", f"--topcell={CELL}"]
    done, seconds = run_tool(command, folder, "lvs_run.txt", "lvs")
    if done.returncode != 0:
        raise ProbeError(f"the kit's LVS exited {done.returncode} (see {folder / 'lvs_run.txt'})")
    log = folder / "lvs" / f"{CELL}.log"
    extracted = folder / "lvs" / f"{CELL}_extracted.cir"
    for path in (log, extracted):
        if not path.is_file():
            raise ProbeError(f"the kit's LVS wrote no {path.name}")
    result = {"match": lvs_outcome(log.read_text()), "seconds": seconds}
    try:
        result.update(parse_extracted(extracted.read_text()))
    except ProbeError as error:
        result["unread"] = str(error)
    return result


def parse_lyrdb(path):
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise ProbeError(f"{path.name} can't be parsed: {error}") from error
    if root.tag != "report-database" or root.find("items") is None:
        raise ProbeError(f"{path.name} is not a KLayout report database")
    counts = {}
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ProbeError(f"{path.name} holds an item without a rule")
        counts[category] = counts.get(category, 0) + 1
    return counts


def run_drc(folder, density=False):
    folder = Path(folder)
    run_dir = "density" if density else "drc"
    # --density_thr sets the deck's thread count for every table, not only density
    command = [sys.executable, str(kit_script("drc", "run_drc.py")), f"--path={CELL}.gds",
               f"--run_dir={run_dir}", f"--topcell={CELL}", "--mp=1", "--density_thr=1"]
    command.append("--density_only" if density else "--no_density")
    done, seconds = run_tool(command, folder, f"{run_dir}_run.txt", run_dir)
    reports = sorted((folder / run_dir).glob("*.lyrdb"))
    if done.returncode not in (0, 1) or not reports:
        raise ProbeError(f"the kit's DRC exited {done.returncode} with {len(reports)} reports "
                         f"(see {folder / (run_dir + '_run.txt')})")
    counts = {}
    for report in reports:
        for rule, count in parse_lyrdb(report).items():
            counts[rule] = counts.get(rule, 0) + count
    if bool(counts) != (done.returncode == 1):
        raise ProbeError(f"the kit's DRC exit code {done.returncode} disagrees with its reports")
    return {"violations": counts, "seconds": seconds}


# ---- INDUCTANCE ----
def current_sheet_h(w, s, d, turns):
    """Octagonal current-sheet expression; d_in and d_out are flat-to-flat sizes."""
    c1, c2, c3, c4 = OCTAGON_SHEET
    d_in = d
    d_out = d + 2 * turns * w + 2 * (turns - 1) * s
    d_avg = (d_out + d_in) / 2
    fill = (d_out - d_in) / (d_out + d_in)
    return MU0 * turns**2 * d_avg * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def octagon_walk(r, start, stop):
    # points on the octagonal centreline of half-width r, clockwise from arc position start
    # to stop; position 0 is the top centre, the perimeter is 16 r tan(pi/8)
    side = 2 * r * TAN8
    corners = [(side / 2 + k * side, point) for k, point in enumerate(
        [(r * TAN8, r), (r, r * TAN8), (r, -r * TAN8), (r * TAN8, -r),
         (-r * TAN8, -r), (-r, -r * TAN8), (-r, r * TAN8), (-r * TAN8, r)])]
    perimeter = 8 * side
    while stop <= start:
        stop += perimeter
    points = [at(r, start)]
    for lap in (0, perimeter):
        for position, point in corners:
            if start < position + lap < stop:
                points.append(point)
    points.append(at(r, stop))
    return points


def at(r, position):
    # a crossing below the least d lands past the flat's end; it is kept on the flat's line
    side = 2 * r * TAN8
    position %= 8 * side
    if position <= side:
        return (position, r)
    if position >= 7 * side:
        return (position - 8 * side, r)
    if abs(position - 4 * side) <= side:
        return (4 * side - position, -r)
    raise ProbeError("a crossing or lead falls off the top and bottom flats")


def centerline(w, s, d, turns):
    """Centreline of the spiral from lead LA to lead LB, in metres, through every crossing."""
    pitch = w + s
    radius = [d / 2 + w / 2 + k * pitch for k in range(turns)]
    perimeter = [16 * r * TAN8 for r in radius]
    lead = s / 2 + w / 2

    def top(k, x):
        return x % perimeter[k]

    def bottom(k, x):
        return perimeter[k] / 2 - x

    def inner_exit(j):
        return top(j, -pitch / 2) if crossing_side(j, turns) > 0 else bottom(j, pitch / 2)

    def inner_entry(j):
        return top(j, pitch / 2) if crossing_side(j, turns) > 0 else bottom(j, -pitch / 2)

    def outer_exit(j):
        return top(j + 1, -pitch / 2) if crossing_side(j, turns) > 0 else bottom(j + 1, pitch / 2)

    def outer_entry(j):
        return top(j + 1, pitch / 2) if crossing_side(j, turns) > 0 else bottom(j + 1, -pitch / 2)

    legs = []
    for k in range(turns - 1, -1, -1):
        start = bottom(k, -lead) if k == turns - 1 else inner_entry(k)
        stop = outer_exit(k - 1) if k > 0 else (inner_exit(0) if turns > 1 else bottom(0, lead))
        legs.append((k, start, stop))
    for k in range(1, turns):
        stop = bottom(k, lead) if k == turns - 1 else inner_exit(k)
        legs.append((k, outer_entry(k - 1), stop))
    points = []
    for k, start, stop in legs:
        points += octagon_walk(radius[k], start, stop)
    return [(x * 1e-6, y * 1e-6) for x, y in points]


def bar_self_h(length, width, thick):
    # partial self inductance of a straight bar (Grover; Greenhouse's self term)
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / (width + thick)) + 0.5
                                            + (width + thick) / (3 * length))


def segment_potential(point, start, end):
    # integral of dl / |point - l| along the filament from start to end
    ux, uy = end[0] - start[0], end[1] - start[1]
    length = math.hypot(ux, uy)
    ux, uy = ux / length, uy / length
    near = (start[0] - point[0]) * ux + (start[1] - point[1]) * uy
    far = near + length
    height = abs((start[0] - point[0]) * uy - (start[1] - point[1]) * ux)
    if height > 1e-15:
        return math.asinh(far / height) - math.asinh(near / height)
    if near * far <= 0:
        raise ProbeError("two filaments of the centreline overlap")
    return math.log(abs(far) / abs(near)) * (1 if near > 0 else -1)


def filament_mutual_h(first, second):
    (a, b), (c, e) = first, second
    length = math.dist(a, b)
    u = ((b[0] - a[0]) / length, (b[1] - a[1]) / length)
    v_length = math.dist(c, e)
    v = ((e[0] - c[0]) / v_length, (e[1] - c[1]) / v_length)
    dot = u[0] * v[0] + u[1] * v[1]
    if abs(dot) < 1e-12:
        return 0.0
    value, _ = integrate.quad(
        lambda along: segment_potential((a[0] + along * u[0], a[1] + along * u[1]), c, e),
        0.0, length, limit=200)
    return MU0 / (4 * math.pi) * dot * value


def partial_sum_h(points, width, thick):
    """Greenhouse-style sum over the centreline's straight pieces: bar self terms plus the
    Neumann mutual of every other pair, signed by the current's direction."""
    segments = [(p, q) for p, q in zip(points, points[1:]) if math.dist(p, q) > 1e-12]
    total = sum(bar_self_h(math.dist(p, q), width, thick) for p, q in segments)
    for i in range(len(segments)):
        for k in range(i + 1, len(segments)):
            total += 2 * filament_mutual_h(segments[i], segments[k])
    return total


# ---- RESISTANCE ----
def skin_depth_m(ohm_sq, thick_m, f_hz):
    resistivity = ohm_sq * thick_m
    return math.sqrt(resistivity / (math.pi * f_hz * MU0))


def skin_factor(width_m, thick_m, depth_m):
    # current in a shell one skin depth deep round the whole cross-section
    if width_m <= 2 * depth_m or thick_m <= 2 * depth_m:
        return 1.0
    shell = width_m * thick_m - (width_m - 2 * depth_m) * (thick_m - 2 * depth_m)
    return width_m * thick_m / shell


def squares(spiral):
    """Squares of TopMetal2 and TopMetal1 from the drawn areas, each landing's overlap split
    half to each metal, the lead stubs left out."""
    w2 = spiral.w_nm**2
    tm2 = spiral.shapes["TopMetal2"] - spiral.leads
    tm1 = spiral.shapes["TopMetal1"]
    overlap = (tm2 & tm1).area()
    return (tm2.area() - overlap / 2) / w2, (tm1.area() - overlap / 2) / w2


def series_r(spiral, f_hz):
    tm2_sq, tm1_sq = squares(spiral)
    w_m = spiral.w_nm * 1e-9
    vias = sum(TV2_OHM / landing.vias for landing in spiral.landings)
    dc = TM2_OHM_SQ * tm2_sq + TM1_OHM_SQ * tm1_sq + vias
    k2 = skin_factor(w_m, TM2_THICK_M, skin_depth_m(TM2_OHM_SQ, TM2_THICK_M, f_hz))
    k1 = skin_factor(w_m, TM1_THICK_M, skin_depth_m(TM1_OHM_SQ, TM1_THICK_M, f_hz))
    ac = TM2_OHM_SQ * tm2_sq * k2 + TM1_OHM_SQ * tm1_sq * k1 + vias
    return {"dc_ohm": dc, "ac_ohm": ac, "via_ohm": vias, "tm2_sq": tm2_sq, "tm1_sq": tm1_sq}


def figures(spiral, f_hz=F0_HZ):
    w, s, d = spiral.w, spiral.s, spiral.d
    sheet = current_sheet_h(w * 1e-6, s * 1e-6, d * 1e-6, spiral.turns)
    summed = partial_sum_h(centerline(w, s, d, spiral.turns), w * 1e-6, TM2_THICK_M)
    resistance = series_r(spiral, f_hz)
    return {"l_sheet_nh": sheet * 1e9, "l_sum_nh": summed * 1e9, **resistance,
            "q": 2 * math.pi * f_hz * summed / resistance["ac_ohm"]}


# ---- PROBE ----
# The kit PCell's floor first, then down to the least d our crossing allows, one 10 nm step
# past it and DR-13's 7 um; w or s below the TopMetal2 rules last.
GEOMETRIES = [
    (2.0, 2.0, 15.48, 3),
    (2.0, 2.0, 10.0, 3),
    (2.0, 2.0, 8.0, 3),
    (2.0, 2.0, 7.65, 3),
    (2.0, 2.0, 7.64, 3),
    (2.0, 2.0, 7.0, 3),
    (1.9, 2.0, 7.65, 3),
    (2.0, 1.9, 7.65, 3),
]


def folder_name(w, s, d, turns):
    return "_".join(f"{key}{value:.2f}".replace(".", "p") for key, value in
                    (("w", w), ("s", s), ("d", d))) + f"_n{turns}"


def read_matches(spiral, lvs):
    if "unread" in lvs:
        return False
    return (lvs["nr_r"] == spiral.turns
            and all(abs(lvs[key] - value) <= READ_TOLERANCE_UM + 1e-9
                    for key, value in (("w", spiral.w), ("s", spiral.s), ("d", spiral.d))))


def probe_one(w, s, d, turns, out):
    folder = Path(out) / folder_name(w, s, d, turns)
    folder.mkdir(parents=True, exist_ok=True)
    row = {"w": w, "s": s, "d": d, "turns": turns, "folder": folder}
    try:
        spiral = draw(w, s, d, turns)
    except ProbeError as error:
        row["drawn"] = str(error)
        return row
    write_gds(spiral, folder)
    write_netlist(spiral, folder)
    row.update(figures(spiral))
    row["landings"] = spiral.landings
    row["drc"] = run_drc(folder)
    row["lvs"] = run_lvs(folder)
    row["passed"] = (not row["drc"]["violations"] and row["lvs"]["match"]
                     and read_matches(spiral, row["lvs"]))
    return row


def verdict_drc(row):
    if "drc" not in row:
        return "not drawn"
    violations = row["drc"]["violations"]
    if not violations:
        return "clean"
    return "fails " + ", ".join(f"{rule} ({count})" for rule, count in sorted(violations.items()))


def verdict_lvs(row):
    if "lvs" not in row:
        return "not drawn"
    lvs = row["lvs"]
    if "unread" in lvs:
        return "no inductor read"
    return "match" if lvs["match"] else "mismatch"


def table(rows):
    lines = ["| w | s | d | nr_r | read w | read s | read d | read nr_r | DRC | LVS | "
             "L sheet (nH) | L sum (nH) | R dc (ohm) | R 20.6 GHz (ohm) | Q 20.6 GHz (L sum) |",
             "|" + "---|" * 15]
    for row in rows:
        drawn = f"| {row['w']:g} | {row['s']:g} | {row['d']:g} | {row['turns']} |"
        if "drawn" in row:
            lines.append(drawn + f" - | - | - | - | not drawn: {row['drawn']} |"
                         " - | - | - | - | - | - |")
            continue
        lvs = row["lvs"]
        read = (" - | - | - | - |" if "unread" in lvs else
                f" {lvs['w']:g} | {lvs['s']:g} | {lvs['d']:g} | {lvs['nr_r']} |")
        lines.append(drawn + read + f" {verdict_drc(row)} | {verdict_lvs(row)} | "
                     f"{row['l_sheet_nh']:.3f} | {row['l_sum_nh']:.3f} | {row['dc_ohm']:.2f} | "
                     f"{row['ac_ohm']:.2f} | {row['q']:.1f} |")
    return "\n".join(lines)


def least(rows):
    passed = [row for row in rows if row.get("passed") and row["turns"] == 3]
    if not passed:
        return None
    return min(passed, key=lambda row: (row["l_sheet_nh"], row["d"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Three-turn degeneration spiral probe (DR-13)")
    parser.add_argument("--out", default=str(ROOT / "build" / "spiral_probe"))
    parser.add_argument("--geometry", nargs=4, type=float, action="append",
                        metavar=("W", "S", "D", "TURNS"), help="one geometry in um; repeatable")
    parser.add_argument("--density", action="store_true",
                        help="also run the kit's density rules on the least geometry")
    args = parser.parse_args(argv)
    geometries = GEOMETRIES
    if args.geometry:
        geometries = []
        for w, s, d, turns in args.geometry:
            if turns != int(turns):
                parser.error(f"turns must be whole, not {turns:g}")
            geometries.append((w, s, d, int(turns)))

    rows = []
    try:
        for geometry in geometries:
            row = probe_one(*geometry, args.out)
            rows.append(row)
            print(f"{row['folder'].name}: DRC {verdict_drc(row)}, LVS {verdict_lvs(row)}",
                  flush=True)
    except ProbeError as error:
        print(f"spiral_probe: {error}", file=sys.stderr)
        return 2

    report = [table(rows), ""]
    chosen = least(rows)
    if chosen is None:
        report.append("no three-turn geometry is DRC clean and read as drawn")
    else:
        report.append(f"least three-turn Ls: w={chosen['w']:g} s={chosen['s']:g} "
                      f"d={chosen['d']:g} um, L {chosen['l_sheet_nh']:.3f} nH (sheet) "
                      f"{chosen['l_sum_nh']:.3f} nH (sum), R {chosen['ac_ohm']:.2f} ohm, "
                      f"Q {chosen['q']:.1f} at 20.6 GHz")
        landings = ", ".join(f"ring {item.ring} {item.site} {item.vias} vias"
                             for item in chosen["landings"])
        report.append(f"landings: {landings}")
        if args.density:
            density = run_drc(chosen["folder"], density=True)
            rules = ", ".join(sorted(density["violations"])) or "none"
            report.append(f"density rules on the lone cell: {rules} ({density['seconds']:.1f} s)")
    report.append("run times: " + ", ".join(
        f"{row['folder'].name} DRC {row['drc']['seconds']:.1f} s LVS {row['lvs']['seconds']:.1f} s"
        for row in rows if "drc" in row))
    text = "\n".join(report) + "\n"
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "summary.md").write_text(text)
    print(text)
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    sys.exit(main())
