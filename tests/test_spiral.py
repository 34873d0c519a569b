import math
import os
import re
from pathlib import Path

import pytest

from haven_sizer import netlist, ngspice, sizing, spiral

F0 = 20.6e9
LEAST = (2.0, 2.0, 7.65, 3)       # the least three-turn spiral (DR-13)
LG = (5.0, 2.0, 42.05, 3)


def geometry(*values):
    return spiral.Geometry(*values)


# ---- GEOMETRY ----

def test_least_spiral_sizes_by_hand():
    g = geometry(*LEAST)
    # d_out = 7.65 + 2 x 3 x 2 + 2 x 2 x 2
    assert g.d_out_um == pytest.approx(27.65)
    assert g.d_avg_um == pytest.approx(17.65)
    assert g.fill == pytest.approx(20 / 35.30, rel=1e-6)


def test_least_d_is_the_probes():
    assert spiral.least_d_um(2.0, 2.0, 3) == 7.65
    geometry(2.0, 2.0, 7.65, 3)
    with pytest.raises(spiral.SpiralError, match="at least 7.65"):
        geometry(2.0, 2.0, 7.64, 3)


@pytest.mark.parametrize("values, words", [
    ((1.99, 2.0, 30.0, 3), "w = 1.99 um is past its bound"),
    ((2.0, 1.99, 30.0, 3), "s = 1.99 um is past its bound"),
    ((2.0, 2.0, 30.005, 3), "off the 0.01 um grid"),
    ((2.0, 2.0, 200.01, 3), "at most 200"),
    ((2.0, 2.0, 30.0, 0), "must be 1 to 8"),
    ((2.0, 2.0, 30.0, 9), "must be 1 to 8"),
    ((2.0, 2.0, 30.0, 3.0), "not a whole number"),
    ((2.0, 2.0, 30.0, True), "not a whole number"),
    (("2", 2.0, 30.0, 3), "not a number"),
    ((2.0, float("nan"), 30.0, 3), "not a finite number"),
])
def test_geometry_past_a_bound_fails(values, words):
    with pytest.raises(spiral.SpiralError, match=words):
        geometry(*values)


def test_geometry_at_its_bounds_loads():
    geometry(2.0, 2.0, 200.0, 8)
    geometry(2.0, 2.0, spiral.least_d_um(2.0, 2.0, 1), 1)


@pytest.mark.parametrize("values", [LEAST, (2.0, 2.0, 15.48, 3), (3.0, 2.0, 20.0, 4),
                                    LG, (4.0, 3.0, 40.0, 5), (2.0, 2.0, 30.0, 2)])
def test_landings_are_the_drawings(values):
    from haven_sizer.layout import spiral as drawing
    drawn = drawing.draw(*values).landings
    assert [(item.ring, item.site, item.vias) for item in drawn] == \
        [(item.ring, "side", item.vias) for item in spiral.landings_of(*values)]


def test_least_spiral_landings_by_hand():
    # docs/lna_spiral_probe.md: 1, 3, 3 and 5 TopVia2
    assert [item.vias for item in spiral.landings_of(*LEAST)] == [1, 3, 3, 5]


@pytest.mark.parametrize("values", [LEAST, (2.0, 2.0, 20.0, 1), (3.0, 2.0, 20.0, 2), LG,
                                    (2.0, 3.0, 12.0, 4)])
def test_centre_line_runs_lead_to_lead_at_the_closed_form_length(values):
    g = geometry(*values)
    points = spiral.centre_line(g)
    outer = g.radius_um(g.nr_r - 1)
    lead = (g.w_um + g.s_um) / 2
    assert points[0] == pytest.approx((-lead, -outer))
    assert points[-1] == pytest.approx((lead, -outer))
    # the centre line keeps a crossing's end on the octagon where the probe keeps it on the
    # flat's line, which moves the least d's length by 1 nm
    assert spiral.path_length_um(points) == pytest.approx(spiral.centre_length_um(g), rel=2e-5)


def test_least_spiral_centre_line_by_hand():
    # sum of 16 r tan(pi/8) for r = 4.825, 8.825, 12.825, plus 2 x 2 x 4 x (sqrt 2 - 1), less 4
    assert spiral.centre_length_um(geometry(*LEAST)) == pytest.approx(178.09, abs=0.01)


# ---- INDUCTANCE ----

