import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from haven_sizer import block as block_mod  # noqa: E402
from haven_sizer import optimise, runner, sizing, spec, spiral, spiral_scale  # noqa: E402

BLOCK = "lna"
JOBS = 2
# The nominal benches run with every spiral as modelled, the margin benches with every spiral's
# R at the margin factor, so an estimate with its own R is written for each group on its own.
GROUPS = (("nominal", ("sp", "noise"), False), ("margin", ("sp_margin", "noise_margin"), True))
FIGURES = (("noise.nf_f0_db", "max"), ("noise_margin.nf_f0_db", "max"),
           ("sp.s11_band_db", "max"), ("sp_margin.s11_band_db", "max"),
           ("sp.s21_f0_db", "min"), ("sp_margin.s21_f0_db", "min"))
# Ls is chosen by the least margin of the NF and S11 rows, with and without the loss margin
CHOICE_KEYS = FIGURES[:4]
# the spirals at their current-sheet L, as modelled, and at their partial-inductance sum (DR-23)
VIEWS = ("sheet", "sum")
LS_LINE = re.compile(r"^  ls: \{[^}\n]*\}.*$", re.M)
MARGIN_LINE = re.compile(r"set r_margin = ([0-9.]+)")

# The three-turn Ls the block had before this study; every candidate takes its current-sheet L.
REFERENCE = (2.0, 2.0, 7.65, 3)
# TopVia2 counts that the rules admit but the drawing does not place (docs/lna_spirals.md,
# "Ls on its merit"): the reference's via rows run on into the ring's corners, and the two-turn
# landings in as many columns as w holds
CORNER_LANDINGS = (2, 4, 4, 6)
COLUMN_LANDINGS = {4.0: (8, 12), 5.0: (8, 14), 6.0: (12, 21)}


class StudyError(RuntimeError):
    """A candidate that was not measured, or a figure the table can't give."""


@dataclass(frozen=True)
class Candidate:
    name: str
    w_um: float
    s_um: float
    nr_r: int
    vias: tuple = None      # an estimate: the model with these TopVia2 counts on its landings


CANDIDATES = (
    Candidate("t3-w2", 2.0, 2.0, 3),
    Candidate("t3-w2-corner-vias", 2.0, 2.0, 3, CORNER_LANDINGS),
    Candidate("t2-w2", 2.0, 2.0, 2),
    Candidate("t2-w3", 3.0, 2.0, 2),
    Candidate("t2-w4", 4.0, 2.0, 2),
    Candidate("t2-w4-columns", 4.0, 2.0, 2, COLUMN_LANDINGS[4.0]),
    Candidate("t2-w5", 5.0, 2.0, 2),
    Candidate("t2-w5-columns", 5.0, 2.0, 2, COLUMN_LANDINGS[5.0]),
    Candidate("t2-w6", 6.0, 2.0, 2),
    Candidate("t2-w6-columns", 6.0, 2.0, 2, COLUMN_LANDINGS[6.0]),
    Candidate("t1-w2", 2.0, 2.0, 1),
    Candidate("t1-w4", 4.0, 2.0, 1),
    Candidate("t1-w6", 6.0, 2.0, 1),
    Candidate("t1-w8", 8.0, 2.0, 1),
    Candidate("t1-w10", 10.0, 2.0, 1),
    Candidate("t1-w12", 12.0, 2.0, 1),
)


# ---- GEOMETRY ----

def target_h():
    return spiral.sheet_inductance_h(spiral.Geometry(*REFERENCE))


def inductor_of(candidate):
    d_um = spiral.solve_d(target_h(), candidate.w_um, candidate.s_um, candidate.nr_r)
    return {"w_um": candidate.w_um, "s_um": candidate.s_um, "d_um": d_um, "nr_r": candidate.nr_r}


def via_ohm(vias):
    if not vias or any(isinstance(count, bool) or not isinstance(count, int) or count < 1
                       for count in vias):
        raise StudyError(f"TopVia2 counts {vias!r}: each landing needs a whole number of at least 1")
    return sum(spiral.TV2_OHM / count for count in vias)


