"""The bias network's hand equations, and the reference current's hand value against ngspice."""

import importlib.util
import math
from pathlib import Path

import pytest

from haven_sizer import equations as eq

ROOT = Path(__file__).resolve().parent.parent


def load_bias():
    spec = importlib.util.spec_from_file_location("lna_bias_hand", ROOT / "blocks" / "lna" / "bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    bias = load_bias()
    return bias, bias.run(ROOT, tmp_path_factory.mktemp("build"))


def test_reference_hand_within_10_percent_at_typ_27c(checked):
    bias, result = checked
    row = result["reference"][27]
    assert abs(row["error"]) <= bias.HAND_TOLERANCE, row


def test_reference_temperature_coefficient_has_the_same_sign(checked):
    bias, result = checked
    rows = result["reference"]
    assert bias.tc_sign(rows, "i_hand_ua") == bias.tc_sign(rows, "i_sim_ua")


def test_hand_sizes_follow_the_sizing(checked):
    _, result = checked
    sizes = result["sizes"]
    assert sizes["n_ratio"] == 4
    assert sizes["i_qr_ma"] == pytest.approx(0.75)
    assert sizes["rqbf_to_rf_squares"] == pytest.approx(sizes["n_ratio"])
    assert sizes["rqbb_to_rb_squares"] == pytest.approx(sizes["n_ratio"])


def test_weak_inversion_limit_is_vt_ln_k_over_r():
    t_k = 300.15
    current = eq.beta_multiplier_current(1e6, 4, 1e-3, t_k)
    assert current == pytest.approx(eq.thermal_voltage(t_k) * math.log(4) / 1e6, rel=0.01)


def test_larger_resistor_gives_less_current_in_both_orders():
    low_r = eq.beta_multiplier_current(1000.0, 4, 5e-6, 300.15)
    high_r = eq.beta_multiplier_current(2000.0, 4, 5e-6, 300.15)
    assert low_r > high_r
    assert eq.beta_multiplier_current(2000.0, 4, 5e-6, 300.15) < \
        eq.beta_multiplier_current(1000.0, 4, 5e-6, 300.15)


@pytest.mark.parametrize("x", [-20.0, -1.0, 0.0, 3.0, 30.0])
def test_ekv_inverse_round_trip(x):
    assert eq.ekv_f_inverse(eq.ekv_f(x)) == pytest.approx(x, rel=1e-9, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: eq.beta_multiplier_current(1000.0, 1.0, 5e-6, 300.15),
    lambda: eq.beta_multiplier_current(1000.0, 0.99, 5e-6, 300.15),
    lambda: eq.beta_multiplier_current(0.0, 4, 5e-6, 300.15),
    lambda: eq.beta_multiplier_current(-1.0, 4, 5e-6, 300.15),
    lambda: eq.beta_multiplier_current(1000.0, 4, 0.0, 300.15),
    lambda: eq.ekv_f_inverse(0.0),
    lambda: eq.thermal_voltage(0.0),
])
def test_value_at_or_past_its_bound_fails(call):
    with pytest.raises(eq.EquationError):
        call()


def test_fit_needs_three_points():
    bias = load_bias()
    with pytest.raises(eq.EquationError, match="three"):
        bias.fit_ekv([(1e-5, 0.25), (4e-5, 0.33)], 300.15)
