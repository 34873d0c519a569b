import math

import pytest
from conftest import block_script

from haven_sizer import spiral, spiral_scale, wiring

MU0 = 4e-7 * math.pi


@pytest.fixture(scope="module")
def drawings():
    return block_script("blocks/lna/layout_budget.py")


@pytest.fixture(scope="module")
def rules():
    return wiring.substrate_rules()


# ---- THE BUDGET AGAINST ITS WIRING ----

def test_every_budget_figure_is_its_wiring_within_5_percent(drawings):
    rows = drawings.compare()
    assert len(rows) == 14
    for section, name, value, figure, _ in rows:
        assert figure == pytest.approx(value, rel=drawings.AGREE), (section, name)
    assert {name for section, name, *_ in rows if section == "coupling_k"} == {
        "LG_LD", "LG_LS", "LS_LD"}


def test_a_budget_figure_apart_from_its_wiring_fails_the_script(drawings, tmp_path, root):
    text = (root / "blocks" / "lna" / "layout_budget.yaml").read_text()
    moved = tmp_path / "budget.yaml"
    moved.write_text(text.replace("  LD: 10 ", "  LD: 11.0 "))
    assert drawings.main(["--budget", str(moved)]) == 1
    kept = tmp_path / "kept.yaml"
    kept.write_text(text.replace("  LD: 10 ", "  LD: 10.9 "))
    assert drawings.main(["--budget", str(kept)]) == 0


@pytest.mark.parametrize("figure, met", [("-0.00319", 0), ("-0.00291", 0), ("-0.00322", 1),
                                         ("-0.00288", 1), ("0.0030", 1), ("0", 1)])
def test_a_coupling_factor_apart_from_the_floorplan_fails_the_script(drawings, tmp_path, root,
                                                                     figure, met):
    # the floorplan gives -0.003044; a budget figure within 5 % of it lies from -0.002899 to
    # -0.003204
    text = (root / "blocks" / "lna" / "layout_budget.yaml").read_text()
    moved = tmp_path / "budget.yaml"
    moved.write_text(text.replace("LG_LD: -0.0030 ", f"LG_LD: {figure} "))
    assert drawings.main(["--budget", str(moved)]) == met


def test_a_budget_name_without_a_drawing_fails(drawings, tmp_path, root, monkeypatch):
    monkeypatch.delitem(drawings.LEADS, "LD")
    with pytest.raises(ValueError, match="lead_ph and the drawings differ in LD"):
        drawings.compare(root / "blocks" / "lna" / "layout_budget.yaml")


# ---- FLOORPLAN ----

def shifted(drawings, monkeypatch, instance, dx, dy):
    key, (x, y), *rest = drawings.SPIRALS[instance]
    monkeypatch.setitem(drawings.SPIRALS, instance, (key, (x + dx, y + dy), *rest))


def test_the_floorplan_keeps_every_ring_5_um_clear_and_every_lead_in_its_length(drawings):
    cells = drawings.plan()
    drawings.check_plan(cells)
    # Ld straight above the drain on its 23 um lead, the lead's end 2 um beyond Ld's ring. CG's
    # frame reaches 13.36 um above the drain pin, under Ld's lower right, so the ring is 11.64 um
    # above the core's box.
    assert drawings.box_gap_um(cells["XLD"][2], drawings.CORE_BOX) == pytest.approx(11.64)
    assert cells["XLD"][3]["LB"] == pytest.approx((-2.91, 41.46))


@pytest.mark.parametrize("dy, message", [(-6.6, None), (-6.8, "XLD is 4.84")])
def test_a_spiral_too_near_the_core_fails(drawings, monkeypatch, dy, message):
    shifted(drawings, monkeypatch, "XLD", 0, dy)
    cells = {"XLD": drawings.plan()["XLD"]}
    if message is None:
        drawings.check_plan(cells)
        return
    with pytest.raises(ValueError, match=f"{message}.* um from lna_core, less than 5 um"):
        drawings.check_plan(cells)


def test_two_spirals_too_near_each_other_fail_in_either_order(drawings, monkeypatch):
    # Ls moved 2.5 um right and down: its ring 4.5 um from Lg's
    shifted(drawings, monkeypatch, "XLS", 2.5, -2.5)
    with pytest.raises(ValueError, match="XLG is .* um from XLS, less than 5 um"):
        drawings.check_plan(drawings.plan())
    order = {name: drawings.SPIRALS[name] for name in ("XLS", "XLD", "XLG")}
    monkeypatch.setattr(drawings, "SPIRALS", order)
    with pytest.raises(ValueError, match="XLS is .* um from XLG, less than 5 um"):
        drawings.check_plan(drawings.plan())


