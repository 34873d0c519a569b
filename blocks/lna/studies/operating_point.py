import copy
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from haven_sizer import bench, kit, netlist, ngspice, report, sizing, spec, spiral  # noqa: E402

BLOCK = ROOT / "blocks" / "lna"
POINTS = (("typ", 27), ("worst", 0), ("worst", 85), ("slow_lowr", 0))
BENCHES = {"sp": ("s21_f0_db", "s11_band_db", "k_min"), "noise": ("nf_f0_db",),
           "op": ("idd_ma", "vce_q1_low_v"), "supply": ("s21_delta_db",)}
REFERENCE_UA = 50.0       # the reference's current into MP2 at typ (docs/lna_bias.md)
MPO_FINGER_UM = 15.0      # MPO's finger width, as sized


def load_design():
    loader = importlib.util.spec_from_file_location("lna_design", BLOCK / "design.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def candidate_sizing(sized, row):
    # Q1's current is N times QR's, and QR's is MPO's share of the reference, so MPO's width
    # follows Ic / Nx; QR's base resistors stay N times RF and RB in squares
    data = copy.deepcopy(sized)
    d = data["devices"]
    nx, ic_ma = row["nx"], row["ic_q1_ma"]
    n_ratio = nx / d["qr"]["nx"]
    fingers = round(ic_ma / n_ratio * 1e3 / REFERENCE_UA * d["mp2"]["w_um"] / MPO_FINGER_UM)
    d["mpo"].update(w_um=fingers * MPO_FINGER_UM, ng=fingers)
    for resistor, source in (("rqbf", "rf"), ("rqbb", "rb")):
        squares = n_ratio * d[source]["l_um"] / d[source]["w_um"]
        d[resistor]["l_um"] = round(squares * d[resistor]["w_um"], 2)
    d["q1"]["nx"] = nx
    data["design"]["ic_q1_ma"] = ic_ma
    side = row["cex_side_um"]
    d["cex"].update(w_um=side, l_um=side)
    lg = data["inductors"]["lg"]
    lg["d_um"] = spiral.solve_d(row["l_g_h"], lg["w_um"], lg["s_um"], lg["nr_r"])
    sizing.check(data, "operating point " + row["name"])
    return data


def render(data, table, build):
    context = dict(copy.deepcopy(data), spec=table)
    netlist.render_folder(BLOCK / "templates", context, build / "netlists")
    netlist.render_spiral_model(build / "netlists" / netlist.SPIRAL_MODEL, table.frequency_hz("s21_f0"))
    netlist.render_folder(BLOCK / "benches", context, build / "benches")


def figures(build, table, name):
    cells = [build / "netlists" / f"{cell}.spice" for cell in ("spiral_model", "lna_core", "lna_bias", "lna")]
    # the sp and noise benches carry no first guess, and some candidates need one at some corners
    start = netlist.environment(BLOCK / "templates").from_string(
        '{% from "lna_bench.jinja" import lna_nodeset %}{{ lna_nodeset() }}').render().splitlines()
    out = {}
    for corner, temp in POINTS:
        for bench_name, wanted in BENCHES.items():
            run_dir = build / "runs" / f"{bench_name}_{corner}_{temp}"
            run_dir.mkdir(parents=True, exist_ok=True)
            deck = run_dir / f"{bench_name}.sp"
            text = (build / "benches" / f"{bench_name}.sp").read_text()
            first_guess = start if "lna_nodeset" not in text and ".nodeset" not in text else []
            deck.write_text(bench.standalone(text, table, corner, cells, temp, first_guess))
            found = ngspice.run_deck(deck, run_dir, wanted)
            for key in wanted:
                out[f"{key}@{corner}_{temp}"] = found[key]
        print(f"{name}: {corner} {temp} C done", flush=True)
    return out


def table_text(rows):
    head = ("| point | Ic (mA) | Nx | Cex (fF) | Lg (nH) | corner | S21 (dB) | S11 band (dB) | "
            "NF (dB) | VCE at 1.14 V (V) | supply S21 change (dB) | K least | Idd (mA) |")
    lines = [head, "|" + "---|" * 13]
    for row in rows:
        for corner, temp in POINTS:
            at = f"@{corner}_{temp}"
            f = row["figures"]
            lines.append(
                f"| {row['name']} | {row['ic_q1_ma']:g} | {row['nx']} | {row['c_ex_f'] * 1e15:.1f} | "
                f"{row['l_g_h'] * 1e9:.3f} | {corner} {temp} C | {f['s21_f0_db' + at]:.2f} | "
                f"{f['s11_band_db' + at]:.2f} | {f['nf_f0_db' + at]:.2f} | "
                f"{f['vce_q1_low_v' + at]:.3f} | {f['s21_delta_db' + at]:.3f} | "
                f"{f['k_min' + at]:.2f} | {f['idd_ma' + at]:.2f} |")
    return "\n".join(lines)


def main(out):
    out = Path(out)
    table = spec.load(ROOT / "signoff" / "lna.limits.toml")
    sized = sizing.load(BLOCK / "sizing.yaml")
    hand = load_design().hand_sizes(ROOT, out / "hand")
    rows = []
    for row in hand["candidates"]:
        build = out / f"ic{row['ic_q1_ma']:g}ma_nx{row['nx']}"
        render(candidate_sizing(sized, row), table, build)
        rows.append(dict(row, figures=figures(build, table, row["name"])))
    chosen = {"name": "chosen", "ic_q1_ma": sized["design"]["ic_q1_ma"],
              "nx": sized["devices"]["q1"]["nx"],
              "c_ex_f": kit.cmim_capacitance(sized["devices"]["cex"]["w_um"],
                                             sized["devices"]["cex"]["l_um"]),
              "l_g_h": spiral.as_ideal(sized["inductors"]["lg"], table.frequency_hz("s21_f0"))["l_nh"] * 1e-9}
    render(sized, table, out / "chosen")
    rows.append(dict(chosen, figures=figures(out / "chosen", table, "chosen")))
    text = table_text(rows)
    report.write_generated_yaml(out / "operating_point.yaml",
                                "blocks/lna/studies/operating_point.py (make operating-point)",
                                {"rows": [{k: v for k, v in r.items() if k in
                                           ("name", "ic_q1_ma", "nx", "c_ex_f", "l_g_h",
                                            "figures")} for r in rows]})
    (out / "operating_point.md").write_text(
        "<!-- Generated by blocks/lna/studies/operating_point.py (make operating-point) -->\n"
        + text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: operating_point.py OUT_DIR")
    sys.exit(main(sys.argv[1]))
