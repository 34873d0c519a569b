import importlib.util
import math
import re
from pathlib import Path

import jinja2
import pytest

from haven_sizer import equations as eq
from haven_sizer import kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
F0 = 20.6e9
W0 = 2 * math.pi * F0


def load_design():
    spec = importlib.util.spec_from_file_location("lna_design", ROOT / "blocks" / "lna" / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    # the sizing's own design point only; tests/test_hand_device.py runs every candidate
    module = load_design()
    return module, module.hand_sizes(ROOT, tmp_path_factory.mktemp("build"), candidates=())


def test_spec_values_come_from_the_table(hand):
    _, result = hand
    assert result["spec"]["f0_hz"] == pytest.approx(20.6e9)
    assert result["spec"]["port_ohm"] == 50.0


def test_q1_sits_at_the_design_current(hand):
    _, result = hand
    assert result["q1_op"]["ic_q1_ma"] == pytest.approx(result["sizes"]["ic_q1_ma"], rel=1e-3)
    assert result["candidates"][0]["ic_device_ma"] == pytest.approx(result["sizes"]["ic_q1_ma"],
                                                                    rel=1e-3)
    assert result["q1_op"]["q1_gm_s"] > 0


def test_match_holds_on_the_device(hand):
    module, result = hand
    est, sizes = result["estimates"], result["sizes"]
    assert est["zin_real_ohm"] == pytest.approx(50.0, abs=2 * module.MATCH_TOLERANCE_OHM)
    assert abs(est["zin_imag_ohm"]) < 0.05
    assert est["s11_db"] <= module.S11_LIMIT_DB
    assert sizes["l_g_h"] > 0
    assert sizes["l_s_h"] == pytest.approx(0.150e-9, rel=0.2)


def test_cex_sits_on_the_cmim_grid(hand):
    _, result = hand
    sizes = result["sizes"]
    side = sizes["cex_side_um"]
    assert round(side / 0.01) * 0.01 == pytest.approx(side, abs=1e-9)
    # 1.5 fF/um^2 of area and 0.04 fF/um of edge, written out here
    assert sizes["c_ex_f"] == pytest.approx(1.5e-15 * side ** 2 + 0.04e-15 * 4 * side, rel=1e-9)


def test_ld_resonates_the_drain_node(hand):
    _, result = hand
    # 1 / ((2 pi f0)^2 C), written out here rather than through the engine's own inverse
    expected = 1.0 / ((2 * math.pi * 20.6e9) ** 2 * result["q1_op"]["drain_c_f"])
    assert result["sizes"]["l_d_h"] == pytest.approx(expected, rel=1e-9)
    assert result["sizes"]["l_d_cgd_only_h"] > result["sizes"]["l_d_h"]


def test_table_rows_carry_the_values_and_units(hand):
    module, result = hand
    text = module.table_text(result)
    rows = {m.group(1): (m.group(2), m.group(3))
            for m in re.finditer(r"^\| (.+?) \| (.+?) \| (.*?) \|$", text, re.M)}
    assert rows["Ls"] == (f"{result['sizes']['l_s_h'] * 1e9:.4g}", "nH")
    assert rows["Cex"] == (f"{result['sizes']['c_ex_f'] * 1e15:.4g}", "fF")
    assert rows["Cin"] == (f"{result['sizes']['c_in_f'] * 1e15:.4g}", "fF")
    assert rows["GT, hand"] == (f"{result['estimates']['gt_db']:.4g}", "dB")
    c1, l1, c2 = (float(v) for v in rows["wye C1, L1, C2"][0].split(", "))
    assert c1 == pytest.approx(result["sizes"]["c1_f"] * 1e15, rel=1e-3)
    assert l1 == pytest.approx(result["sizes"]["l1_h"] * 1e9, rel=1e-3)
    assert c2 == pytest.approx(result["sizes"]["c2_f"] * 1e15, rel=1e-3)
    assert len(rows) == len(module.ROWS) + 1


def test_largest_ls_is_equation_4s_bound_with_rb_taken_off_the_port(hand):
    _, result = hand
    op = result["q1_op"]
    # Ls^2 <= (50 ohm - rb) / (omega0^2 gm), written out here
    bound = math.sqrt((50.0 - op["q1_rbx_ohm"]) / op["q1_gm_s"]) / W0
    assert result["estimates"]["l_s_largest_h"] == pytest.approx(bound, rel=1e-9)
    assert result["candidates"][0]["hand"]["l_s_largest_h"] == pytest.approx(bound, rel=1e-9)


def test_nf_gap_is_nf_less_nfmin(hand):
    module, result = hand
    row = result["candidates"][0]
    assert row["nf_db"] > row["nfmin_db"]
    assert row["nf_gap_db"] == pytest.approx(row["nf_db"] - row["nfmin_db"], rel=1e-12)
    cells = module.candidate_table_text(result).splitlines()[2].strip("|").split("|")
    assert cells[13].strip() == f"{row['nf_db'] - row['nfmin_db']:.3f}"


def test_candidate_table_has_a_row_per_candidate(hand):
    module, result = hand
    lines = module.candidate_table_text(result).splitlines()
    assert len(lines) == 2 + len(result["candidates"])
    cells = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert len(cells) == len(module.CANDIDATE_COLUMNS)
    row = result["candidates"][0]
    assert cells[6] == f"{row['c_ex_f'] * 1e15:.1f}"
    assert cells[10] == f"{row['s11_db']:.1f}"


# ---- HAND START ----

OP = {"q1_gm_s": 0.04998, "q1_rbx_ohm": 16.43, "q1_cpi_f": 25.22e-15}


def test_hand_start_meets_the_port_by_a_written_out_zin():
    module = load_design()
    l_s, c_in = 0.15e-9, 250e-15
    start = module.hand_start(F0, OP, l_s, 15.0, 15.0, c_in, 50.0)
    assert start["r_lg"] == pytest.approx(W0 * start["l_g"] / 15.0, rel=1e-9)
    # rb + Lg's and Ls's loss + gm Ls / Ct, and the loop's reactance with Cin
    real = OP["q1_rbx_ohm"] + start["r_lg"] + W0 * l_s / 15.0 + OP["q1_gm_s"] * l_s / start["c_t"]
    imag = W0 * (l_s + start["l_g"]) - 1 / (W0 * start["c_t"]) - 1 / (W0 * c_in)
    assert real == pytest.approx(50.0, rel=1e-9)
    assert imag == pytest.approx(0.0, abs=1e-6)
    assert start["zin"].real == pytest.approx(real, rel=1e-9)
    assert start["zin"].imag == pytest.approx(imag, abs=1e-6)
    assert start["c_ex"] == pytest.approx(start["c_t"] - OP["q1_cpi_f"], rel=1e-12)


def loop_zin(cases, tmp_path, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(cases / "ngspice")),
                             undefined=jinja2.StrictUndefined)
    deck = tmp_path / "hand_start_zin.sp"
    deck.write_text(env.get_template("hand_start_zin.sp.j2").render(f0=F0, **values))
    figures = ngspice.run_deck(deck, tmp_path, ["zin_real_ohm", "zin_imag_ohm"])
    return complex(figures["zin_real_ohm"], figures["zin_imag_ohm"])


