import jinja2
import pytest

from haven_sizer import equations as eq
from haven_sizer import ngspice

F0 = 20.6e9


def run_case(cases, tmp_path, name, wanted, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(cases / "ngspice")),
                             undefined=jinja2.StrictUndefined)
    deck = tmp_path / name
    deck.write_text(env.get_template(f"{name}.j2").render(**values))
    return ngspice.run_deck(deck, tmp_path, wanted)


def test_ideal_lc_peaks_at_the_computed_f0(cases, tmp_path):
    c = eq.c_for_f0(1e-9, F0)
    figures = run_case(cases, tmp_path, "lc_peak.sp", ["f_peak_hz"],
                       l_h=1e-9, c_f=c, f_low=18e9, f_high=23e9)
    assert figures["f_peak_hz"] == pytest.approx(F0, rel=0.005)


def test_match_solver_gives_50_ohm_in_ngspice(cases, tmp_path):
    gm, c_t, r_b = 0.0916, 85.6e-15, 14.6
    l_s, l_g = eq.solve_match(F0, gm, c_t, 50.0, r_b)
    figures = run_case(cases, tmp_path, "match_zin.sp", ["zin_real_ohm", "zin_imag_ohm"],
                       r_b=r_b, l_g=l_g, c_t=c_t, gm=gm, l_s=l_s, f0=F0)
    assert figures["zin_real_ohm"] == pytest.approx(50.0, rel=0.02)
    assert abs(figures["zin_imag_ohm"]) <= 0.02 * 50.0


def test_bipolar_noise_factor_against_ngspice_noise(cases, tmp_path):
    f, gm, beta, r_b, c_t, r_s, r_loss = F0, 0.0916, 690.0, 14.6, 85.6e-15, 50.0, 5.8
    hand = eq.noise_factor_bipolar(f, gm, beta, r_b, c_t, r_s, r_loss)
    g_in = gm / 2 * (1 / beta + (eq.omega(f) * c_t / gm) ** 2)
    figures = run_case(cases, tmp_path, "bipolar_noise.sp", ["f_from_noise"],
                       r_source=r_s, r_series=r_b + r_loss, gm=gm, g_in_root=g_in ** 0.5,
                       f=f)
    assert figures["f_from_noise"] == pytest.approx(hand, rel=1e-4)


def test_transducer_gain_and_input_q_against_an_ideal_stage(cases, tmp_path):
    gm, c_t, r_b, r_s, r_p = 0.0916, 85.6e-15, 14.6, 50.0, 1205.0
    l_s, l_g = eq.solve_match(F0, gm, c_t, r_s, r_b)
    c_d = 29.5e-15
    c1, l1, c2 = eq.wye_match(F0, r_p, r_s, 1.0)
    figures = run_case(cases, tmp_path, "transducer_gain.sp", ["gt_db", "q_in"],
                       r_source=r_s, r_b=r_b, l_g=l_g, c_t=c_t, gm=gm, l_s=l_s,
                       l_d=eq.l_for_f0(c_d, F0), c_d=c_d, r_p=r_p, c1=c1, l1=l1, c2=c2, f0=F0)
    gain = eq.transducer_gain(F0, gm, c_t, r_s, r_p)
    assert 10 ** (figures["gt_db"] / 10) == pytest.approx(gain, rel=0.01)
    assert figures["q_in"] == pytest.approx(eq.q_input_matched(F0, c_t, 2 * r_s), rel=0.01)
