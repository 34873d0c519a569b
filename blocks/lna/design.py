import copy
import importlib.util
import math
import sys
from pathlib import Path

from haven_sizer import equations as eq
from haven_sizer import kit, netlist, ngspice, report, sizing, spec

# (Q1 collector current in mA, emitters Nx)
CANDIDATES = ((1.0, 2), (1.0, 4), (1.5, 2), (1.5, 4), (1.5, 6), (2.0, 4), (3.0, 4), (3.0, 6))
WYE_Q_DRAIN_SIDE = 1.0    # the least that still steps up
HAND_PASSES = 20
HAND_TOLERANCE_OHM = 1e-9
SEARCH_PASSES = 12        # zin_device runs per candidate
MATCH_TOLERANCE_OHM = 0.05
GRID_TOLERANCE_OHM = 0.5  # Re(Zin) off the port at the better of two neighbouring grid sides
CEX_GRID_UM = 0.01
CEX_SIDE_MIN_UM = kit.DEVICE_PARAMETERS["cap_cmim"]["w_um"][1]
CEX_SIDE_MAX_UM = 30.0    # 1.35 pF
FIRST_STEP = 1.25         # side ratio of the search's second run
S11_LIMIT_DB = -15.0
OP_FIGURES = ("ic_q1_ma", "vce_q1_v", "q1_gm_s", "q1_beta", "q1_cpi_f", "q1_cmu_f",
              "q1_rbx_ohm", "m2_cgd_f", "m2_cdb_f", "drain_c_f", "drain_g_s")
ZIN_FIGURES = ("ic_q1_ma", "zb_real_ohm", "zb_imag_ohm", "zcin_real_ohm", "zcin_imag_ohm",
               "zin_real_ohm", "zin_imag_ohm")
SP_FIGURES = ("ic_q1_ma", "s11_real", "s11_imag", "s11_db", "nf_sp_db", "nfmin_sp_db",
              "sopt_real", "sopt_imag", "rn_sp_ohm", "circuit_temp_c")


class MatchError(eq.EquationError):
    """The hand match of a candidate point could not be found or does not hold."""


def point_name(ic_ma, nx):
    return f"Ic {ic_ma:g} mA, Nx {nx}"


def point_dir(ic_ma, nx):
    return f"ic{ic_ma:g}_nx{nx}"


def _figure(row, key, name=None):
    if not isinstance(row, dict):
        raise MatchError(f"{name or 'candidate'}: {row!r} is no table of figures")
    name = name or row.get("name", "candidate")
    if key not in row:
        raise MatchError(f"{name}: has no {key}")
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MatchError(f"{name}: {key} = {value!r} is not a finite number")
    return value


# ---- HAND START ----

def hand_start(f0, op, l_s, q_lg, q_ls, c_in, r_source, passes=HAND_PASSES):
    """Ct and Lg of equation 4 for a fixed Ls, with the series loss of Lg and Ls and with Cin
    in the loop, by a fixed point on Lg's loss. Cin takes part in the resonance, so Lg may be
    shorter than solve_match allows."""
    gm, r_b = op["q1_gm_s"], op["q1_rbx_ohm"]
    w = eq.omega(f0)
    r_ls = w * l_s / q_ls
    r_lg = 0.0
    for _ in range(passes):
        r_left = r_source - r_b - r_lg - r_ls
        if r_left <= 0:
            raise eq.EquationError(f"rb + Lg's and Ls's loss = {r_source - r_left:.4g} ohm "
                                   f"leave nothing of {r_source} ohm for Ls to make")
        c_t = gm * l_s / r_left
        l_g = eq.l_for_f0(c_t, f0) + eq.l_for_f0(c_in, f0) - l_s
        if l_g < 0:
            raise eq.NoMatchError(f"Ls = {l_s:.4g} H alone resonates Ct = {c_t:.4g} F and Cin "
                                  f"= {c_in:.4g} F below {f0:.4g} Hz: no Lg >= 0 matches")
        r_lg_new = w * l_g / q_lg
        change = abs(r_lg_new - r_lg)
        r_lg = r_lg_new
        if change < HAND_TOLERANCE_OHM:
            zin = (eq.zin_degenerated(f0, gm, c_t, l_s, l_g, r_b + r_lg + r_ls)
                   + 1.0 / (1j * w * c_in))
            return {"c_t": c_t, "c_ex": c_t - op["q1_cpi_f"], "l_g": l_g, "r_lg": r_lg,
                    "r_ls": r_ls, "zin": zin}
    raise eq.EquationError(f"hand start: Lg's loss still moved {change:.3g} ohm in pass {passes}")


