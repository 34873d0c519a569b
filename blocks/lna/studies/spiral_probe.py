import argparse
import math
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
from scipy import integrate

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from haven_sizer.layout import spiral as drawing  # noqa: E402
from haven_sizer.layout import spiral_extract as kit  # noqa: E402

# ---- KIT FACTS ----
# Sheet resistance, thickness and via resistance from the kit's parasitic technology file.
TM2_OHM_SQ = 0.011
TM2_THICK_M = 3.0e-6
TM1_OHM_SQ = 0.018
TM1_THICK_M = 2.0e-6
TV2_OHM = 1.1

CELL = "spiral_probe"
READ_TOLERANCE_UM = 0.001  # read back as drawn: one database unit

F0_HZ = 20.6e9
MU0 = 4e-7 * math.pi
OCTAGON_SHEET = (1.07, 2.29, 0.00, 0.19)   # c1..c4 of the current-sheet expression
TAN8 = math.tan(math.pi / 8)


class ProbeError(RuntimeError):
    """The probe can't draw, run or read what it was asked for."""


def write_gds(spiral, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    drawing.write_coil(spiral, ly.create_cell(CELL))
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
def run_lvs(folder):
    return kit.run_lvs(folder, CELL, f"{CELL}.cir")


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
    command = [sys.executable, str(kit.kit_script("drc", "run_drc.py")), f"--path={CELL}.gds",
               f"--run_dir={run_dir}", f"--topcell={CELL}", "--mp=1", "--density_thr=1"]
    command.append("--density_only" if density else "--no_density")
    done, seconds = kit.run_tool(command, folder, f"{run_dir}_run.txt", run_dir)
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
        return top(j, -pitch / 2) if drawing.crossing_side(j, turns) > 0 else bottom(j, pitch / 2)

    def inner_entry(j):
        return top(j, pitch / 2) if drawing.crossing_side(j, turns) > 0 else bottom(j, -pitch / 2)

    def outer_exit(j):
        return top(j + 1, -pitch / 2) if drawing.crossing_side(j, turns) > 0 else bottom(j + 1, pitch / 2)

    def outer_entry(j):
        return top(j + 1, pitch / 2) if drawing.crossing_side(j, turns) > 0 else bottom(j + 1, -pitch / 2)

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
        spiral = drawing.draw(w, s, d, turns)
    except drawing.SpiralError as error:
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
    except (ProbeError, kit.KitRunError) as error:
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