def test_sheet_inductance_by_hand():
    # mu0 x 9 x 17.65 um x 1.07 / 2 x (ln(2.29 / 0.5666) + 0.19 x 0.5666^2)
    assert spiral.sheet_inductance_h(geometry(*LEAST)) == pytest.approx(0.1557e-9, rel=1e-3)


def test_other_closed_forms_by_hand():
    # modified Wheeler: 2.25 mu0 9 x 17.65 um / (1 + 3.55 x 0.5666)
    # monomial: 1.33e-3 x 27.65^-1.21 x 2^-0.163 x 17.65^2.43 x 3^1.75 x 2^-0.049 nH
    g = geometry(*LEAST)
    assert spiral.wheeler_inductance_h(g) == pytest.approx(0.1491e-9, rel=1e-3)
    assert spiral.monomial_inductance_h(g) == pytest.approx(0.1515e-9, rel=1e-3)


def grover_parallel_h(length, distance):
    # two equal parallel filaments side by side (Grover)
    ratio = length / distance
    return spiral.MU0 * length / (2 * math.pi) * (
        math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def test_filament_mutual_matches_grovers_parallel_pair():
    length, distance = 10e-6, 3e-6
    first = ((0.0, 0.0), (length, 0.0))
    assert spiral.filament_mutual_h(first, ((0.0, distance), (length, distance))) == \
        pytest.approx(grover_parallel_h(length, distance), rel=1e-6)
    assert spiral.filament_mutual_h(first, ((length, distance), (0.0, distance))) == \
        pytest.approx(-grover_parallel_h(length, distance), rel=1e-6)


def test_filament_mutual_of_a_right_angle_is_zero_and_of_a_corner_is_finite():
    assert spiral.filament_mutual_h(((0, 0), (1e-5, 0)), ((1e-5, 0), (1e-5, 1e-5))) == 0.0
    corner = spiral.filament_mutual_h(((0, 0), (1e-5, 0)), ((1e-5, 0), (2e-5, 1e-5)))
    assert 0 < corner < spiral.bar_self_h(1e-5, 1e-6, 1e-6)


def test_collinear_filaments_in_a_row_match_the_closed_form():
    # M = mu0 / 4 pi x (L1+L2) ln(L1+L2) - L1 ln L1 - L2 ln L2, for gap 0 (Grover)
    a, b = 4e-6, 6e-6
    expected = spiral.MU0 / (4 * math.pi) * ((a + b) * math.log(a + b) - a * math.log(a)
                                              - b * math.log(b))
    found = spiral.filament_mutual_h(((0, 0), (a, 0)), ((a, 0), (a + b, 0)))
    assert found == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("first, second, words", [
    (((0, 0), (1e-5, 0)), ((5e-6, 0), (2e-5, 0)), "overlap"),
    (((0, 0), (0, 0)), ((5e-6, 0), (2e-5, 0)), "no length"),
])
def test_garbled_filaments_fail(first, second, words):
    with pytest.raises(spiral.SpiralError, match=words):
        spiral.filament_mutual_h(first, second)


@pytest.mark.parametrize("order", [1, -1])
def test_filaments_within_a_billionth_of_the_longer_ones_length_overlap(order):
    # 0.1 mm over the middle of 1 mm: 0.3 pm off its line is 3e-10 of the longer filament and
    # 3e-9 of the shorter, 1.5 pm is 1.5e-9 of the longer
    line = ((0.0, 0.0), (1e-3, 0.0))
    near = (((0.45e-3, 3e-13), (0.55e-3, 3e-13)), line)[::order]
    with pytest.raises(spiral.SpiralError, match="overlap"):
        spiral.filament_mutual_h(*near)
    apart = (((0.45e-3, 1.5e-12), (0.55e-3, 1.5e-12)), line)[::order]
    assert 0 < spiral.filament_mutual_h(*apart) < math.inf


def test_partial_sum_of_a_square_loop_is_its_hand_assembly():
    side, width, thick = 20.0, 2.0, 3.0
    points = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    self_h = spiral.bar_self_h(side * 1e-6, width * 1e-6, thick * 1e-6)
    # the two pairs of opposite sides carry opposite currents; the corners are at right angles
    expected = 4 * self_h - 4 * grover_parallel_h(side * 1e-6, side * 1e-6)
    assert spiral.partial_inductance_h(points, width, thick) == pytest.approx(expected, rel=1e-6)


def test_partial_sum_of_no_piece_fails():
    with pytest.raises(spiral.SpiralError, match="no straight piece"):
        spiral.partial_inductance_h([(0, 0), (0, 0)], 2.0, 3.0)


def test_greenhouse_sum_is_within_ten_percent_of_the_current_sheet_at_lg():
    # Lg's geometry with TopMetal2's 3 um: 0.677 nH against 0.744 nH
    g = geometry(*LG)
    summed = spiral.summed_inductance_h(g)
    assert summed == pytest.approx(spiral.sheet_inductance_h(g), rel=0.10)


def test_thin_sheet_sum_is_within_three_percent_of_the_current_sheet_at_the_least_d():
    # the probe's finding, 2.0 %, by our own sum
    g = geometry(*LEAST)
    assert spiral.summed_inductance_h(g, 0.1) == \
        pytest.approx(spiral.sheet_inductance_h(g), rel=0.03)


# ---- RESISTANCE AND CAPACITANCE ----

def test_skin_depths_by_hand():
    # sqrt(rho / (pi f mu0)) with rho = R_sq x t
    assert spiral.skin_depth_m(0.011, 3.0, F0) == pytest.approx(0.637e-6, rel=1e-3)
    assert spiral.skin_depth_m(0.018, 2.0, F0) == pytest.approx(0.665e-6, rel=1e-3)
    with pytest.raises(spiral.SpiralError):
        spiral.skin_depth_m(0.011, 3.0, 0.0)


def test_skin_factor_is_one_when_the_depth_fills_the_section():
    assert spiral.skin_factor(2.0, 3.0, 1.0e-6) == 1.0
    assert spiral.skin_factor(2.0, 3.0, 0.637e-6) == pytest.approx(1.264, rel=1e-3)


def test_a_strip_narrower_than_two_skin_depths_keeps_its_dc_resistance():
    # TopMetal2 at 5 GHz: a skin depth of 1.293 um, so the least width of 2 um is under 2.59 um
    assert spiral.skin_factor(2.0, 3.0, 1.2e-6) == 1.0
    depth = spiral.skin_depth_m(0.011, 3.0, 5e9)
    assert depth == pytest.approx(1.293e-6, rel=1e-3)
    assert spiral.skin_factor(2.0, 3.0, depth) == 1.0
    assert spiral.resistance(geometry(*LEAST), 5e9) == spiral.resistance(geometry(*LEAST))


def test_least_spiral_resistance_by_hand():
    # TopMetal1: quarter turns of rings 0, 1, 1, 2 (7.994, 14.621, 14.621, 21.248 um) less half
    # a pitch each, and two diagonals of 4 sqrt 2: 61.80 um. TopMetal2: 178.09 - 61.80 um.
    tm1, tm2 = 61.80, 178.09 - 61.80
    by_hand = (1.264 * 0.011 * tm2 / 2 + 1.126 * 0.018 * tm1 / 2
               + 1.1 * (1 + 1 / 3 + 1 / 3 + 1 / 5))
    assert by_hand == pytest.approx(3.488, abs=0.002)
    found = spiral.resistance(geometry(*LEAST), F0)
    assert found.ohm == pytest.approx(by_hand, rel=2e-3)
    assert found.via_ohm == pytest.approx(2.0533, rel=1e-4)
    # the probe's R from the drawn areas is 3.51 ohm
    assert found.ohm == pytest.approx(3.51, rel=0.02)
    assert spiral.resistance(geometry(*LEAST)).ohm == pytest.approx(3.24, rel=0.01)


def test_least_spiral_oxide_capacitance_by_hand():
    # band 0.8284 x (27.65^2 - 7.65^2) = 584.9 um2, TopMetal1 2 x 61.80 = 123.6 um2;
    # eps = 36.30 aF/um; plate 36.30 x ((584.9 - 123.6) / 9.73 + 123.6 / 4.93) = 2631 aF;
    # fringe 36.30 x 1.40 x (3 / 9.73)^0.222 x 3.3137 x (7.65 + 27.65) = 4577 aF
    assert spiral.oxide_capacitance_f(geometry(*LEAST)) == pytest.approx(7.21e-15, rel=2e-3)


def test_model_q_and_self_resonance_by_hand():
    m = spiral.model(geometry(*LEAST), F0)
    # R and C small: SRF near 1 / (2 pi sqrt(L C / 2)) = 212 GHz, Q near 2 pi f L / R = 5.78
    assert m.srf_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(m.l_h * m.c_f / 2)), rel=0.01)
    assert m.srf_hz == pytest.approx(212e9, rel=0.01)
    assert m.series_q == pytest.approx(5.78, rel=0.01)
    assert m.q() == pytest.approx(5.73, rel=0.01)
    assert m.port_z(F0, oxide=False) == m.series_z(F0)