def test_hand_start_zin_equals_an_ac_run_of_its_loop(cases, tmp_path):
    module = load_design()
    l_s, c_in = 0.15e-9, 250e-15
    start = module.hand_start(F0, OP, l_s, 15.0, 15.0, c_in, 50.0)
    loop = {"c_in": c_in, "r_loss": OP["q1_rbx_ohm"] + start["r_lg"] + start["r_ls"],
            "c_t": start["c_t"], "gm": OP["q1_gm_s"], "l_s": l_s}
    zin = loop_zin(cases, tmp_path, l_g=start["l_g"], **loop)
    assert start["zin"].real == pytest.approx(zin.real, abs=1e-3)
    assert start["zin"].imag == pytest.approx(zin.imag, abs=1e-3)
    # Lg 5% long reads inductive in the same deck
    assert loop_zin(cases, tmp_path, l_g=1.05 * start["l_g"], **loop).imag > 1.0


def test_hand_start_fails_when_passes_run_out():
    module = load_design()
    settled = None
    for passes in range(1, 40):
        try:
            module.hand_start(F0, OP, 0.15e-9, 15.0, 15.0, 250e-15, 50.0, passes=passes)
        except eq.EquationError as exc:
            assert f"in pass {passes}" in str(exc)
            continue
        settled = passes
        break
    assert settled is not None and settled > 2
    with pytest.raises(eq.EquationError, match=f"in pass {settled - 1}"):
        module.hand_start(F0, OP, 0.15e-9, 15.0, 15.0, 250e-15, 50.0, passes=settled - 1)