# ---- MATCH ON THE DEVICE ----

def match_from_device(figures, f0, q_lg, r_source, name):
    """(Lg, residual): the Lg that cancels the reactance of Cin and of the base node, and
    Re(Zin) - r_source with Lg's own loss counted."""
    w = eq.omega(f0)
    z_base = complex(_figure(figures, "zb_real_ohm", name), _figure(figures, "zb_imag_ohm", name))
    z_cin = complex(_figure(figures, "zcin_real_ohm", name),
                    _figure(figures, "zcin_imag_ohm", name))
    l_g = -(z_cin.imag + z_base.imag) / w
    if not l_g > 0:
        raise MatchError(f"{name}: base node {z_base.real:.4g} {z_base.imag:+.4g}j ohm with Cin "
                         f"{z_cin.imag:+.4g}j ohm is inductive, no Lg > 0 cancels it")
    return l_g, z_cin.real + w * l_g / q_lg + z_base.real - r_source


def snap_side(side):
    side = min(max(side, CEX_SIDE_MIN_UM), CEX_SIDE_MAX_UM)
    return round(round(side / CEX_GRID_UM) * CEX_GRID_UM, 6)


def search_cex(start_side, evaluate, name, passes=SEARCH_PASSES,
               tolerance=MATCH_TOLERANCE_OHM):
    """Cex side on the grid where evaluate(side) -> (l_g, residual, figures) gives a residual of
    at most tolerance, or the better of two neighbouring grid sides around the root. More Cex
    lowers Re(Zin). Secant steps, bisection once bracketed; one run of evaluate per pass."""
    tried = {}

    def probe(side):
        if len(tried) >= passes:
            best = min(tried, key=lambda s: abs(tried[s][1]))
            raise MatchError(f"{name}: Re(Zin) still {tried[best][1]:+.3g} ohm from the port "
                             f"after {passes} passes (Cex side {best:g} um)")
        tried[side] = evaluate(side)
        residual = tried[side][1]
        if isinstance(residual, bool) or not isinstance(residual, (int, float)) \
                or not math.isfinite(residual):
            raise MatchError(f"{name}: Re(Zin) - port = {residual!r} at Cex side {side:g} um")
        return residual

    def done(side):
        l_g, residual, figures = tried[side]
        return {"side_um": side, "l_g": l_g, "residual": residual, "figures": figures,
                "passes": len(tried)}

    x0 = snap_side(start_side)
    r0 = probe(x0)
    if abs(r0) <= tolerance:
        return done(x0)
    x1 = snap_side(x0 * FIRST_STEP if r0 > 0 else x0 / FIRST_STEP)
    while True:
        if x1 in tried:
            raise MatchError(f"{name}: the search stalled at Cex side {x1:g} um (sides "
                             f"{CEX_SIDE_MIN_UM:g} to {CEX_SIDE_MAX_UM:g} um), Re(Zin) - port "
                             f"{tried[x1][1]:+.3g} ohm")
        r1 = probe(x1)
        if abs(r1) <= tolerance:
            return done(x1)
        low = max((s for s in tried if tried[s][1] > 0), default=None)
        high = min((s for s in tried if tried[s][1] < 0), default=None)
        if low is not None and high is not None:
            if high - low <= CEX_GRID_UM * 1.5:
                best = min((low, high), key=lambda s: abs(tried[s][1]))
                if abs(tried[best][1]) > GRID_TOLERANCE_OHM:
                    raise MatchError(f"{name}: Re(Zin) jumps from {tried[low][1]:+.3g} to "
                                     f"{tried[high][1]:+.3g} ohm between Cex sides {low:g} "
                                     f"and {high:g} um")
                return done(best)
            r_low, r_high = tried[low][1], tried[high][1]
            x2 = snap_side(low + (high - low) * r_low / (r_low - r_high))
            if not low < x2 < high or x2 in tried:
                x2 = snap_side((low + high) / 2)
        else:
            slope = (r1 - r0) / (x1 - x0)
            x2 = x1 - r1 / slope if slope < 0 else x1 * (FIRST_STEP if r1 > 0 else 1 / FIRST_STEP)
            x2 = snap_side(min(max(x2, x1 / 2), x1 * 2))
        x0, r0, x1 = x1, r1, x2