def test_model_without_self_resonance_fails():
    with pytest.raises(spiral.SpiralError, match="no self-resonance"):
        spiral.Model(1e-9, 1e3, 1e-12, F0).srf_hz


def test_crowding_ratio_by_hand():
    # f_crit = 3.1 / (2 pi mu0) x (w + s) / w^2 x 0.011: 4.319 GHz at w = s = 2 um,
    # 1.209 GHz at w = 5 um, s = 2 um
    assert spiral.crowding_ratio(geometry(*LEAST), F0) == pytest.approx(20.6 / 4.319, rel=1e-3)
    assert spiral.crowding_ratio(geometry(*LG), F0) == pytest.approx(20.6 / 1.209, rel=1e-3)


@pytest.mark.parametrize("f_hz", [0.0, -1.0, "20.6G", None, True])
def test_crowding_ratio_of_a_garbled_frequency_fails(f_hz):
    with pytest.raises(spiral.SpiralError, match="must be above 0"):
        spiral.crowding_ratio(geometry(*LEAST), f_hz)


# ---- SCALES ----

def test_scales_multiply_r_and_l_and_leave_c():
    g = geometry(*LG)
    plain = spiral.model(g, F0)
    scaled = spiral.model(g, F0, r_scale=1.6, l_scale=0.91)
    assert scaled.r_ohm == pytest.approx(1.6 * plain.r_ohm, rel=1e-12)
    assert scaled.l_h == pytest.approx(0.91 * plain.l_h, rel=1e-12)
    assert scaled.c_f == plain.c_f
    assert spiral.model(g, F0, r_scale=1, l_scale=1) == plain


