import math
from pathlib import Path

import jinja2
import pytest

from haven_sizer import netlist, ngspice, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "lna"
CASES = ROOT / "tests" / "cases" / "ngspice"
K_OVER_Q = 8.617333262e-5  # V/K
SECOND_METHOD = 0.05  # largest relative distance of the unity crossing from the bench's figure
SAME_PRODUCT = 0.01  # f |h21| read from the 1 GHz grid against the bench's single point
CHECK_FIGURES = ["ic_ma", "ft_ghz", "ft_unity_ghz", "ft_unity_last_ghz", "ft_swept_ghz"]
GM_FIGURES = ["ic_q1_ma", "vce_q1_v", "q1_gm_s", "q1_gx_s", "q1_heating_k", "q1_nf", "q1_tnf",
              "q1_ikf_a", "q1_re_ohm", "y21_1ghz_s", "y21_1mhz_s", "dic_dvbe_dc_s",
              "y21_tran_100khz_s", "gm_no_knee_s", "gx_no_knee_s"]


def off_by(figure, reference):
    return abs(figure / reference - 1)


def single_crossing(figures, name="ft_unity"):
    first, last = figures[f"{name}_ghz"], figures[f"{name}_last_ghz"]
    if off_by(last, first) > 1e-6:
        raise AssertionError(f"|h21| crosses 1 more than once: at {first} and {last} GHz")
    return first


def f0_hz():
    return spec.load(ROOT / "signoff" / "lna.limits.toml").frequency_hz("s21_f0")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("lna")
    netlist.render_block(BLOCK, build)
    return build


@pytest.fixture(scope="module")
def core_check(built):
    return ngspice.run_deck(built / "hand" / "core_ft_check.sp",
                            built / "hand" / "core_ft_check", CHECK_FIGURES)


@pytest.fixture(scope="module")
def q1_gm(built):
    return ngspice.run_deck(built / "hand" / "q1_gm.sp", built / "hand" / "q1_gm", GM_FIGURES)


# ---- LIMITS ----

@pytest.mark.parametrize("ratio, inside", [(1.049, True), (1.051, False),
                                           (0.951, True), (0.949, False)])
def test_second_method_limit_just_inside_and_just_past(ratio, inside):
    assert (off_by(100.0 * ratio, 100.0) <= SECOND_METHOD) is inside


def test_one_crossing_in_either_order_of_first_and_last():
    assert single_crossing({"ft_unity_ghz": 120.0, "ft_unity_last_ghz": 120.0}) == 120.0
    for first, last in ((120.0, 310.0), (310.0, 120.0)):
        with pytest.raises(AssertionError, match="more than once"):
            single_crossing({"ft_unity_ghz": first, "ft_unity_last_ghz": last})


# ---- BOTH METHODS ON IDEAL POLES ----

def run_poles(tmp_path, ft_hz, r_pole, l_pole, c_pole):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(CASES),
                                                              str(BLOCK / "templates")]),
                             undefined=jinja2.StrictUndefined)
    c_pi = 1e-12
    deck = tmp_path / "h21_poles.sp"
    deck.write_text(env.get_template("h21_poles.sp.j2").render(
        c_pi=c_pi, gm=2 * math.pi * ft_hz * c_pi, r_pole=r_pole, l_pole=l_pole, c_pole=c_pole,
        f0=f0_hz()))
    return ngspice.run_deck(deck, tmp_path, ["ft_ghz", "ft_unity_ghz", "ft_unity_last_ghz"])


def test_one_pole_gives_gm_over_2_pi_c_by_both_methods(tmp_path):
    figures = run_poles(tmp_path, 160e9, 1e-3, 1e-18, 1e-21)
    assert figures["ft_ghz"] == pytest.approx(160.0, rel=0.005)
    assert single_crossing(figures) == pytest.approx(160.0, rel=0.005)


def test_a_second_pole_at_83_ghz_pulls_the_crossing_below_the_extrapolation(tmp_path):
    ft, fp, r = 160.0, 83.0, 1e3
    figures = run_poles(tmp_path, ft * 1e9, r, 1e-18, 1 / (2 * math.pi * r * fp * 1e9))
    f0 = f0_hz() / 1e9
    crossing = math.sqrt(fp ** 2 / 2 * (math.sqrt(1 + 4 * ft ** 2 / fp ** 2) - 1))
    assert figures["ft_ghz"] == pytest.approx(ft / math.sqrt(1 + (f0 / fp) ** 2), rel=0.005)
    assert single_crossing(figures) == pytest.approx(crossing, rel=0.005)
    assert off_by(single_crossing(figures), figures["ft_ghz"]) > SECOND_METHOD


def test_a_crossing_that_comes_back_is_caught(tmp_path):
    # Q = 10 peak at 600 GHz, where one pole alone leaves |h21| = 0.27
    c, fr = 1e-15, 600e9
    l = 1 / ((2 * math.pi * fr) ** 2 * c)
    figures = run_poles(tmp_path, 160e9, math.sqrt(l / c) / 10, l, c)
    with pytest.raises(AssertionError, match="more than once"):
        single_crossing(figures)