def estimate_scale(candidate, f0_hz):
    """R with the candidate's TopVia2 counts over the model's R; 1 for a drawn candidate."""
    if candidate.vias is None:
        return 1.0
    g = spiral.of_sizing(inductor_of(candidate))
    drawn = spiral.resistance(g, f0_hz)
    if len(candidate.vias) != len(spiral.landings_of(g.w_um, g.s_um, g.d_um, g.nr_r)):
        raise StudyError(f"{candidate.name}: {len(candidate.vias)} TopVia2 counts for "
                         f"{2 * (g.nr_r - 1)} landings")
    return (drawn.ohm - drawn.via_ohm + via_ohm(candidate.vias)) / drawn.ohm


def spiral_figures(candidate, f0_hz):
    inductor = inductor_of(candidate)
    found = spiral.figures(inductor, f0_hz)
    if candidate.vias is not None:
        scale = estimate_scale(candidate, f0_hz)
        g = spiral.of_sizing(inductor)
        estimate = spiral.model(g, f0_hz, r_scale=scale)
        found.update(r_ohm=estimate.r_ohm, r_via_ohm=via_ohm(candidate.vias), q=estimate.q(),
                     vias=list(candidate.vias))
    return found


# ---- TREE COPY ----

def tree_copy(root, folder, inductor):
    """blocks/ and signoff/ of root in folder, with the sizing's Ls set to inductor."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("blocks", "signoff"):
        shutil.copytree(Path(root) / part, folder / part)
    path = folder / "blocks" / BLOCK / "sizing.yaml"
    text = path.read_text()
    line = (f"  ls: {{w_um: {inductor['w_um']:g}, s_um: {inductor['s_um']:g}, "
            f"d_um: {inductor['d_um']:g}, nr_r: {inductor['nr_r']}}}    # ls_candidates")
    text, count = LS_LINE.subn(line, text)
    if count != 1:
        raise StudyError(f"{path}: {count} lines of inductors.ls, expected one")
    path.write_text(text)
    sizing.load(path)
    return folder


# ---- CELL TEXT ----

def margin_factor(root):
    path = Path(root) / "blocks" / BLOCK / "templates" / "lna_bench.jinja"
    found = MARGIN_LINE.findall(path.read_text())
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} settings of r_margin, expected one")
    return float(found[0])


def elements(model):
    """inductor2's series L and R and its oxide C split at both ports, as plain elements, which
    the margin benches' alterparam leaves alone."""
    return [f"L1 LA N1 {model.l_h:.9g}", f"R1 N1 LB {model.r_ohm:.9g}",
            f"C1 LA SUB {model.c_f / 2:.9g}", f"C2 LB SUB {model.c_f / 2:.9g}"]


def replace_spiral(text, cell, lines):
    """The cell text with the one inductor2 instance of subcircuit cell replaced by lines."""
    out, inside, present, replaced = [], False, False, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            present = present or inside
        elif head == ".ends":
            inside = False
        elif inside and "inductor2" in [word.lower() for word in words]:
            out += lines
            replaced += 1
            continue
        out.append(line)
    if present and replaced != 1:
        raise StudyError(f"{cell}: {replaced} inductor2 instances, expected one")
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def cell_filter(candidate, sized, f0_hz, spiral_l, r_scale):
    """The rewrite of each rendered cell for a candidate, or None for none."""
    if spiral_l not in VIEWS:
        raise StudyError(f"spiral L {spiral_l!r}: {' or '.join(VIEWS)}")
    ratios = spiral_scale.sum_ratios(sized, BLOCK) if spiral_l == "sum" else {}
    if candidate.vias is None:
        if not ratios:
            return None
        return lambda text: spiral_scale.scale_spirals(text, ratios)

    cell = f"{BLOCK}_ls"
    g = spiral.of_sizing(sized["inductors"]["ls"])
    model = spiral.model(g, f0_hz, r_scale=estimate_scale(candidate, f0_hz) * r_scale,
                         l_scale=ratios.pop(cell, 1.0))
    lines = elements(model)

    def rewrite(text):
        text = spiral_scale.scale_spirals(text, ratios) if ratios else text
        return replace_spiral(text, cell, lines)
    return rewrite


# ---- RUNS ----

def points(root):
    table = spec.load_config(Path(root) / "signoff" / f"{BLOCK}.toml", root)
    return optimise.points_of(table, optimise.rows_of(table, block_mod.load(root, BLOCK).scales))


