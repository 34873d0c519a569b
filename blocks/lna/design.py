import importlib.util
import math
import sys
from pathlib import Path

from haven_sizer import equations as eq
from haven_sizer import netlist, ngspice, report, sizing, spec

# Spiral Q is assumed until the spiral model exists
SPIRAL_Q_INPUT = 15.0     # Lg and Ls
SPIRAL_Q_DRAIN = 10.0     # Ld
WYE_Q_DRAIN_SIDE = 1.0    # the least that still steps up
CIN_REACTANCE_FRACTION = 0.1   # of the port impedance, at f0
CEX_GRID_F = 1e-15
CEX_MAX_F = 1e-12
MATCH_TOLERANCE_OHM = 1e-9
OP_FIGURES = ("ic_q1_ma", "vce_q1_v", "q1_gm_s", "q1_beta", "q1_cpi_f", "q1_cmu_f",
              "q1_rbx_ohm", "m2_cgd_f", "m2_cdb_f", "drain_c_f", "drain_g_s")


def match_with_loss(f0, gm, c_t, r_source, r_b, q_spiral, passes=20):
    """Ls and Lg for a match whose Lg has series loss omega Lg / Q: fixed-point on that loss."""
    r_lg = 0.0
    for _ in range(passes):
        l_s, l_g = eq.solve_match(f0, gm, c_t, r_source, r_b, r_lg)
        r_lg_new = eq.omega(f0) * l_g / q_spiral
        change = abs(r_lg_new - r_lg)
        if change < MATCH_TOLERANCE_OHM:
            return l_s, l_g, r_lg
        r_lg = r_lg_new
    raise eq.EquationError(f"match at Ct = {c_t:.4g} F: Lg's loss still moved "
                           f"{change:.3g} ohm in pass {passes}")


def pick_cex(f0, op, r_source):
    """Cex on a grid for the least noise factor; returns a dict of the chosen point.

    A grid point where Ls alone resonates Ct below f0 has no match and is counted, not chosen;
    any other failure of the equations stops the search, naming the point."""
    gm, beta, r_b, c_pi = op["q1_gm_s"], op["q1_beta"], op["q1_rbx_ohm"], op["q1_cpi_f"]
    best = None
    points = int(round(CEX_MAX_F / CEX_GRID_F)) + 1
    no_match = 0
    for k in range(points):
        c_ex = k * CEX_GRID_F
        c_t = c_pi + c_ex
        try:
            l_s, l_g, r_lg = match_with_loss(f0, gm, c_t, r_source, r_b, SPIRAL_Q_INPUT)
        except eq.NoMatchError:
            no_match += 1
            continue
        r_ls = eq.omega(f0) * l_s / SPIRAL_Q_INPUT
        factor = eq.noise_factor_bipolar(f0, gm, beta, r_b, c_t, r_source, r_lg + r_ls)
        if best is None or factor < best["noise_factor"]:
            best = {"c_ex": c_ex, "c_t": c_t, "l_s": l_s, "l_g": l_g, "r_lg": r_lg,
                    "r_ls": r_ls, "noise_factor": factor}
    if best is None:
        raise eq.EquationError(f"none of the {points} Cex grid points gives a match")
    best["grid_points"] = points
    best["no_match_points"] = no_match
    return best