# ---- DECKS ----

def render_deck(block, template, context, run_dir, parasitics=None, **values):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    env = netlist.environment(Path(block) / "hand", parasitics)
    deck = run_dir / template[: -len(".j2")]
    deck.write_text(env.get_template(template).render(**context, **values))
    return deck


def run_hand_deck(block, template, context, run_dir, wanted, parasitics=None, **values):
    deck = render_deck(block, template, context, run_dir, parasitics, **values)
    return ngspice.run_deck(deck, run_dir, wanted)


def candidate_context(sized, table, ic_ma, nx):
    context = copy.deepcopy(sized)
    context["design"]["ic_q1_ma"] = ic_ma
    context["devices"]["q1"]["nx"] = nx
    context["spec"] = table
    return context


def nf_at_t0(nf_db, t_kelvin):
    """A noise figure referred to a source at t_kelvin, referred to 290 K instead."""
    factor = eq.factor_from_nf(nf_db)
    return eq.nf_db(1.0 + (factor - 1.0) * t_kelvin / eq.T0_KELVIN)


def device_match(block, sized, table, ic_ma, nx, run_dir, parasitics=None, r_match=None):
    """Cex and Lg of a candidate point on the kit's device: the hand start, then the Cex side on
    its grid where Re(Zin) meets r_match (the port's resistance when None) with Lg cancelling the
    reactance. The parasitic
    file's leads and node capacitances of the input (LG, LS, BASE, EMIT, RFIN), when given,
    are in the device's deck and Ls's lead in the hand start. Returns (found, start, q1_op,
    runs), found as search_cex gives it with the hand start's side."""
    name = point_name(ic_ma, nx)
    f0 = table.frequency_hz("s21_f0")
    r_source = table.port_ohm("s21_f0") if r_match is None else r_match
    context = candidate_context(sized, table, ic_ma, nx)
    inductors = sized["inductors"]
    l_s = inductors["ls"]["l_nh"] * 1e-9
    if parasitics:
        l_s += (parasitics["lead_ph"].get("LS", 0.0)
                + parasitics["lead_ph"].get("GROUND", 0.0)) * 1e-12
    q_lg, q_ls = inductors["lg"]["q"], inductors["ls"]["q"]
    cin = sized["devices"]["cin"]
    c_in = kit.cmim_capacitance(cin["w_um"], cin["l_um"])
    run_dir = Path(run_dir)

    op = run_hand_deck(block, "q1_op.sp.j2", context, run_dir / "q1_op", OP_FIGURES)
    try:
        start = hand_start(f0, op, l_s, q_lg, q_ls, c_in, r_source)
    except eq.EquationError as exc:
        raise MatchError(f"{name}: {exc}") from exc
    start_side = kit.cmim_side_um(max(start["c_ex"], kit.cmim_capacitance(
        CEX_SIDE_MIN_UM, CEX_SIDE_MIN_UM)), CEX_GRID_UM)

    runs = []

    def evaluate(side):
        # the first run carries the hand Lg, so its Zin is the equations' match on the device
        l_g = start["l_g"] if not runs else runs[-1][0]
        figures = run_hand_deck(block, "zin_device.sp.j2", context,
                                run_dir / f"zin_{len(runs) + 1:02d}", ZIN_FIGURES, parasitics,
                                point={"ic_ma": ic_ma, "nx": nx, "cex_um": side,
                                       "lg_nh": l_g * 1e9})
        runs.append(match_from_device(figures, f0, q_lg, r_source, name) + (figures,))
        return runs[-1]

    found = search_cex(start_side, evaluate, name)
    return dict(found, start_side_um=start_side), start, op, runs


