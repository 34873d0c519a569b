import math
import sys
from pathlib import Path

from scipy.optimize import least_squares

from haven_sizer import equations as eq
from haven_sizer import netlist, ngspice, report, sizing

TEMPS_C = (0, 27, 85)
DIODE_UA = (10, 40, 160)
HAND_TOLERANCE = 0.10
EKV_FIT_TOLERANCE = 0.05  # largest log-current residual of the fit


def deck_figures():
    names = []
    for t in TEMPS_C:
        names += [f"ns_v_{t}", f"r_ref_ohm_{t}"] + [f"vgs_{i}ua_{t}" for i in DIODE_UA]
    return names


def fit_ekv(points, t_kelvin):
    """n, VT0 and Is of a diode-connected MOS from (current A, VGS V) points (three or more)."""
    if len(points) < 3:
        raise eq.EquationError(f"{len(points)} points: the fit needs three")

    def residuals(p):
        log_is, vt0, n = p
        return [math.log(math.exp(log_is) * eq.ekv_f((v - vt0) / (n * eq.thermal_voltage(t_kelvin))))
                - math.log(i) for i, v in points]

    fit = least_squares(residuals, [math.log(10e-6), 0.3, 1.3],
                        bounds=([math.log(1e-9), -0.5, 1.0], [math.log(1e-2), 1.0, 3.0]))
    worst = max(abs(r) for r in fit.fun)
    if not fit.success or worst > EKV_FIT_TOLERANCE:
        raise eq.EquationError(f"EKV fit to {points}: converged {fit.success}, worst residual "
                               f"{worst:.3g} against {EKV_FIT_TOLERANCE}")
    log_is, vt0, n = fit.x
    return math.exp(float(log_is)), float(vt0), float(n)


def reference_check(figures, k_ratio):
    """Hand and simulated reference current at each temperature, from the deck's figures."""
    rows = {}
    for t in TEMPS_C:
        t_k = eq.kelvin(t)
        points = [(i * 1e-6, figures[f"vgs_{i}ua_{t}"]) for i in DIODE_UA]
        i_s, vt0, n = fit_ekv(points, t_k)
        r_ohm = figures[f"r_ref_ohm_{t}"]
        hand = eq.beta_multiplier_current(r_ohm, k_ratio, i_s, t_k)
        sim = figures[f"ns_v_{t}"] / r_ohm
        rows[t] = {"i_hand_ua": hand * 1e6, "i_sim_ua": sim * 1e6, "r_ref_ohm": r_ohm,
                   "n": n, "vt0_v": vt0, "i_s_ua": i_s * 1e6,
                   "error": (hand - sim) / sim}
    return rows


def tc_sign(rows, key):
    return math.copysign(1.0, rows[TEMPS_C[-1]][key] - rows[TEMPS_C[0]][key])


def hand_sizes(sized, op_figures=None):
    d = sized["devices"]
    n_ratio = d["q1"]["nx"] / d["qr"]["nx"]
    i_out_ma = sized["design"]["ic_q1_ma"] / n_ratio
    squares = {k: d[k]["l_um"] / d[k]["w_um"] for k in ("rf", "rb", "rqbf", "rqbb")}
    return {
        "n_ratio": n_ratio,
        "i_qr_ma": i_out_ma,
        "mpo_to_mp2": (d["mpo"]["w_um"] / d["mpo"]["l_um"]) / (d["mp2"]["w_um"] / d["mp2"]["l_um"]),
        "k_ratio": (d["mn2"]["w_um"] / d["mn2"]["l_um"]) / (d["mn1"]["w_um"] / d["mn1"]["l_um"]),
        "rqbf_to_rf_squares": squares["rqbf"] / squares["rf"],
        "rqbb_to_rb_squares": squares["rqbb"] / squares["rb"],
    }


def run(root, build=None):
    root = Path(root)
    build = Path(build) if build else root / "build"
    block = root / "blocks" / "lna"
    sized = sizing.load(block / "sizing.yaml")
    netlist.render_block(block, build)
    figures = ngspice.run_deck(build / "hand" / "bias_ref.sp", build / "hand" / "bias_ref",
                               deck_figures())
    sizes = hand_sizes(sized)
    return {"generated_by": "blocks/lna/bias.py (haven-sizer lna hand)",
            "sizes": sizes, "reference": reference_check(figures, sizes["k_ratio"])}


def table_text(result):
    s = result["sizes"]
    lines = ["| quantity | value | unit |", "|---|---|---|",
             f"| N (Q1 : QR emitters) | {s['n_ratio']:.4g} | |",
             f"| QR current (MPO) | {s['i_qr_ma']:.4g} | mA |",
             f"| MPO : MP2 (W/L) | {s['mpo_to_mp2']:.4g} | |",
             f"| K (MN2 : MN1, W/L) | {s['k_ratio']:.4g} | |",
             f"| RQBF : RF, RQBB : RB (squares) | {s['rqbf_to_rf_squares']:.4g}, "
             f"{s['rqbb_to_rb_squares']:.4g} | |",
             "", "| temperature | reference, hand | reference, ngspice | hand - ngspice | n | RREF |",
             "|---|---|---|---|---|---|"]
    for t, row in result["reference"].items():
        lines.append(f"| {t} C | {row['i_hand_ua']:.4g} uA | {row['i_sim_ua']:.4g} uA | "
                     f"{100 * row['error']:+.1f}% | {row['n']:.3f} | {row['r_ref_ohm']:.1f} ohm |")
    return "\n".join(lines)


def main(root):
    result = run(root)
    out = report.write_generated_yaml(Path(root) / "build" / "hand" / "lna_bias.yaml",
                                      "blocks/lna/bias.py (haven-sizer lna hand)", result)
    print(table_text(result))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(__file__).resolve().parent.parent.parent))