def hand_sizes(root, build=None):
    root = Path(root)
    build = Path(build) if build else root / "build"
    table = spec.load(root / "signoff" / "lna.limits.toml")
    f0 = table.frequency_hz("s21_f0")
    r_source = table.port_ohm("s21_f0")
    band = table.band_hz("s11_band")
    block = root / "blocks" / "lna"
    sized = sizing.load(block / "sizing.yaml")
    netlist.render_block(block, build)
    op = ngspice.run_deck(build / "hand" / "q1_op.sp", build / "hand" / "q1_op", OP_FIGURES)

    point = pick_cex(f0, op, r_source)
    w0 = eq.omega(f0)
    l_d = eq.l_for_f0(op["drain_c_f"], f0)
    l_d_cgd_only = eq.l_for_f0(op["m2_cgd_f"], f0)
    r_tank = SPIRAL_Q_DRAIN * w0 * l_d
    r_drain = 1.0 / (1.0 / r_tank + op["drain_g_s"])
    c1, l1, c2 = eq.wye_match(f0, r_drain, r_source, WYE_Q_DRAIN_SIDE)
    c_in = 1.0 / (w0 * CIN_REACTANCE_FRACTION * r_source)
    gain = eq.transducer_gain(f0, op["q1_gm_s"], point["c_t"], r_source, r_drain)
    q_in = eq.q_input_matched(f0, point["c_t"], 2.0 * r_source)
    l_s_max = eq.l_s_largest(f0, op["q1_gm_s"], r_source - op["q1_rbx_ohm"])
    zin = eq.zin_degenerated(f0, op["q1_gm_s"], point["c_t"], point["l_s"], point["l_g"],
                             op["q1_rbx_ohm"] + point["r_lg"])

    return {
        "generated_by": "blocks/lna/design.py (haven-sizer lna hand)",
        "spec": {"f0_hz": f0, "port_ohm": r_source, "s11_band_hz": list(band)},
        "q1_op": {k: op[k] for k in OP_FIGURES},
        "sizes": {
            "nx": sized["devices"]["q1"]["nx"],
            "ic_q1_ma": sized["design"]["ic_q1_ma"],
            "c_ex_f": point["c_ex"],
            "c_t_f": point["c_t"],
            "l_s_h": point["l_s"],
            "l_g_h": point["l_g"],
            "l_d_h": l_d,
            "l_d_cgd_only_h": l_d_cgd_only,
            "c1_f": c1,
            "l1_h": l1,
            "c2_f": c2,
            "c_in_f": c_in,
        },
        "estimates": {
            "l_s_largest_h": l_s_max,
            "r_lg_ohm": point["r_lg"],
            "r_ls_ohm": point["r_ls"],
            "zin_real_ohm": zin.real,
            "zin_imag_ohm": zin.imag,
            "q_input": q_in,
            "r_drain_ohm": r_drain,
            "nf_db": eq.nf_db(point["noise_factor"]),
            "gt_db": 10.0 * math.log10(gain),
            "cex_grid_points": point["grid_points"],
            "cex_no_match_points": point["no_match_points"],
        },
        "assumed": {"spiral_q_input": SPIRAL_Q_INPUT, "spiral_q_drain": SPIRAL_Q_DRAIN,
                    "wye_q_drain_side": WYE_Q_DRAIN_SIDE,
                    "cin_reactance_fraction": CIN_REACTANCE_FRACTION},
    }


ROWS = [
    ("Q1 emitters Nx", "sizes", "nx", 1, ""),
    ("Q1 collector current", "sizes", "ic_q1_ma", 1, "mA"),
    ("Q1 gm", "q1_op", "q1_gm_s", 1e3, "mS"),
    ("Q1 C_pi (cbe + cbep)", "q1_op", "q1_cpi_f", 1e15, "fF"),
    ("Q1 rbx", "q1_op", "q1_rbx_ohm", 1, "ohm"),
    ("Q1 VCE", "q1_op", "vce_q1_v", 1, "V"),
    ("Cex (PCSNIM)", "sizes", "c_ex_f", 1e15, "fF"),
    ("Ls", "sizes", "l_s_h", 1e9, "nH"),
    ("Ls, largest for any Cex", "estimates", "l_s_largest_h", 1e9, "nH"),
    ("Lg", "sizes", "l_g_h", 1e9, "nH"),
    ("Zin real, imaginary", "estimates", ("zin_real_ohm", "zin_imag_ohm"), 1, "ohm"),
    ("input Q", "estimates", "q_input", 1, ""),
    ("drain node C (whole)", "q1_op", "drain_c_f", 1e15, "fF"),
    ("M2 Cgd alone", "q1_op", "m2_cgd_f", 1e15, "fF"),
    ("Ld (whole drain C)", "sizes", "l_d_h", 1e9, "nH"),
    ("Ld (Cgd alone, equation 3)", "sizes", "l_d_cgd_only_h", 1e9, "nH"),
    ("drain resistance (tank || output)", "estimates", "r_drain_ohm", 1, "ohm"),
    ("wye C1, L1, C2", "sizes", ("c1_f", "l1_h", "c2_f"), None, "fF, nH, fF"),
    ("Cin", "sizes", "c_in_f", 1e12, "pF"),
    ("NF, hand", "estimates", "nf_db", 1, "dB"),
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


def main(root):
    """Hand sizes of the amplifier, then of its bias network (blocks/lna/bias.py)."""
    result = hand_sizes(root)
    out = report.write_generated_yaml(Path(root) / "build" / "hand" / "lna.yaml",
                                      "blocks/lna/design.py (haven-sizer lna hand)", result)
    print(table_text(result))
    print(f"wrote {out}")
    spec = importlib.util.spec_from_file_location("lna_bias_hand", Path(__file__).with_name("bias.py"))
    bias = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bias)
    return bias.main(root)


if __name__ == "__main__":
    sys.exit(main(Path(__file__).resolve().parent.parent.parent))