def test_a_scale_just_above_zero_works():
    found = spiral.model(geometry(*LEAST), F0, r_scale=1e-9, l_scale=1e-9)
    assert found.r_ohm > 0 and found.l_h > 0


@pytest.mark.parametrize("name", ["r_scale", "l_scale"])
@pytest.mark.parametrize("value, words", [
    (0.0, "past its bound"), (0, "past its bound"), (-1e-9, "past its bound"),
    (-1.6, "past its bound"), (float("nan"), "past its bound"), (float("inf"), "past its bound"),
    ("1.6", "not a number"), (None, "not a number"), (True, "not a number"),
])
def test_a_scale_not_above_zero_or_garbled_fails(name, value, words):
    with pytest.raises(spiral.SpiralError, match=f"{name} = .* {words}"):
        spiral.model(geometry(*LEAST), F0, **{name: value})


def test_sum_lscale_puts_the_model_at_the_greenhouse_sum():
    inductor = {"w_um": 5.0, "s_um": 2.0, "d_um": 42.05, "nr_r": 3}
    scale = spiral.sum_lscale(inductor)
    g = geometry(*LG)
    assert scale == pytest.approx(spiral.summed_inductance_h(g) / spiral.sheet_inductance_h(g))
    assert spiral.model(g, F0, l_scale=scale).l_h == pytest.approx(spiral.summed_inductance_h(g))
    # the sum is below the current sheet at TopMetal2's thickness (DR-23)
    assert 0.85 < scale < 0.95


def test_sum_lscale_of_a_garbled_inductor_fails():
    with pytest.raises(spiral.SpiralError, match="no nr_r"):
        spiral.sum_lscale({"w_um": 5.0, "s_um": 2.0, "d_um": 42.05})
    with pytest.raises(spiral.SpiralError, match="not a mapping"):
        spiral.sum_lscale(None)


# ---- THE KIT'S ONE-TURN ESTIMATE ----