def size_candidate(block, sized, table, ic_ma, nx, run_root):
    """Hand start, then Cex and Lg on the kit's device, then its S11 and noise at f0."""
    name = point_name(ic_ma, nx)
    f0 = table.frequency_hz("s21_f0")
    r_source = table.port_ohm("s21_f0")
    w = eq.omega(f0)
    context = candidate_context(sized, table, ic_ma, nx)
    inductors = sized["inductors"]
    l_s = inductors["ls"]["l_nh"] * 1e-9
    q_lg, q_ls = inductors["lg"]["q"], inductors["ls"]["q"]
    cin = sized["devices"]["cin"]
    c_in = kit.cmim_capacitance(cin["w_um"], cin["l_um"])
    run_dir = Path(run_root) / point_dir(ic_ma, nx)

    found, start, op, runs = device_match(block, sized, table, ic_ma, nx, run_dir)
    before = runs[0][2]
    sized_point = {"ic_ma": ic_ma, "nx": nx, "cex_um": found["side_um"],
                   "lg_nh": found["l_g"] * 1e9}
    after = run_hand_deck(block, "zin_device.sp.j2", context, run_dir / "zin_check",
                          ZIN_FIGURES, point=sized_point)
    sp = run_hand_deck(block, "sp_device.sp.j2", context, run_dir / "sp", SP_FIGURES,
                       point=sized_point)
    t_kelvin = eq.kelvin(sp["circuit_temp_c"])
    nf = nf_at_t0(sp["nf_sp_db"], t_kelvin)
    nf_min = nf_at_t0(sp["nfmin_sp_db"], t_kelvin)
    c_ex = kit.cmim_capacitance(found["side_um"], found["side_um"])
    return {
        "name": name,
        "ic_q1_ma": ic_ma,
        "nx": nx,
        "q1_op": {k: op[k] for k in OP_FIGURES},
        "l_s_h": l_s,
        "c_in_f": c_in,
        "hand": {
            "l_s_largest_h": eq.l_s_largest(f0, op["q1_gm_s"], r_source - op["q1_rbx_ohm"]),
            "c_ex_f": start["c_ex"],
            "c_t_f": start["c_t"],
            "l_g_h": start["l_g"],
            "zin_real_ohm": start["zin"].real,
            "zin_imag_ohm": start["zin"].imag,
            "cex_side_um": found["start_side_um"],
            "device_zin_real_ohm": before["zin_real_ohm"],
            "device_zin_imag_ohm": before["zin_imag_ohm"],
        },
        "c_ex_f": c_ex,
        "cex_side_um": found["side_um"],
        "l_g_h": found["l_g"],
        "r_lg_ohm": w * found["l_g"] / q_lg,
        "r_ls_ohm": w * l_s / q_ls,
        "zin_real_ohm": after["zin_real_ohm"],
        "zin_imag_ohm": after["zin_imag_ohm"],
        "search_passes": found["passes"],
        "ic_device_ma": after["ic_q1_ma"],
        "s11_db": sp["s11_db"],
        "s11_real": sp["s11_real"],
        "s11_imag": sp["s11_imag"],
        "nf_db": nf,
        "nfmin_db": nf_min,
        "nf_gap_db": nf - nf_min,
        "sopt_real": sp["sopt_real"],
        "sopt_imag": sp["sopt_imag"],
        "rn_ohm": sp["rn_sp_ohm"] * t_kelvin / eq.T0_KELVIN,
        "circuit_temp_c": sp["circuit_temp_c"],
    }


# ---- CHECKS OVER THE CANDIDATES ----

def worst_s11(rows, limit=S11_LIMIT_DB):
    """The candidate with the greatest S11; raises if any is above limit or unreadable."""
    if not rows:
        raise MatchError("no candidates to check S11 on")
    worst = max(rows, key=lambda row: _figure(row, "s11_db"))
    if worst["s11_db"] > limit:
        raise MatchError(f"{worst['name']}: S11 {worst['s11_db']:.2f} dB at f0 is above "
                         f"{limit:g} dB")
    return worst


def least_gap(rows):
    """The candidate whose NF is nearest its NFmin (the first of equals)."""
    if not rows:
        raise MatchError("no candidates to compare noise on")
    gaps = [_figure(row, "nf_db") - _figure(row, "nfmin_db") for row in rows]
    if any(gap < 0 for gap in gaps):
        row = rows[next(i for i, gap in enumerate(gaps) if gap < 0)]
        raise MatchError(f"{row['name']}: NF {row['nf_db']:.3f} dB below NFmin "
                         f"{row['nfmin_db']:.3f} dB")
    return rows[min(range(len(rows)), key=lambda i: gaps[i])]


# ---- THE HAND STEP ----

