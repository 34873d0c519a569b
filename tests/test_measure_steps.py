import math

import jinja2
import pytest

from haven_sizer import netlist, ngspice

T_STEP = 1e-9
T_STOP = 20e-9
BAND = 0.02


def run(cases, tmp_path, name, wanted, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(cases / "ngspice"),
                                                             str(netlist.ENGINE_TEMPLATES)]),
                             undefined=jinja2.StrictUndefined)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(env.get_template(f"{name}.sp.j2").render(**values))
    return ngspice.run_deck(deck, tmp_path, wanted)


# ---- SETTLING ----

def rc_settling(tau):
    return tau * math.log(1 / BAND)


def rlc_response(t, zeta, omega):
    damped = omega * math.sqrt(1 - zeta ** 2)
    return 1 - math.exp(-zeta * omega * t) * (math.cos(damped * t)
                                               + zeta / math.sqrt(1 - zeta ** 2)
                                               * math.sin(damped * t))


def rlc_settling(zeta, omega):
    # the last time |y - 1| crosses the band: scan back from where the envelope enters it
    def outside(t):
        return abs(rlc_response(t, zeta, omega) - 1) - BAND

    t_envelope = math.log(1 / (BAND * math.sqrt(1 - zeta ** 2))) / (zeta * omega)
    samples = 200_000
    step = t_envelope / samples
    t_high = t_envelope
    while outside(t_high - step) < 0:
        t_high -= step
    t_low = t_high - step
    for _ in range(60):
        t_mid = (t_low + t_high) / 2
        if outside(t_mid) > 0:
            t_low = t_mid
        else:
            t_high = t_mid
    return (t_low + t_high) / 2


def settle(cases, tmp_path, direction, vec="v(out)", t_step=T_STEP, **circuit):
    v_from, v_to = (0, 1) if direction == "up" else (1, 0)
    figures = run(cases, tmp_path, "settle_step", ["settle_s"], v_from=v_from, v_to=v_to,
                  t_step=t_step, t_stop=T_STOP, vec=vec, **circuit)
    return figures["settle_s"]


@pytest.mark.parametrize("direction", ["up", "down"])
def test_rc_step_settles_at_tau_ln_50(cases, tmp_path, direction):
    measured = settle(cases, tmp_path, direction, r_ohm=1e3, c_f=1e-12, l_h=0)
    assert measured == pytest.approx(rc_settling(1e-9), rel=0.002)


@pytest.mark.parametrize("direction", ["up", "down"])
@pytest.mark.parametrize("zeta", [0.25, 0.35])
def test_rlc_step_settles_at_the_analytic_time(cases, tmp_path, direction, zeta):
    l_h, c_f = 10e-9, 1e-12
    omega = 1 / math.sqrt(l_h * c_f)
    r_ohm = 2 * zeta * math.sqrt(l_h / c_f)
    measured = settle(cases, tmp_path, direction, r_ohm=r_ohm, c_f=c_f, l_h=l_h)
    assert measured == pytest.approx(rlc_settling(zeta, omega), rel=0.002)


def test_rlc_cases_end_on_opposite_edges():
    # the upper edge only would read the wrong crossing in one of each pair of directions
    omega = 1e10
    edges = set()
    for zeta in (0.25, 0.35):
        t = rlc_settling(zeta, omega)
        edges.add(rlc_response(t * 0.999, zeta, omega) > 1)
    assert edges == {True, False}


def test_missing_vector_fails(cases, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        settle(cases, tmp_path, "up", vec="v(nosuchnode)", r_ohm=1e3, c_f=1e-12, l_h=0)


def test_step_after_the_run_fails(cases, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        settle(cases, tmp_path, "up", t_step=30e-9, r_ohm=1e3, c_f=1e-12, l_h=0)


# ---- START-UP ----

I_OP = 2e-3


def reach(cases, tmp_path, sense, points):
    figures = run(cases, tmp_path, "first_reach", ["reach_s"], sense=sense, i_op=I_OP,
                  points=points, t_stop=10e-6)
    return figures["reach_s"]


@pytest.mark.parametrize("sense", [1, -1])
def test_ramp_reaches_90_percent_at_its_known_time(cases, tmp_path, sense):
    # delay 1 us, ramp 2 us: 90% at 2.8 us (10% at 1.2 us, 100% at 3 us)
    points = [(0, 0), (1e-6, 0), (3e-6, I_OP)]
    assert reach(cases, tmp_path, sense, points) == pytest.approx(2.8e-6, rel=1e-3)


@pytest.mark.parametrize("sense", [1, -1])
def test_first_of_two_arrivals_is_read(cases, tmp_path, sense):
    # 90% at 1.9 us, then a dip to 50% and a second arrival at 5.8 us
    points = [(0, 0), (1e-6, 0), (2e-6, I_OP), (3e-6, I_OP), (4e-6, I_OP / 2),
              (6e-6, I_OP)]
    assert reach(cases, tmp_path, sense, points) == pytest.approx(1.9e-6, rel=1e-3)


@pytest.mark.parametrize("sense", [1, -1])
def test_current_short_of_90_percent_fails(cases, tmp_path, sense):
    points = [(0, 0), (1e-6, 0), (3e-6, 0.89 * I_OP)]
    with pytest.raises(ngspice.NgspiceError):
        reach(cases, tmp_path, sense, points)


# ---- RIPPLE ----

@pytest.mark.parametrize("per_volt, current", [(0.01, 0.01), (-0.01, 0.01), (0.01, -0.01),
                                               (0.002, 0.03), (0.03, 0.002)])
def test_ripple_in_db(cases, tmp_path, per_volt, current):
    figures = run(cases, tmp_path, "ripple_db", ["figure_db"], per_volt=per_volt,
                  current=current, per_volt_name="per_volt", ripple_v=0.06)
    expected = 20 * math.log10(1 + abs(per_volt) * 0.06 / abs(current))
    assert figures["figure_db"] == pytest.approx(expected, rel=1e-4)


def test_ripple_of_a_missing_vector_fails(cases, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        run(cases, tmp_path, "ripple_db", ["figure_db"], per_volt=0.01, current=0.01,
            per_volt_name="nosuchvec", ripple_v=0.06)