def test_hand_start_fails_when_the_losses_take_the_port():
    module = load_design()
    with pytest.raises(eq.EquationError, match="leave nothing"):
        module.hand_start(F0, dict(OP, q1_rbx_ohm=50.0), 0.15e-9, 15.0, 15.0, 250e-15, 50.0)


def test_hand_start_fails_without_a_positive_lg():
    module = load_design()
    # 1 nH of Ls with a 10 pF Cin: Ls alone resonates the loop below f0
    with pytest.raises(eq.NoMatchError):
        module.hand_start(F0, OP, 1e-9, 15.0, 15.0, 10e-12, 50.0)


def test_hand_start_at_3_ma_matches_ls_0p15_nh_only_with_cin_in_the_loop():
    module = load_design()
    op = {"q1_gm_s": 0.0916, "q1_rbx_ohm": 14.56, "q1_cpi_f": 34.55e-15}
    # 1 uF of Cin adds nothing to the loop, which leaves equation 4's bound of 0.152 nH
    with pytest.raises(eq.NoMatchError):
        module.hand_start(F0, op, 0.15e-9, 15.0, 15.0, 1e-6, 50.0)
    assert module.hand_start(F0, op, 0.15e-9, 15.0, 15.0, 249.7e-15, 50.0)["l_g"] > 0


# ---- LG AND THE RESIDUAL FROM THE AC READING ----

def test_match_from_device_by_hand():
    module = load_design()
    figures = {"zb_real_ohm": 40.0, "zb_imag_ohm": -60.0, "zcin_real_ohm": 0.1,
               "zcin_imag_ohm": -30.0}
    l_g, residual = module.match_from_device(figures, F0, 15.0, 50.0, "p")
    assert l_g == pytest.approx(90.0 / W0, rel=1e-12)
    assert residual == pytest.approx(40.1 + 90.0 / 15.0 - 50.0, rel=1e-12)


def test_match_from_device_fails_on_an_inductive_base():
    module = load_design()
    figures = {"zb_real_ohm": 40.0, "zb_imag_ohm": 40.0, "zcin_real_ohm": 0.1,
               "zcin_imag_ohm": -30.0}
    with pytest.raises(module.MatchError, match="Ic 9 mA, Nx 9: .*inductive"):
        module.match_from_device(figures, F0, 15.0, 50.0, "Ic 9 mA, Nx 9")


@pytest.mark.parametrize("figures", [
    {"zb_imag_ohm": -60.0, "zcin_real_ohm": 0.1, "zcin_imag_ohm": -30.0},
    {"zb_real_ohm": float("nan"), "zb_imag_ohm": -60.0, "zcin_real_ohm": 0.1,
     "zcin_imag_ohm": -30.0},
    {"zb_real_ohm": "40", "zb_imag_ohm": -60.0, "zcin_real_ohm": 0.1, "zcin_imag_ohm": -30.0},
])
def test_match_from_device_fails_on_a_missing_or_garbled_figure(figures):
    module = load_design()
    with pytest.raises(module.MatchError, match="zb_real_ohm"):
        module.match_from_device(figures, F0, 15.0, 50.0, "p")


# ---- CEX SEARCH ----

def linear_device(root_side, slope=-9.3):
    calls = []

    def evaluate(side):
        calls.append(side)
        return 0.5e-9, slope * (side - root_side), {"side": side}
    return evaluate, calls