def test_kit_figures_by_hand():
    found = spiral.kit_figures(F0)
    # the ring: 16 x 8.74 x tan(pi/8) less 4.1 um, 53.82 um of 2 um TopMetal2
    assert found["r_dc_ohm"] == pytest.approx(0.011 * 53.82 / 2, rel=1e-3)
    assert found["r_ohm"] == pytest.approx(1.264 * 0.011 * 53.82 / 2, rel=1e-3)
    # two leads of 31 um, 15.5 squares each
    assert found["r_dc_leads_ohm"] - found["r_dc_ohm"] == pytest.approx(0.341, rel=1e-9)
    assert found["r_leads_ohm"] - found["r_ohm"] == pytest.approx(1.264 * 0.341, rel=1e-3)
    assert found["sheet_h"] == pytest.approx(35.2e-12, rel=2e-3)
    assert found["sum_h"] == pytest.approx(24.4e-12, rel=2e-3)
    # the leads carry opposite currents 4.1 um apart: about 2 (19.0 - 11.4) pH more
    assert found["sum_leads_h"] - found["sum_h"] == pytest.approx(15e-12, rel=0.15)
    # 0.011 x 577.7 / 637.0 mohm/sq; the skin factor 577.7 / 296.0 = 1.95 near 65 GHz
    assert found["ohm_sq_at_estimate"] == pytest.approx(0.011 * 577.7 / 637.0, rel=1e-3)
    g = geometry(*spiral.KIT_ONE_TURN)
    assert spiral.resistance(g, found["f_at_estimate_hz"]).ohm == pytest.approx(0.5777, rel=1e-9)
    assert found["f_at_estimate_hz"] == pytest.approx(64.9e9, rel=1e-3)


@pytest.mark.parametrize("estimate_ohm", [0.374, 0.296, 2.87])
def test_kit_estimate_the_ring_cannot_reach_fails(monkeypatch, estimate_ohm):
    # the ring gives 374.2 mohm at f0 and 2.861 ohm at 100 f0
    monkeypatch.setattr(spiral, "KIT_R_OHM", estimate_ohm)
    with pytest.raises(spiral.SpiralError, match="does not reach rEstim"):
        spiral.kit_figures(F0)


# ---- SOLVER ----

def test_solver_finds_the_least_d_for_its_own_inductance():
    target = spiral.sheet_inductance_h(geometry(*LEAST))
    assert spiral.solve_d(target, 2.0, 2.0, 3) == 7.65


@pytest.mark.parametrize("share, expected", [(0.49, 42.05), (0.51, 42.06)])
def test_solver_picks_the_nearer_grid_point(share, expected):
    low = spiral.sheet_inductance_h(geometry(5.0, 2.0, 42.05, 3))
    high = spiral.sheet_inductance_h(geometry(5.0, 2.0, 42.06, 3))
    assert spiral.solve_d(low + share * (high - low), 5.0, 2.0, 3) == expected


def test_solver_past_either_end_fails():
    least = spiral.sheet_inductance_h(geometry(*LEAST))
    step = spiral.sheet_inductance_h(geometry(2.0, 2.0, 7.66, 3)) - least
    assert spiral.solve_d(least - 0.49 * step, 2.0, 2.0, 3) == 7.65
    with pytest.raises(spiral.SpiralError, match="below"):
        spiral.solve_d(least - 0.51 * step, 2.0, 2.0, 3)
    largest = spiral.sheet_inductance_h(geometry(2.0, 2.0, 200.0, 3))
    assert spiral.solve_d(largest, 2.0, 2.0, 3) == 200.0
    with pytest.raises(spiral.SpiralError, match="above"):
        spiral.solve_d(largest * 1.001, 2.0, 2.0, 3)


@pytest.mark.parametrize("target", [0.0, -1e-9, float("nan"), "1n", None])
def test_solver_of_a_garbled_target_fails(target):
    with pytest.raises(spiral.SpiralError, match="target L"):
        spiral.solve_d(target, 2.0, 2.0, 3)


def test_as_ideal_of_a_garbled_inductor_fails():
    with pytest.raises(spiral.SpiralError, match="no d_um"):
        spiral.as_ideal({"w_um": 2.0, "s_um": 2.0, "nr_r": 3}, F0)
    with pytest.raises(spiral.SpiralError, match="not a mapping"):
        spiral.as_ideal("0.156 nH", F0)


# ---- THE KIT'S PARASITIC TECHNOLOGY FILE ----

def itf_layers():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set: the kit's parasitic technology file can't be read"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    assert path.is_file(), f"{path} is missing"
    layers = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if match:
            fields = dict(re.findall(r"(\w+)=(\S+)", match.group(3)))
            layers.append((match.group(1), match.group(2), fields))
    assert layers, f"{path} holds no layer"
    return layers


