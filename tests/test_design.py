"""The LNA's hand sizes (blocks/lna/design.py): one .op of the kit's models, then the equations."""

import importlib.util

import pytest

from haven_sizer import equations as eq


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("lna_design", root / "blocks" / "lna" / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, module.hand_sizes(root, tmp_path_factory.mktemp("build"))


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
    f = eq.resonance_f0(result["sizes"]["l_d_h"], result["q1_op"]["drain_c_f"])
    assert f == pytest.approx(20.6e9, rel=1e-9)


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


def test_table_has_units(hand):
    module, result = hand
    text = module.table_text(result)
    assert "| Ls | " in text and "nH" in text