@pytest.mark.parametrize("dy, fails", [(0.0, False), (-0.1, True)])
def test_a_port_beyond_its_leads_length_fails(drawings, monkeypatch, dy, fails):
    # Lg's base lead runs 5 um down and 18 um across: 23 um, its whole budget
    shifted(drawings, monkeypatch, "XLG", 0, dy)
    cells = {"XLG": drawings.plan()["XLG"]}
    if not fails:
        drawings.check_plan(cells)
        return
    with pytest.raises(ValueError, match="XLG: LB is 23.10 um from BASE.*lead LG's 23 um"):
        drawings.check_plan(cells)


def test_a_turn_off_the_quarters_fails(drawings, monkeypatch):
    key, centre, _, *rest = drawings.SPIRALS["XLS"]
    monkeypatch.setitem(drawings.SPIRALS, "XLS", (key, centre, 45, *rest))
    with pytest.raises(ValueError, match="XLS: a turn of 45 degrees"):
        drawings.plan()


def test_a_pair_with_a_spiral_off_the_plan_fails(drawings, monkeypatch):
    monkeypatch.delitem(drawings.SPIRALS, "XLS")
    with pytest.raises(ValueError, match="LS: XLS has no place in the plan"):
        drawings.compare()
    places = drawings.parasitics.load_places(drawings.PLACES)
    with pytest.raises(ValueError, match="LG_LS: XLS has no place in the plan"):
        drawings.couplings(places)


def test_the_ls_lead_runs_from_the_emitter_to_ls_and_back_to_the_ring(drawings):
    cells = drawings.plan()
    layer, width, pieces, _ = drawings.planned_leads(cells)["LS"]
    emitter, ports = drawings.CORE_PINS["EMIT"], cells["XLS"][3]
    assert (layer, width) == ("TopMetal2", cells["XLS"][0].w_um)
    assert pieces[0][0] == emitter and pieces[-2][1] == ports["LA"]
    assert pieces[-1][0] == ports["LB"] and pieces[-1][1][0] == drawings.CORE_BOX[0]
    # 3 + 27 + 18.15 um at 4 um wide, the return beside the way in: 12.68 pH by the sum
    figure = drawings.drawn()["lead_ph"]["LS"][0]
    assert figure == pytest.approx(12.68, abs=0.01)
    # the return runs back along the way in, so its mutual takes off: less than the three alone
    alone = sum(drawings.wiring.pieces_inductance_h([piece], layer, width) for piece in pieces)
    assert figure < alone * 1e12


def test_ls_placed_further_out_draws_a_longer_ls_lead(drawings, monkeypatch):
    near = drawings.drawn()["lead_ph"]["LS"][0]
    key, (x, y), *rest = drawings.SPIRALS["XLS"]
    monkeypatch.setitem(drawings.SPIRALS, "XLS", (key, (x - 10, y), *rest))
    assert drawings.drawn()["lead_ph"]["LS"][0] > near + 2


def test_the_coupling_is_the_engines_mutual_over_each_spirals_sum(drawings):
    cells = drawings.plan()
    k, edge = drawings.coupling(cells, "XLG", "XLD")
    lg, ld = cells["XLG"][0], cells["XLD"][0]
    mutual = spiral.lines_mutual_h(cells["XLG"][1], cells["XLD"][1])
    assert k == pytest.approx(mutual / math.sqrt(spiral.summed_inductance_h(lg)
                                                 * spiral.summed_inductance_h(ld)))
    assert drawings.coupling(cells, "XLD", "XLG")[0] == pytest.approx(k, rel=1e-6)
    # Lg's outer turn tops out 39.25 um above its centre, Ld's bottoms out 42.07 um below its own
    assert edge == pytest.approx((92.525 - 42.065) - (-58.39 + 39.25), abs=0.01)


# ---- MUTUAL INDUCTANCE AGAINST THE DIPOLE FORMULA ----