def run_candidate(root, candidate, out, parasitics, spiral_l, f0_hz, progress=print):
    """The candidate's figures at every point of the block's rows: {point: {figure: value}}."""
    here = Path(out) / f"{candidate.name}_{spiral_l}"
    tree = tree_copy(root, here / "tree", inductor_of(candidate))
    sized = sizing.load(tree / "blocks" / BLOCK / "sizing.yaml")
    where = points(tree)
    factor = margin_factor(tree)
    found = {point: {} for point in where}
    for group, benches, margin in GROUPS:
        rewrite = cell_filter(candidate, sized, f0_hz, spiral_l, factor if margin else 1.0)
        result = runner.evaluate(tree, BLOCK, [{}], where, list(benches), JOBS, here / group,
                                 parasitics, rewrite)[0]
        if isinstance(result, runner.CandidateFailed):
            raise StudyError(f"{group} benches: {result.reason}")
        for point, figures in result.items():
            found[point].update(figures)
    progress(f"{candidate.name} ({spiral_l} L): {len(where)} points")
    return found


# ---- TABLE ----

def worst(found, key, side):
    """(value, point) of the worst value of key over the points: the highest for side max, the
    least for side min, the first of equals."""
    if side not in ("max", "min"):
        raise StudyError(f"side {side!r}: max or min")
    if not found:
        raise StudyError(f"{key}: no points")
    best = None
    for point, figures in found.items():
        if not isinstance(figures, dict) or key not in figures:
            raise StudyError(f"{key} missing at {point[0]} {point[1]:g} C")
        value = figures[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise StudyError(f"{key} = {value!r} at {point[0]} {point[1]:g} C is not a finite "
                             f"number")
        worse = best is None or (value > best[0] if side == "max" else value < best[0])
        if worse:
            best = (float(value), point)
    return best


def choice_rows(root):
    """The block's binding rows of the figures Ls is chosen by, one for each."""
    table = spec.load_config(Path(root) / "signoff" / f"{BLOCK}.toml", root)
    scales = block_mod.load(root, BLOCK).scales
    rows = [row for row in optimise.rows_of(table, scales) if (row.key, "max") in CHOICE_KEYS]
    keys = sorted(row.key for row in rows)
    if keys != sorted(key for key, _ in CHOICE_KEYS):
        raise StudyError(f"rows of {', '.join(keys)}: expected one row for each of "
                         f"{', '.join(key for key, _ in CHOICE_KEYS)}")
    return rows


def least_margin(found, rows):
    """(margin, row name) of the row with the least normalised margin at its worst point, the
    first of equals."""
    least = None
    for row in rows:
        side = row.limits[0][0]
        value, _ = worst(found, row.key, side)
        margin = row.margin(value)
        if least is None or margin < least[0]:
            least = (margin, row.name)
    if least is None:
        raise StudyError("no rows to take a margin of")
    return least


def choose(views, rows):
    """(name, least margin) of the candidate whose least margin over every view is the
    greatest, the first of equals. views: {view: [(name, figures by point, or the reason the
    candidate was not measured)]}, every view holding the same candidates in the same order. A
    candidate not measured in a view is not chosen."""
    if not views:
        raise StudyError("no views to choose in")
    names = None
    least = {}
    for view, results in views.items():
        order = [name for name, _ in results]
        if names is None:
            names = order
        elif order != names:
            raise StudyError(f"view {view}: candidates {order}, expected {names}")
        for name, found in results:
            if isinstance(found, str):
                least[name] = None
            elif name not in least:
                least[name] = least_margin(found, rows)[0]
            elif least[name] is not None:
                least[name] = min(least[name], least_margin(found, rows)[0])
    best = None
    for name in names:
        if least[name] is not None and (best is None or least[name] > best[1]):
            best = (name, least[name])
    if best is None:
        raise StudyError("no candidate was measured in every view")
    return best


def at_text(point):
    return f"{point[0]} {point[1]:g} C"


def spiral_table(candidates, f0_hz):
    lines = ["| candidate | turns | w, s, d (um) | outer (um) | L sheet (nH) | L sum (nH) | "
             "R f0 (ohm) | of it TopVia2 (ohm) | TopVia2 per landing | C (fF) | Q f0 |",
             "|" + "---|" * 11]
    for candidate in candidates:
        f = spiral_figures(candidate, f0_hz)
        vias = ", ".join(str(count) for count in f["vias"]) or "-"
        lines.append(f"| {candidate.name} | {f['nr_r']} | {f['w_um']:g}, {f['s_um']:g}, "
                     f"{f['d_um']:g} | {f['d_out_um']:.2f} | {f['l_nh']:.4f} | "
                     f"{f['l_sum_nh']:.4f} | {f['r_ohm']:.3f} | {f['r_via_ohm']:.3f} | {vias} | "
                     f"{f['c_ff']:.2f} | {f['q']:.2f} |")
    return "\n".join(lines)


def rows_table(results, rows):
    """results: [(candidate name, {point: {figure: value}})]."""
    heads = {"noise.nf_f0_db": "NF noise (dB)", "noise_margin.nf_f0_db": "NF noise_margin (dB)",
             "sp.s11_band_db": "S11 sp (dB)", "sp_margin.s11_band_db": "S11 sp_margin (dB)",
             "sp.s21_f0_db": "S21 sp (dB)", "sp_margin.s21_f0_db": "S21 sp_margin (dB)"}
    lines = ["| candidate | " + " | ".join(heads[key] for key, _ in FIGURES)
             + " | least NF and S11 margin |", "|" + "---|" * (len(FIGURES) + 2)]
    for name, found in results:
        if isinstance(found, str):
            reason = found.replace("|", "/")
            lines.append(f"| {name} | not measured: {reason} |" + " |" * len(FIGURES))
            continue
        cells = []
        for key, side in FIGURES:
            value, point = worst(found, key, side)
            cells.append(f"{value:.3f}, {at_text(point)}")
        margin, row = least_margin(found, rows)
        cells.append(f"{margin:+.4f}, {row}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write(path, command, candidates, views, rows, f0_hz, parasitics):
    parts = [f"<!-- Generated by {command}; do not edit. -->",
             f"Ls candidates at the current-sheet L of {target_h() * 1e9:.4f} nH, with "
             f"{parasitics}, at every corner and temperature of the rows.", "",
             spiral_table(candidates, f0_hz)]
    missed = [f"{name} ({view} L)" for view, results in views.items()
              for name, found in results if isinstance(found, str)]
    for view, results in views.items():
        parts += ["", f"Every spiral at its {view} L, worst value over the points (NF and S11 the "
                      f"highest, S21 the least):", "", rows_table(results, rows)]
    name, margin = choose(views, rows)
    parts += ["", "The margin is the rows' own, (limit - value) / |limit|, of "
              + ", ".join(row.name for row in rows) + ".",
              f"Greatest least margin over the {' and '.join(views)} L: {name}, {margin:+.4f}."]
    if missed:
        parts.append(f"Not measured, so not chosen: {', '.join(missed)}.")
    text = "\n".join(parts) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ls candidates at one L through the batch runner")
    parser.add_argument("--out", default="build/ls_candidates")
    parser.add_argument("--budget", default="blocks/lna/layout_budget.yaml")
    parser.add_argument("--spiral-l", choices=VIEWS, action="append",
                        help="the spirals' L, sheet or sum; both when not given")
    parser.add_argument("--only", default="", help="candidate names, comma separated")
    args = parser.parse_args(argv)

    chosen = CANDIDATES
    if args.only:
        names = [name.strip() for name in args.only.split(",") if name.strip()]
        known = {candidate.name: candidate for candidate in CANDIDATES}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise SystemExit(f"ls_candidates: no candidate {', '.join(unknown)}")
        chosen = tuple(known[name] for name in names)

    out = Path(args.out)
    parasitics = Path(args.budget).resolve()
    f0_hz = spec.load(ROOT / "signoff" / f"{BLOCK}.limits.toml").frequency_hz("s21_f0")
    try:
        views = {}
        for view in args.spiral_l or VIEWS:
            views[view] = []
            for candidate in chosen:
                try:
                    found = run_candidate(ROOT, candidate, out / "runs", parasitics, view, f0_hz)
                except StudyError as exc:
                    print(f"{candidate.name} ({view} L) not measured: {exc}")
                    found = str(exc)
                views[view].append((candidate.name, found))
        text, missed = write(out / "candidates.md",
                             "blocks/lna/studies/ls_candidates.py (make ls-candidates)", chosen,
                             views, choice_rows(ROOT), f0_hz, args.budget)
    except (StudyError, spiral.SpiralError, runner.RunnerError, ValueError) as exc:
        raise SystemExit(f"ls_candidates: {exc}")
    print(text)
    # the choice is made among the candidates measured, so one not measured fails the run
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