def hand_sizes(root, build=None, candidates=CANDIDATES):
    root = Path(root)
    build = Path(build) if build else root / "build"
    table = spec.load(root / "signoff" / "lna.limits.toml")
    f0 = table.frequency_hz("s21_f0")
    r_source = table.port_ohm("s21_f0")
    band = table.band_hz("s11_band")
    block = root / "blocks" / "lna"
    # the hand step takes each spiral as its model's L and Q at f0 and moves Lg as a number
    sized = netlist.hand_context(sizing.load(block / "sizing.yaml"), f0)
    netlist.render_block(block, build)

    design_point = (sized["design"]["ic_q1_ma"], sized["devices"]["q1"]["nx"])
    points = list(candidates)
    if design_point not in points:
        points.append(design_point)
    rows = [size_candidate(block, sized, table, ic_ma, nx, build / "hand" / "match")
            for ic_ma, nx in points]
    worst = worst_s11(rows)
    least = least_gap(rows)
    chosen = rows[points.index(design_point)]

    op = chosen["q1_op"]
    w0 = eq.omega(f0)
    l_d = eq.l_for_f0(op["drain_c_f"], f0)
    l_d_cgd_only = eq.l_for_f0(op["m2_cgd_f"], f0)
    r_tank = sized["inductors"]["ld"]["q"] * w0 * l_d
    r_drain = 1.0 / (1.0 / r_tank + op["drain_g_s"])
    c1, l1, c2 = eq.wye_match(f0, r_drain, r_source, WYE_Q_DRAIN_SIDE)
    c_t = op["q1_cpi_f"] + chosen["c_ex_f"]
    gain = eq.transducer_gain(f0, op["q1_gm_s"], c_t, r_source, r_drain)
    nf_hand = eq.noise_factor_bipolar(f0, op["q1_gm_s"], op["q1_beta"], op["q1_rbx_ohm"], c_t,
                                      r_source, chosen["r_lg_ohm"] + chosen["r_ls_ohm"])

    return {
        "generated_by": "blocks/lna/design.py (haven-sizer lna hand)",
        "spec": {"f0_hz": f0, "port_ohm": r_source, "s11_band_hz": list(band)},
        "q1_op": op,
        "sizes": {
            "nx": design_point[1],
            "ic_q1_ma": design_point[0],
            "c_ex_f": chosen["c_ex_f"],
            "cex_side_um": chosen["cex_side_um"],
            "l_s_h": chosen["l_s_h"],
            "l_g_h": chosen["l_g_h"],
            "l_d_h": l_d,
            "l_d_cgd_only_h": l_d_cgd_only,
            "c1_f": c1,
            "l1_h": l1,
            "c2_f": c2,
            "c_in_f": chosen["c_in_f"],
        },
        "estimates": {
            "l_s_largest_h": eq.l_s_largest(f0, op["q1_gm_s"], r_source - op["q1_rbx_ohm"]),
            "r_lg_ohm": chosen["r_lg_ohm"],
            "r_ls_ohm": chosen["r_ls_ohm"],
            "zin_real_ohm": chosen["zin_real_ohm"],
            "zin_imag_ohm": chosen["zin_imag_ohm"],
            "s11_db": chosen["s11_db"],
            "q_input": eq.q_input_matched(f0, c_t, 2.0 * r_source),
            "r_drain_ohm": r_drain,
            "nf_db": chosen["nf_db"],
            "nfmin_db": chosen["nfmin_db"],
            "nf_hand_db": eq.nf_db(nf_hand),
            "gt_db": 10.0 * math.log10(gain),
        },
        "candidates": rows,
        "worst_s11": worst["name"],
        "least_nf_gap": least["name"],
        "assumed": {"spiral_q": {k: v["q"] for k, v in sized["inductors"].items()},
                    "wye_q_drain_side": WYE_Q_DRAIN_SIDE},
    }


# ---- TABLES ----