@pytest.mark.parametrize("start", [5.0, 7.73, 12.0])
def test_search_finds_the_root_from_either_side(start):
    module = load_design()
    evaluate, calls = linear_device(7.734)
    found = module.search_cex(start, evaluate, "p")
    assert abs(found["side_um"] - 7.734) <= 0.0051
    assert abs(found["residual"]) <= module.MATCH_TOLERANCE_OHM
    assert found["passes"] == len(calls) <= module.SEARCH_PASSES


def test_search_picks_the_better_of_two_grid_neighbours():
    module = load_design()
    # 50 ohm per um: the grid's step of 0.01 um moves the residual by 0.5 ohm
    evaluate, _ = linear_device(7.7362, slope=-50.0)
    found = module.search_cex(6.0, evaluate, "p")
    assert found["side_um"] == pytest.approx(7.74)
    evaluate, _ = linear_device(7.7338, slope=-50.0)
    assert module.search_cex(9.0, evaluate, "p")["side_um"] == pytest.approx(7.73)


def test_search_takes_the_secant_once_the_root_is_bracketed():
    module = load_design()
    # 7 um leaves +6.83 ohm and 8.75 um -9.45 ohm, so the secant lands on 7.734 um at once
    evaluate, calls = linear_device(7.734)
    found = module.search_cex(7.0, evaluate, "p")
    assert calls == [7.0, 8.75, 7.73]
    assert found["side_um"] == pytest.approx(7.73) and found["passes"] == 3


def test_search_stays_on_the_grid():
    module = load_design()
    evaluate, calls = linear_device(8.123456)
    module.search_cex(5.0, evaluate, "p")
    assert all(abs(side * 100 - round(side * 100)) < 1e-9 for side in calls)


def test_search_fails_naming_the_point_when_passes_run_out():
    module = load_design()
    evaluate, calls = linear_device(7.734)
    module.search_cex(20.0, evaluate, "p")
    passes = len(calls)
    evaluate, _ = linear_device(7.734)
    module.search_cex(20.0, evaluate, "p", passes=passes)
    evaluate, _ = linear_device(7.734)
    with pytest.raises(module.MatchError, match=rf"Ic 1.5 mA, Nx 4: .* after {passes - 1} passes"):
        module.search_cex(20.0, evaluate, "Ic 1.5 mA, Nx 4", passes=passes - 1)


def test_search_fails_when_the_root_is_below_the_least_side():
    module = load_design()
    evaluate, _ = linear_device(0.5)
    with pytest.raises(module.MatchError, match="Ic 1 mA, Nx 2: the search stalled at Cex side 1.14"):
        module.search_cex(4.0, evaluate, "Ic 1 mA, Nx 2", passes=50)


def test_search_fails_on_a_jump_across_one_grid_step():
    module = load_design()

    def evaluate(side):
        return 0.5e-9, (3.0 if side < 7.735 else -3.0), {}
    with pytest.raises(module.MatchError, match="p: Re\\(Zin\\) jumps from \\+3 to -3 ohm"):
        module.search_cex(7.0, evaluate, "p", passes=50)


def test_search_fails_on_a_garbled_residual():
    module = load_design()
    with pytest.raises(module.MatchError, match="p: Re\\(Zin\\) - port = nan"):
        module.search_cex(7.0, lambda side: (0.5e-9, float("nan"), {}), "p")


def test_search_fails_when_re_zin_rises_with_cex():
    module = load_design()
    evaluate, _ = linear_device(7.734, slope=+9.3)
    with pytest.raises(module.MatchError, match="p: the search stalled at Cex side 1.14"):
        module.search_cex(7.0, evaluate, "p", passes=50)


def test_snap_side_keeps_the_kit_bounds():
    module = load_design()
    assert module.snap_side(0.2) == pytest.approx(kit.DEVICE_PARAMETERS["cap_cmim"]["w_um"][1])
    assert module.snap_side(7.734) == pytest.approx(7.73)
    assert module.snap_side(1e3) == pytest.approx(module.CEX_SIDE_MAX_UM)