def square(x_um, side_um, clockwise=True):
    half = side_um / 2
    points = [(x_um - half, half), (x_um + half, half), (x_um + half, -half),
              (x_um - half, -half), (x_um - half, half)]
    return points if clockwise else points[::-1]


@pytest.mark.parametrize("sizes, tolerance", [(10, 0.02), (20, 0.005)])
def test_two_far_loops_in_one_plane_couple_as_two_dipoles(sizes, tolerance):
    # coplanar dipoles: M = -mu0 A1 A2 / (4 pi r^3), negative for currents turning the same way
    side = 10.0
    area = (side * 1e-6) ** 2
    dipole = -MU0 * area * area / (4 * math.pi * (sizes * side * 1e-6) ** 3)
    same = spiral.lines_mutual_h(square(0, side), square(sizes * side, side))
    assert same == pytest.approx(dipole, rel=tolerance)
    opposite = spiral.lines_mutual_h(square(0, side), square(sizes * side, side, False))
    assert opposite == pytest.approx(-dipole, rel=tolerance)
    assert same < 0 < opposite


def test_a_path_with_no_piece_has_no_mutual():
    with pytest.raises(spiral.SpiralError, match="no straight piece"):
        spiral.lines_mutual_h([(0, 0), (0, 0)], square(100, 10))


# ---- PARTIAL INDUCTANCE ----