def test_no_crossing_on_the_grid_fails_the_run(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        run_poles(tmp_path, 5e9, 1e-3, 1e-18, 1e-21)


# ---- THE CORE ----

def test_bench_and_check_run_one_circuit_and_one_figure(built):
    context = sizing.load(BLOCK / "sizing.yaml")
    shared = netlist.environment(BLOCK / "benches").get_template("core_bench.jinja").module
    bench = (built / "benches" / "core.sp").read_text()
    check = (built / "hand" / "core_ft_check.sp").read_text()
    for part in (shared.core_drive(context["design"]), shared.core_op(), shared.ft_at(f0_hz())):
        assert str(part) in bench
        assert str(part) in check


def test_servo_holds_the_design_current(core_check):
    design = sizing.load(BLOCK / "sizing.yaml")["design"]
    assert core_check["ic_ma"] == pytest.approx(design["ic_q1_ma"], rel=1e-3)


def test_bench_figure_is_f0_times_h21_read_from_the_sweep(core_check):
    assert off_by(core_check["ft_swept_ghz"], core_check["ft_ghz"]) <= SAME_PRODUCT


def test_the_core_crosses_unity_once(core_check):
    single_crossing(core_check)


@pytest.mark.xfail(strict=True, reason=(
    "miss:core_ft_unity: typ, 27 C, |h21| of the drain falls through 1 at 85.4 GHz against "
    "f0 |h21(f0)| = 115.9 GHz at 1.5 mA (ratio 0.737; 116.7 against 156.2 GHz at 3 mA); M2's "
    "source node is a pole below ft"))
def test_unity_crossing_within_5_percent_of_the_bench_figure(core_check):
    assert off_by(single_crossing(core_check), core_check["ft_ghz"]) <= SECOND_METHOD


def test_a_check_without_the_core_netlist_fails(tmp_path):
    netlist.render_block(BLOCK, tmp_path)
    (tmp_path / "netlists" / "lna_core.spice").unlink()
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_deck(tmp_path / "hand" / "core_ft_check.sp",
                         tmp_path / "hand" / "core_ft_check", CHECK_FIGURES)


def test_a_check_on_a_garbled_core_netlist_fails(tmp_path):
    netlist.render_block(BLOCK, tmp_path)
    cell = tmp_path / "netlists" / "lna_core.spice"
    cell.write_text(cell.read_text().replace("npn13G2", "nokit_npn"))
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_deck(tmp_path / "hand" / "core_ft_check.sp",
                         tmp_path / "hand" / "core_ft_check", CHECK_FIGURES)


# ---- Q1'S GM ----

def test_gm_deck_sits_at_q1_ops_point(built, q1_gm):
    op = ngspice.run_deck(built / "hand" / "q1_op.sp", built / "hand" / "q1_op",
                          ["q1_gm_s", "vce_q1_v"])
    assert q1_gm["q1_gm_s"] == pytest.approx(op["q1_gm_s"], rel=1e-4)
    assert q1_gm["vce_q1_v"] == pytest.approx(op["vce_q1_v"], rel=1e-4)


def test_gm_without_the_knee_is_ic_over_nf_vt_at_the_device_temperature(q1_gm):
    heating = q1_gm["q1_heating_k"]
    vt = K_OVER_Q * (273.15 + 27 + heating)
    nf = q1_gm["q1_nf"] * (1 + q1_gm["q1_tnf"] * heating)
    hand = q1_gm["ic_q1_ma"] / 1e3 / (nf * vt)
    assert q1_gm["gm_no_knee_s"] == pytest.approx(hand, rel=0.01)


def test_the_knee_takes_the_rest(q1_gm):
    # qb = (q1 + sqrt(q1^2 + 4 q2)) / 2 with q2 = qb Ic / IKF, so qb - q1 = Ic / IKF; the
    # intrinsic base conductance is qb / RBI, so gx over gx without the knee is qb / q1
    ratio = q1_gm["q1_gx_s"] / q1_gm["gx_no_knee_s"]
    q1 = q1_gm["ic_q1_ma"] / 1e3 / q1_gm["q1_ikf_a"] / (ratio - 1)
    qb = ratio * q1
    hand = q1_gm["gm_no_knee_s"] * (1 - (qb - q1) / (2 * qb - q1))
    assert q1_gm["q1_gm_s"] == pytest.approx(hand, rel=0.01)


def test_outer_y21_at_1_ghz_is_gm_degenerated_by_re(q1_gm):
    gm = q1_gm["q1_gm_s"]
    assert q1_gm["y21_1ghz_s"] == pytest.approx(gm / (1 + gm * q1_gm["q1_re_ohm"]), rel=0.01)


def test_dc_slope_matches_a_transient_at_100_khz(q1_gm):
    assert q1_gm["y21_tran_100khz_s"] == pytest.approx(q1_gm["dic_dvbe_dc_s"], rel=0.01)
