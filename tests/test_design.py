import importlib.util
import math
import re
from pathlib import Path

import pytest

from haven_sizer import equations as eq

ROOT = Path(__file__).resolve().parent.parent
F0 = 20.6e9


def load_design():
    spec = importlib.util.spec_from_file_location("lna_design", ROOT / "blocks" / "lna" / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    module = load_design()
    return module, module.hand_sizes(ROOT, tmp_path_factory.mktemp("build"))


def test_spec_values_come_from_the_table(hand):
    _, result = hand
    assert result["spec"]["f0_hz"] == pytest.approx(20.6e9)
    assert result["spec"]["port_ohm"] == 50.0


def test_q1_sits_at_the_design_current(hand):
    _, result = hand
    assert result["q1_op"]["ic_q1_ma"] == pytest.approx(result["sizes"]["ic_q1_ma"], rel=1e-3)
    assert result["q1_op"]["q1_gm_s"] > 0


def test_match_holds_and_ls_is_within_its_bound(hand):
    _, result = hand
    est, sizes = result["estimates"], result["sizes"]
    assert est["zin_real_ohm"] == pytest.approx(50.0, rel=1e-6)
    assert abs(est["zin_imag_ohm"]) < 1e-6
    assert 0 < sizes["l_s_h"] <= est["l_s_largest_h"]
    assert sizes["l_g_h"] > 0


def test_ld_resonates_the_drain_node(hand):
    _, result = hand
    # 1 / ((2 pi f0)^2 C), written out here rather than through the engine's own inverse
    expected = 1.0 / ((2 * math.pi * 20.6e9) ** 2 * result["q1_op"]["drain_c_f"])
    assert result["sizes"]["l_d_h"] == pytest.approx(expected, rel=1e-9)
    assert result["sizes"]["l_d_cgd_only_h"] > result["sizes"]["l_d_h"]


def test_chosen_cex_is_the_least_noise_on_its_grid(hand):
    module, result = hand
    op = result["q1_op"]
    best = result["estimates"]["nf_db"]
    f0 = result["spec"]["f0_hz"]
    for step in (-1, 1):
        c_ex = result["sizes"]["c_ex_f"] + step * module.CEX_GRID_F
        if c_ex < 0:
            continue
        c_t = op["q1_cpi_f"] + c_ex
        l_s, l_g, r_lg = module.match_with_loss(f0, op["q1_gm_s"], c_t, 50.0, op["q1_rbx_ohm"],
                                                module.SPIRAL_Q_INPUT)
        r_ls = eq.omega(f0) * l_s / module.SPIRAL_Q_INPUT
        nf = eq.nf_db(eq.noise_factor_bipolar(f0, op["q1_gm_s"], op["q1_beta"], op["q1_rbx_ohm"],
                                              c_t, 50.0, r_lg + r_ls))
        assert nf >= best


def test_cex_grid_is_walked_whole(hand):
    _, result = hand
    est = result["estimates"]
    # 0 to 1 pF in steps of 1 fF
    assert est["cex_grid_points"] == 1001
    assert 0 < est["cex_no_match_points"] < 1001
    assert 0 <= result["sizes"]["c_ex_f"] <= 1e-12


def test_table_rows_carry_the_values_and_units(hand):
    module, result = hand
    text = module.table_text(result)
    rows = {m.group(1): (m.group(2), m.group(3))
            for m in re.finditer(r"^\| (.+?) \| (.+?) \| (.*?) \|$", text, re.M)}
    assert rows["Ls"] == (f"{result['sizes']['l_s_h'] * 1e9:.4g}", "nH")
    assert rows["Cex (PCSNIM)"] == (f"{result['sizes']['c_ex_f'] * 1e15:.4g}", "fF")
    assert rows["Cin"] == (f"{result['sizes']['c_in_f'] * 1e12:.4g}", "pF")
    assert rows["GT, hand"] == (f"{result['estimates']['gt_db']:.4g}", "dB")
    c1, l1, c2 = (float(v) for v in rows["wye C1, L1, C2"][0].split(", "))
    assert c1 == pytest.approx(result["sizes"]["c1_f"] * 1e15, rel=1e-3)
    assert l1 == pytest.approx(result["sizes"]["l1_h"] * 1e9, rel=1e-3)
    assert c2 == pytest.approx(result["sizes"]["c2_f"] * 1e15, rel=1e-3)
    assert len(rows) == len(module.ROWS) + 1


# ---- MATCH WITH LOSS ----

def test_match_with_loss_returns_a_settled_loss():
    module = load_design()
    l_s, l_g, r_lg = module.match_with_loss(F0, 0.0916, 85.6e-15, 50.0, 14.6, 15.0)
    assert r_lg == pytest.approx(eq.omega(F0) * l_g / 15.0, rel=1e-9)
    z = eq.zin_degenerated(F0, 0.0916, 85.6e-15, l_s, l_g, 14.6 + r_lg)
    assert z.real == pytest.approx(50.0, rel=1e-9)


def test_match_with_loss_fails_when_passes_run_out():
    module = load_design()
    # this point settles in its sixth pass
    module.match_with_loss(F0, 0.0916, 85.6e-15, 50.0, 14.6, 15.0, passes=6)
    with pytest.raises(eq.EquationError, match="Ct = 8.56e-14 F: .* in pass 5"):
        module.match_with_loss(F0, 0.0916, 85.6e-15, 50.0, 14.6, 15.0, passes=5)


def test_pick_cex_stops_on_a_failure_other_than_no_match():
    module = load_design()
    op = {"q1_gm_s": 0.0916, "q1_beta": 690.0, "q1_rbx_ohm": 50.0, "q1_cpi_f": 34.5e-15}
    with pytest.raises(eq.EquationError, match="leave nothing"):
        module.pick_cex(F0, op, 50.0)


def test_pick_cex_counts_the_points_without_a_match():
    module = load_design()
    op = {"q1_gm_s": 0.0916, "q1_beta": 690.0, "q1_rbx_ohm": 14.6, "q1_cpi_f": 34.5e-15}
    point = module.pick_cex(F0, op, 50.0)
    # Lg reaches 0 where gm Ls = (Rs - rb - r_lg) Ct meets Ls = 1 / (omega^2 Ct)
    c_edge = math.sqrt(0.0916 / (35.4 * eq.omega(F0) ** 2))
    assert point["no_match_points"] == pytest.approx(1001 - (c_edge - 34.5e-15) / 1e-15, abs=2)