def grover_mutual_h(length_m, distance_m):
    """Mutual inductance of two parallel filaments of one length side by side (Grover's closed
    form)."""
    ratio = length_m / distance_m
    return MU0 / (2 * math.pi) * length_m * (math.log(ratio + math.sqrt(1 + ratio**2))
                                             - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def test_a_pair_out_and_back_is_two_bars_less_twice_their_mutual():
    found = wiring.pieces_inductance_h([((0, 0), (0, 30)), ((8, 30), (8, 0))], "TopMetal2", 6)
    bar = spiral.bar_self_h(30e-6, 6e-6, 3e-6)
    assert found == pytest.approx(2 * bar - 2 * grover_mutual_h(30e-6, 8e-6), rel=0.01)
    same_way = wiring.pieces_inductance_h([((0, 0), (0, 30)), ((8, 0), (8, 30))], "TopMetal2", 6)
    assert same_way == pytest.approx(2 * bar + 2 * grover_mutual_h(30e-6, 8e-6), rel=0.01)


def test_a_bar_at_right_angles_adds_only_its_own_inductance():
    one = wiring.pieces_inductance_h([((0, 0), (0, 30))], "TopMetal2", 6)
    two = wiring.pieces_inductance_h([((0, 0), (0, 30)), ((0, 30), (30, 30))], "TopMetal2", 6)
    assert two == pytest.approx(2 * one, rel=1e-9)
    # 30 um of 6 um TopMetal2 by hand: 0.2 nH/mm (ln(2 l / (w + t)) + 1/2 + (w + t) / 3 l)
    assert one == pytest.approx(0.2e-6 * 30e-6 * (math.log(60 / 9) + 0.5 + 9 / 90) * 1e0,
                                rel=1e-6)


@pytest.mark.parametrize("layer, width, message", [
    ("Metal9", 1.0, "layer 'Metal9'"),
    ("Metal5", 0.0, "width = 0.0"),
    ("Metal5", -1.0, "width = -1.0"),
    ("Metal5", float("nan"), "width = nan"),
])
def test_a_lead_past_its_bounds_fails(layer, width, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.pieces_inductance_h([((0, 0), (0, 10))], layer, width)


def test_a_lead_with_no_pieces_or_a_point_fails():
    with pytest.raises(wiring.WiringError, match="no pieces"):
        wiring.pieces_inductance_h([], "Metal5", 1)
    with pytest.raises(wiring.WiringError, match="no length"):
        wiring.pieces_inductance_h([((1, 1), (1, 1))], "Metal5", 1)


# ---- CAPACITANCE TO THE SUBSTRATE ----

def test_topmetal2_area_term_is_a_plate_over_the_stack(rules):
    # TopMetal2's foot stands on the whole stack; a plate over it is eps0 er / h per um2
    height_um = sum(thick for _, thick, _ in spiral.UNDER_TM2) + 0.64 + 0.04 + 0.4
    plate = 8.8541878128e-12 * 4.1 / (height_um * 1e-6) * 1e-12 * 1e18
    assert rules["allm7"][0] == pytest.approx(plate, rel=0.05)


def test_rectangle_is_area_times_area_term_and_edge_times_edge_term(rules):
    found = wiring.wire_capacitance_f("TopMetal2", 100, 10, rules)
    per_area, per_edge = rules["allm7"]
    assert found == pytest.approx((1000 * per_area + 220 * per_edge) * 1e-18, rel=1e-12)
    assert found == pytest.approx(10.09e-15, rel=0.01)
    longer = wiring.wire_capacitance_f("TopMetal2", 101, 10, rules)
    wider = wiring.wire_capacitance_f("TopMetal2", 100, 11, rules)
    assert longer > found and wider > found


def test_the_kit_rules_without_a_nominal_section_fail(tmp_path):
    broken = tmp_path / "extract.tech"
    broken.write_text("extract\nvariants (hrhc)\n defaultareacap allm7 metal7 3.0\n"
                      " defaultperimeter allm7 metal7 30.0\n")
    with pytest.raises(wiring.WiringError, match="no nominal area and edge capacitance"):
        wiring.substrate_rules(broken)
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.substrate_rules(tmp_path / "absent.tech")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(wiring.WiringError, match="PDK_ROOT"):
        wiring.substrate_rules()


# ---- SPIRALS AT THEIR SUM ----

CELLS = """.subckt lna_lg LA LB SUB
X1 LA LB SUB inductor2 w=5u s=2u d=40.5u nr_r=3
.ends lna_lg
.subckt lna LA VSS
XLG LA VSS VSS lna_lg
.ends lna
"""


def test_spirals_get_their_sum_ratio_and_nothing_else_moves():
    found = spiral_scale.scale_spirals(CELLS, {"lna_lg": 0.9098})
    assert "X1 LA LB SUB inductor2 w=5u s=2u d=40.5u nr_r=3 lscale=0.9098" in found
    assert "XLG LA VSS VSS lna_lg\n" in found
    assert found.count("lscale") == 1


def test_a_named_spiral_cell_without_inductor2_fails():
    with pytest.raises(spiral_scale.ScaleError, match="no inductor2 in lna_lg"):
        spiral_scale.scale_spirals(CELLS.replace("inductor2", "lna_other"), {"lna_lg": 0.9})
    with pytest.raises(spiral_scale.ScaleError, match="already has an lscale"):
        spiral_scale.scale_spirals(CELLS.replace("nr_r=3", "nr_r=3 lscale=1"), {"lna_lg": 0.9})


def test_a_spiral_cell_missing_from_the_text_fails_only_when_every_one_is_asked():
    ratios = {"lna_lg": 0.9, "lna_ld": 0.8}
    assert spiral_scale.scale_spirals(CELLS, ratios).count("lscale") == 1
    with pytest.raises(spiral_scale.ScaleError, match="no subcircuit lna_ld to scale"):
        spiral_scale.scale_spirals(CELLS, ratios, every=True)


def test_sum_ratios_are_the_sum_over_the_sheet(root):
    from haven_sizer import sizing
    sized = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    ratios = spiral_scale.sum_ratios(sized, "lna")
    assert set(ratios) == {f"lna_{key}" for key in sized["inductors"]}
    for key, inductor in sized["inductors"].items():
        geometry = spiral.of_sizing(inductor)
        assert ratios[f"lna_{key}"] == pytest.approx(
            spiral.summed_inductance_h(geometry) / spiral.sheet_inductance_h(geometry))
        assert 0.8 < ratios[f"lna_{key}"] < 1.0


# ---- THE EMITTER LEAD AGAINST THE MATCH (DR-22) ----

def test_s11_at_best_0c_worsens_as_the_emitter_lead_grows(root, tmp_path):
    from haven_sizer import runner
    found = []
    for lead_ph in (0, 15, 30, 45):
        budget = tmp_path / f"ls_{lead_ph}.yaml"
        budget.write_text(f"lead_ph: {{LS: {lead_ph}}}\nnode_c_ff: {{}}\ncoupling_k: {{}}\n")
        result = runner.evaluate(root, "lna", [{}], [("best", 0.0)], ["sp"],
                                 run_root=tmp_path / f"run_{lead_ph}", parasitics=budget)[0]
        assert isinstance(result, dict), result
        found.append(result[("best", 0.0)]["sp.s11_band_db"])
    assert found == sorted(found)
    assert found[-1] - found[0] > 1.0
