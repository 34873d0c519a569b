import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from haven_sizer import equations as eq
from haven_sizer import sizing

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
    d = sizing.load(ROOT / "blocks" / "lna" / "sizing.yaml")
    sizes = result["sizes"]
    n_ratio = d["devices"]["q1"]["nx"] / d["devices"]["qr"]["nx"]
    assert sizes["n_ratio"] == n_ratio
    assert sizes["i_qr_ma"] == pytest.approx(d["design"]["ic_q1_ma"] / n_ratio)
    assert sizes["rqbf_to_rf_squares"] == pytest.approx(n_ratio)
    assert sizes["rqbb_to_rb_squares"] == pytest.approx(n_ratio)


def test_weak_inversion_limit_is_vt_ln_k_over_r():
    t_k = 300.15
    current = eq.beta_multiplier_current(1e6, 4, 1e-3, t_k)
    assert current == pytest.approx(eq.thermal_voltage(t_k) * math.log(4) / 1e6, rel=0.01)


@pytest.mark.parametrize("resistors", [(1000.0, 2000.0, 4000.0), (4000.0, 2000.0, 1000.0)])
def test_current_falls_as_the_resistor_grows_in_either_order(resistors):
    currents = [eq.beta_multiplier_current(r, 4, 5e-6, 300.15) for r in resistors]
    for (r_a, i_a), (r_b, i_b) in zip(zip(resistors, currents), zip(resistors[1:], currents[1:])):
        assert (i_a > i_b) == (r_a < r_b)


def test_deep_weak_inversion_current_goes_as_one_over_r():
    # Is far above the current: VT ln(K) / R, so doubling R halves the current
    low_r = eq.beta_multiplier_current(1e5, 4, 1e-2, 300.15, i_high=1e-3)
    high_r = eq.beta_multiplier_current(2e5, 4, 1e-2, 300.15, i_high=1e-3)
    assert low_r / high_r == pytest.approx(2.0, rel=0.01)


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


# ---- EKV FIT TOLERANCE ----

def fake_fit(success, residuals):
    return lambda *args, **kwargs: SimpleNamespace(success=success, fun=residuals,
                                                   x=[math.log(1e-6), 0.3, 1.3])


@pytest.mark.parametrize("worst, success, passes", [
    (0.0499, True, True),
    (0.0501, True, False),
    (-0.0501, True, False),
    (0.0, False, False),
])
def test_fit_tolerance_and_convergence(monkeypatch, worst, success, passes):
    bias = load_bias()
    monkeypatch.setattr(bias, "least_squares", fake_fit(success, [0.0, worst, 0.01]))
    points = [(1e-5, 0.25), (4e-5, 0.33), (1.6e-4, 0.45)]
    if passes:
        assert bias.fit_ekv(points, 300.15)[2] == pytest.approx(1.3)
    else:
        with pytest.raises(eq.EquationError, match="worst residual"):
            bias.fit_ekv(points, 300.15)


def test_fit_refuses_points_no_diode_can_make():
    bias = load_bias()
    # more current at a lower VGS
    with pytest.raises(eq.EquationError, match="worst residual"):
        bias.fit_ekv([(1e-5, 0.45), (4e-5, 0.33), (1.6e-4, 0.25)], 300.15)