def test_constants_are_the_parasitic_technology_files():
    layers = itf_layers()
    conductors = {name: fields for kind, name, fields in layers if kind == "CONDUCTOR"}
    vias = {name: fields for kind, name, fields in layers if kind == "VIA"}
    assert float(conductors["TopMetal2"]["RPSQ"]) == spiral.TM2_OHM_SQ
    assert float(conductors["TopMetal2"]["THICKNESS"]) == spiral.TM2_THICK_UM
    assert float(conductors["TopMetal1"]["RPSQ"]) == spiral.TM1_OHM_SQ
    assert float(conductors["TopMetal1"]["THICKNESS"]) == spiral.TM1_THICK_UM
    assert float(conductors["Metal1"]["THICKNESS"]) == spiral.METAL1_THICK_UM
    assert float(vias["TopVia2"]["RPV"]) == spiral.TV2_OHM


def test_dielectric_stack_is_the_parasitic_technology_files():
    # listed top down; a conductor stands on the dielectric listed next below it
    stack = list(reversed([(kind, name, fields) for kind, name, fields in itf_layers()
                           if kind != "VIA"]))
    height, foot = 0.0, {}
    below = []
    for kind, name, fields in stack:
        if kind == "DIELECTRIC":
            height += float(fields["THICKNESS"])
            below.append((name, float(fields["THICKNESS"]), float(fields["ER"])))
        else:
            foot[name] = (height, list(below))
    metal1_top = foot["Metal1"][0] + spiral.METAL1_THICK_UM
    assert foot["TopMetal2"][0] - metal1_top == pytest.approx(spiral.TM2_HEIGHT_UM, abs=1e-9)
    assert foot["TopMetal1"][0] - metal1_top == pytest.approx(spiral.TM1_HEIGHT_UM, abs=1e-9)
    between = foot["TopMetal2"][1][len(foot["Metal1"][1]):]
    assert tuple(between) == spiral.UNDER_TM2


# ---- SPICE MODEL ----

def spice_z(tmp_path, cases, f0=F0):
    """Z into LA at f0 for each case, (geometry, oxide) or (geometry, oxide, instance parameters
    such as "rscale=1.6")."""
    model = netlist.render_spiral_model(tmp_path / "spiral_model.spice", f0)
    lines = ["* inductor2 against spiral.py", f".include {model}"]
    control = ["ac lin 1 {0} {0}".format(f0)]
    for number, (values, oxide, *extra) in enumerate(cases):
        w, s, d, turns = values
        lines.append(f"X{number} p{number} 0 0 inductor2 w={w}u s={s}u d={d}u nr_r={turns} "
                     f"oxide={oxide}" + "".join(f" {item}" for item in extra))
        lines.append(f"I{number} 0 p{number} dc 0 ac 1")
        control += [f"let re{number} = real(v(p{number}))", f"let im{number} = imag(v(p{number}))",
                    f'echo "re{number} = $&re{number}"', f'echo "im{number} = $&im{number}"']
    deck = tmp_path / "z.sp"
    deck.write_text("\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n")
    wanted = [f"{part}{number}" for number in range(len(cases)) for part in ("re", "im")]
    figures = ngspice.run_deck(deck, tmp_path / "run", wanted)
    return [complex(figures[f"re{n}"], figures[f"im{n}"]) for n in range(len(cases))]


def test_spice_model_and_python_agree_on_the_impedance_at_f0(tmp_path):
    cases = [(LEAST, 1), (LG, 1), ((3.0, 2.0, 20.0, 5), 1), ((3.0, 2.0, 20.0, 5), 0),
             ((2.0, 2.0, 14.48, 1), 1)]
    for (values, oxide), found in zip(cases, spice_z(tmp_path, cases)):
        expected = spiral.model(geometry(*values), F0).port_z(F0, oxide=bool(oxide))
        assert abs(found - expected) <= 1e-3 * abs(expected), values


def test_spice_model_and_python_agree_at_other_scales(tmp_path):
    cases = [(LEAST, 1, 1.6, 1.0), (LG, 1, 1.0, 0.91), (LG, 0, 1.6, 0.86),
             ((3.0, 2.0, 20.0, 5), 1, 0.5, 1.2), ((2.0, 2.0, 14.48, 1), 1, 1.95, 0.9),
             (LEAST, 0, 1e-9, 1e-9)]
    spice_cases = [(values, oxide, f"rscale={r_scale:g}", f"lscale={l_scale:g}")
                   for values, oxide, r_scale, l_scale in cases]
    for (values, oxide, r_scale, l_scale), found in zip(cases, spice_z(tmp_path, spice_cases)):
        expected = spiral.model(geometry(*values), F0, r_scale=r_scale,
                                l_scale=l_scale).port_z(F0, oxide=bool(oxide))
        assert abs(found - expected) <= 1e-3 * abs(expected), (values, r_scale, l_scale)