ROWS = [
    ("Q1 emitters Nx", "sizes", "nx", 1, ""),
    ("Q1 collector current", "sizes", "ic_q1_ma", 1, "mA"),
    ("Q1 gm", "q1_op", "q1_gm_s", 1e3, "mS"),
    ("Q1 C_pi (cbe + cbep)", "q1_op", "q1_cpi_f", 1e15, "fF"),
    ("Q1 1/gx (RBI/qb)", "q1_op", "q1_rbx_ohm", 1, "ohm"),
    ("Q1 VCE", "q1_op", "vce_q1_v", 1, "V"),
    ("Cex (cap_cmim side)", "sizes", "cex_side_um", 1, "um"),
    ("Cex", "sizes", "c_ex_f", 1e15, "fF"),
    ("Ls", "sizes", "l_s_h", 1e9, "nH"),
    ("Ls, largest for any Cex (equation 4)", "estimates", "l_s_largest_h", 1e9, "nH"),
    ("Lg", "sizes", "l_g_h", 1e9, "nH"),
    ("Cin", "sizes", "c_in_f", 1e15, "fF"),
    ("Zin real, imaginary (device)", "estimates", ("zin_real_ohm", "zin_imag_ohm"), 1, "ohm"),
    ("S11 (device)", "estimates", "s11_db", 1, "dB"),
    ("input Q", "estimates", "q_input", 1, ""),
    ("drain node C (whole)", "q1_op", "drain_c_f", 1e15, "fF"),
    ("M2 Cgd alone", "q1_op", "m2_cgd_f", 1e15, "fF"),
    ("Ld (whole drain C)", "sizes", "l_d_h", 1e9, "nH"),
    ("Ld (Cgd alone, equation 3)", "sizes", "l_d_cgd_only_h", 1e9, "nH"),
    ("drain resistance (tank || output)", "estimates", "r_drain_ohm", 1, "ohm"),
    ("wye C1, L1, C2", "sizes", ("c1_f", "l1_h", "c2_f"), None, "fF, nH, fF"),
    ("NF, NFmin (device)", "estimates", ("nf_db", "nfmin_db"), 1, "dB"),
    ("NF, hand", "estimates", "nf_hand_db", 1, "dB"),
    ("GT, hand", "estimates", "gt_db", 1, "dB"),
]


def table_text(result):
    lines = ["| quantity | value | unit |", "|---|---|---|"]
    for label, group, key, scale, unit in ROWS:
        if isinstance(key, tuple):
            if scale is None:
                scales = [1e15 if k.endswith("_f") else 1e9 for k in key]
            else:
                scales = [scale] * len(key)
            value = ", ".join(f"{result[group][k] * s:.4g}" for k, s in zip(key, scales))
        else:
            value = f"{result[group][key] * scale:.4g}"
        lines.append(f"| {label} | {value} | {unit} |")
    return "\n".join(lines)


CANDIDATE_COLUMNS = ("Ic (mA)", "Nx", "Ls (nH)", "Cex hand (fF)", "Lg hand (nH)",
                     "Zin before (ohm)", "Cex (fF)", "Cex side (um)", "Lg (nH)",
                     "Zin after (ohm)", "S11 (dB)", "NF (dB)", "NFmin (dB)", "NF - NFmin (dB)")


def _ohm(real, imag):
    sign = "-" if round(imag, 1) < 0 else "+"
    return f"{real:.1f} {sign} j{abs(imag):.1f}"


def candidate_cells(row):
    hand = row["hand"]
    return (f"{row['ic_q1_ma']:g}", f"{row['nx']}", f"{row['l_s_h'] * 1e9:.3f}",
            f"{hand['c_ex_f'] * 1e15:.1f}", f"{hand['l_g_h'] * 1e9:.3f}",
            _ohm(hand["device_zin_real_ohm"], hand["device_zin_imag_ohm"]),
            f"{row['c_ex_f'] * 1e15:.1f}", f"{row['cex_side_um']:.2f}",
            f"{row['l_g_h'] * 1e9:.3f}", _ohm(row["zin_real_ohm"], row["zin_imag_ohm"]),
            f"{row['s11_db']:.1f}", f"{row['nf_db']:.2f}", f"{row['nfmin_db']:.2f}",
            f"{row['nf_gap_db']:.3f}")


def candidate_table_text(result):
    lines = ["| " + " | ".join(CANDIDATE_COLUMNS) + " |",
             "|" + "---|" * len(CANDIDATE_COLUMNS)]
    lines += ["| " + " | ".join(candidate_cells(row)) + " |" for row in result["candidates"]]
    return "\n".join(lines)


def main(root):
    """Hand sizes of the amplifier, then of its bias network (blocks/lna/bias.py)."""
    result = hand_sizes(root)
    out = report.write_generated_yaml(Path(root) / "build" / "hand" / "lna.yaml",
                                      "blocks/lna/design.py (haven-sizer lna hand)", result)
    print(table_text(result))
    print()
    print(candidate_table_text(result))
    print(f"least NF - NFmin: {result['least_nf_gap']}; greatest S11: {result['worst_s11']}")
    print(f"wrote {out}")
    spec = importlib.util.spec_from_file_location("lna_bias_hand", Path(__file__).with_name("bias.py"))
    bias = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bias)
    return bias.main(root)


if __name__ == "__main__":
    sys.exit(main(Path(__file__).resolve().parent.parent.parent))