# ---- CHECKS OVER THE CANDIDATES ----

def row(name, **figures):
    return dict(name=name, **figures)


def test_worst_s11_takes_the_greatest_in_either_order():
    module = load_design()
    rows = [row("a", s11_db=-40.0), row("b", s11_db=-20.0)]
    assert module.worst_s11(rows)["name"] == "b"
    assert module.worst_s11(rows[::-1])["name"] == "b"


def test_worst_s11_at_the_limit_passes_and_just_past_fails():
    module = load_design()
    assert module.worst_s11([row("a", s11_db=-15.0), row("b", s11_db=-30.0)])["name"] == "a"
    for rows in ([row("a", s11_db=-14.99), row("b", s11_db=-30.0)],
                 [row("b", s11_db=-30.0), row("a", s11_db=-14.99)]):
        with pytest.raises(module.MatchError, match="a: S11 -14.99 dB at f0 is above -15 dB"):
            module.worst_s11(rows)


@pytest.mark.parametrize("rows", [[], [row("a")], [row("a", s11_db=float("nan"))],
                                  [row("a", s11_db=None)], [row("a", s11_db=-30.0), "b"]])
def test_worst_s11_fails_on_missing_or_garbled_rows(rows):
    module = load_design()
    with pytest.raises(module.MatchError):
        module.worst_s11(rows)


def test_least_gap_takes_the_least_in_either_order():
    module = load_design()
    rows = [row("a", nf_db=3.0, nfmin_db=2.5), row("b", nf_db=2.9, nfmin_db=2.8)]
    assert module.least_gap(rows)["name"] == "b"
    assert module.least_gap(rows[::-1])["name"] == "b"


@pytest.mark.parametrize("rows", [[], [row("a", nf_db=3.0)], [row("a", nfmin_db=2.0)],
                                  [row("a", nf_db=float("inf"), nfmin_db=2.0)],
                                  [row("a", nf_db=2.0, nfmin_db=2.1)]])
def test_least_gap_fails_on_missing_or_garbled_rows(rows):
    module = load_design()
    with pytest.raises(module.MatchError):
        module.least_gap(rows)


# ---- NOISE REFERENCE TEMPERATURE ----

def test_nf_at_t0_by_hand():
    module = load_design()
    assert module.nf_at_t0(2.0, 290.0) == pytest.approx(2.0, abs=1e-12)
    # F = 10^0.2 = 1.58489 at 300.15 K: 1 + 0.58489 x 300.15 / 290 = 1.60536, 2.0558 dB
    assert module.nf_at_t0(2.0, 300.15) == pytest.approx(2.0558, abs=1e-4)
    assert module.nf_at_t0(2.0, 280.0) < 2.0


# ---- PRINTED IMPEDANCE ----

@pytest.mark.parametrize("imag, text", [(-3.26, "50.0 - j3.3"), (3.26, "50.0 + j3.3"),
                                        (-0.04, "50.0 + j0.0"), (0.0, "50.0 + j0.0")])
def test_impedance_prints_the_sign_of_its_rounded_reactance(imag, text):
    assert load_design()._ohm(50.0, imag) == text


# ---- MATCH TO A CHOSEN RESISTANCE ----

def test_a_higher_match_resistance_takes_less_cex(tmp_path):
    # Re(Zin) ~ gm Ls / (Cpi + Cex): aiming above the port's 50 ohm needs less Cex
    from haven_sizer import block, netlist, spec
    module = load_design()
    lna = block.load(ROOT, "lna")
    table = spec.load(lna.limits)
    hand_context = netlist.hand_context(lna.sizing(), table.frequency_hz("s21_f0"))
    found = {}
    for r_match in (None, 60.0):
        found[r_match], _, _, runs = module.device_match(
            lna.folder, hand_context, table, 1.5, 4, tmp_path / f"r{r_match}", None, r_match)
        # the last run's Re(Zin) lies within its residual of the aim
        assert abs(runs[-1][1]) < 2.0
    assert found[60.0]["side_um"] < found[None]["side_um"]
    assert found[60.0]["l_g"] > found[None]["l_g"]