def test_spice_model_and_python_agree_where_the_skin_depth_exceeds_half_the_width(tmp_path):
    # at 5 GHz both take 2 um of TopMetal2 as carrying current through its whole section
    f0 = 5e9
    cases = [(LEAST, 1), (LG, 1)]
    for (values, oxide), found in zip(cases, spice_z(tmp_path, cases, f0)):
        expected = spiral.model(geometry(*values), f0).port_z(f0, oxide=bool(oxide))
        assert abs(found - expected) <= 1e-3 * abs(expected), values


@pytest.mark.parametrize("values", [(2.0, 2.0, 7.64, 3), (2.0, 2.0, 30.0, 9), (1.99, 2.0, 30.0, 3),
                                    (2.0, 2.0, 14.47, 1)])
def test_spice_model_of_a_geometry_it_cannot_draw_stops_the_run(tmp_path, values):
    with pytest.raises(ngspice.NgspiceError):
        spice_z(tmp_path, [(values, 1)])


@pytest.mark.parametrize("scale", ["rscale=0", "rscale=-1.6", "lscale=0", "lscale=-0.5"])
def test_spice_model_with_a_scale_not_above_zero_stops_the_run(tmp_path, scale):
    with pytest.raises(ngspice.NgspiceError):
        spice_z(tmp_path, [(LEAST, 1, scale)])


def alterparam_z(tmp_path, scale):
    """Z into two instances of the least Ls at F0 before and after "alterparam inductor2" scale
    and "reset"; the second instance gives rscale=2 on its own line."""
    model = netlist.render_spiral_model(tmp_path / "spiral_model.spice", F0)
    lines = ["* inductor2 under alterparam", f".include {model}",
             "X0 p0 0 0 inductor2 w=2u s=2u d=7.65u nr_r=3 oxide=0", "I0 0 p0 dc 0 ac 1",
             "X1 p1 0 0 inductor2 w=2u s=2u d=7.65u nr_r=3 oxide=0 rscale=2",
             "I1 0 p1 dc 0 ac 1", ".control"]
    for step in ("a", "b"):
        if step == "b":
            lines += [f"alterparam inductor2 {scale}", "reset"]
        lines.append(f"ac lin 1 {F0} {F0}")
        for number in (0, 1):
            for part, function in (("re", "real"), ("im", "imag")):
                name = f"{step}{part}{number}"
                lines += [f"let {name} = {function}(v(p{number}))", f'echo "{name} = $&{name}"']
    deck = tmp_path / "alter.sp"
    deck.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    wanted = [f"{step}{part}{number}" for step in "ab" for part in ("re", "im") for number in (0, 1)]
    figures = ngspice.run_deck(deck, tmp_path / "run", wanted)
    return {key: complex(figures[f"{key[0]}re{key[1]}"], figures[f"{key[0]}im{key[1]}"])
            for key in ("a0", "a1", "b0", "b1")}


def test_alterparam_rscale_and_reset_scale_the_r_of_every_instance(tmp_path):
    found = alterparam_z(tmp_path, "rscale = 1.6")
    g = geometry(*LEAST)
    for key, r_scale in (("a0", 1.0), ("a1", 2.0), ("b0", 1.6), ("b1", 1.6)):
        expected = spiral.model(g, F0, r_scale=r_scale).series_z(F0)
        assert abs(found[key] - expected) <= 1e-3 * abs(expected), key
    assert found["b0"].real == pytest.approx(1.6 * found["a0"].real, rel=1e-4)
    assert found["b0"].imag == pytest.approx(found["a0"].imag, rel=1e-6)


def test_alterparam_of_a_scale_not_above_zero_stops_the_run(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        alterparam_z(tmp_path, "rscale = 0")


@pytest.mark.parametrize("f0", [0.0, -1.0, "20.6G", True])
def test_spice_model_of_a_garbled_frequency_fails(tmp_path, f0):
    with pytest.raises(ValueError, match="f0"):
        netlist.render_spiral_model(tmp_path / "m.spice", f0)


# ---- THE LNA'S SPIRALS ----

def render_lna(root, data):
    from haven_sizer import spec
    table = spec.load(root / "signoff" / "lna.limits.toml")
    env = netlist.environment(root / "blocks" / "lna" / "templates")
    return env.get_template("lna.spice.j2").render(**data, spec=table)


def test_lna_spirals_are_inductor2_with_the_sizings_geometry(root):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    text = render_lna(root, data)
    for name, item in data["inductors"].items():
        body = re.search(rf"^\.subckt lna_{name} LA LB SUB\n(.*?)^\.ends lna_{name}$", text,
                         re.M | re.S).group(1)
        assert body.strip() == (f"X1 LA LB SUB inductor2 w={netlist.um(item['w_um'])}u "
                                f"s={netlist.um(item['s_um'])}u d={netlist.um(item['d_um'])}u "
                                f"nr_r={item['nr_r']}")


@pytest.mark.parametrize("shape", [(4.0, 2.0, 60.22, 1), (2.0, 2.0, 19.38, 2),
                                   (2.0, 2.0, 7.65, 3)])
def test_ls_of_any_turn_count_renders_as_its_instance(root, shape):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    w, s, d, turns = shape
    data["inductors"]["ls"] = {"w_um": w, "s_um": s, "d_um": d, "nr_r": turns}
    text = render_lna(root, data)
    body = re.search(r"^\.subckt lna_ls LA LB SUB\n(.*?)^\.ends lna_ls$", text,
                     re.M | re.S).group(1)
    assert body.strip() == (f"X1 LA LB SUB inductor2 w={netlist.um(w)}u s={netlist.um(s)}u "
                            f"d={netlist.um(d)}u nr_r={turns}")


def test_hand_decks_take_each_spiral_as_its_models_l_and_q(root):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    hand = netlist.hand_context(data, F0)
    for name, item in data["inductors"].items():
        found = spiral.model(spiral.of_sizing(item), F0)
        assert hand["inductors"][name]["l_nh"] == pytest.approx(found.l_h * 1e9)
        assert hand["inductors"][name]["q"] == pytest.approx(found.series_q)
    assert "l_nh" not in data["inductors"]["lg"]


def test_sweep_solves_each_shape_and_marks_the_ones_that_cannot_reach():
    found = {(w, s, count): (d, q) for w, s, count, d, _, q in
             spiral.sweep(0.744e-9, F0, widths=(5.0, 8.0), spaces=(3.0,), turns=(3, 4))}
    assert found[(5.0, 3.0, 3)][0] == 42.08
    assert found[(5.0, 3.0, 3)][1] == pytest.approx(
        spiral.model(geometry(5.0, 3.0, 42.08, 3), F0).q())
    # four turns of 8 um at s 3 um hold more than 0.744 nH at their least d
    assert found[(8.0, 3.0, 4)] == (None, None)


def test_report_gives_every_figure_of_the_sizings_spirals(root, capsys):
    spiral.main(["--sizing", str(root / "blocks" / "lna" / "sizing.yaml"),
                 "--limits", str(root / "signoff" / "lna.limits.toml")])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["lg", "ls", "ld"]
    assert "| ls | 4, 2, 60.22 | 1 | 68.22 | 0.1557 | 0.1276 |" in lines[3]


def test_report_of_the_closed_forms(root, capsys):
    spiral.main(["--forms", "--sizing", str(root / "blocks" / "lna" / "sizing.yaml"),
                 "--limits", str(root / "signoff" / "lna.limits.toml")])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["lg", "ls", "ld"]
    assert lines[3].startswith("| ls | 0.1557 | 0.1487 | 0.1530 | 0.1276 | +22.0 %, +16.5 %, "
                               "+19.9 % | 0.8197 |")


def test_report_of_crowding_and_of_the_kit(root, capsys):
    limits = str(root / "signoff" / "lna.limits.toml")
    spiral.main(["--crowding", "--sizing", str(root / "blocks" / "lna" / "sizing.yaml"),
                 "--limits", limits])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["lg", "ls", "ld", "kit one turn"]
    assert "| ls | 4, 2 | 12.72 |" in lines[3]
    spiral.main(["--kit", "--limits", limits])
    text = capsys.readouterr().out
    assert "| R dc (mohm) | 296.0 | 637.0 |" in text
    assert "the kit's estimate: 33.3 pH, 577.7 mohm" in text


def test_report_takes_one_view_at_a_time(root):
    with pytest.raises(SystemExit):
        spiral.main(["--forms", "--kit", "--limits", str(root / "signoff" / "lna.limits.toml")])
