import dataclasses
import math
import re
import shutil
import subprocess
import sys
import types
from xml.etree import ElementTree

import optuna
import pytest
import yaml

from haven_sizer import block, optimise, runner, sizing, spec
from haven_sizer.optimise import Margin, Outcome, SearchError

from conftest import ROOT, engine_env

LNA = block.load(ROOT, "lna")
STRETCH = optimise.stretch_rows(spec.load_config(ROOT / "signoff" / "lna.toml", ROOT),
                                LNA.stretch, LNA.scales)
COMMITTED = {"inductors.lg.d_um": 40.5, "inductors.ld.d_um": 46.13, "devices.cex.w_um": 6.58,
             "devices.c2.w_um": 4.21, "devices.cin.w_um": 12.85, "devices.q1.nx": 4,
             "devices.mpo.ng": 45}
BENCHES = ["op", "sp", "noise", "bias"]


@pytest.fixture(scope="module")
def table():
    return spec.load_config(ROOT / "signoff" / "lna.toml", ROOT)


@pytest.fixture(scope="module")
def rows(table):
    return optimise.rows_of(table, LNA.scales)


@pytest.fixture(scope="module")
def stretch(table):
    return optimise.stretch_rows(table, LNA.stretch, LNA.scales)


@pytest.fixture
def sized(root):
    return sizing.load(root / "blocks" / "lna" / "sizing.yaml")


# ---- FAKE EVALUATOR ----

# Every figure from a smooth bowl round OPTIMUM: the farther a candidate lies from it (in parts of
# each tunable's range), the thinner every margin. Cex below 5 um fails outright. The stretch
# rows sit 0.3 below the binding rows' margin.
OPTIMUM = {"inductors.lg.d_um": 43.6, "inductors.ld.d_um": 48.33, "devices.cex.w_um": 7.0,
           "devices.c2.w_um": 4.5, "devices.cin.w_um": 12.0, "devices.q1.nx": 4,
           "devices.mpo.ng": 45}


class Failed(Exception):
    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason


class Fake:
    def __init__(self, rows, optimum=OPTIMUM, stretch=STRETCH, slope=None):
        self.rows = list(rows) + list(stretch)
        self.stretch = {row.name for row in stretch}
        self.optimum = optimum
        self.slope = slope or {}
        self.calls = []

    def distance(self, values, keys=LNA.keys):
        total = 0.0
        for tunable in LNA.tunables:
            if tunable.key not in keys:
                continue
            part = (values[tunable.key] - self.optimum[tunable.key]) / (tunable.high - tunable.low)
            total += part * part
        return math.sqrt(total)

    def __call__(self, root, block, candidates, points, benches, jobs=1, run_root=None,
                 parasitics=None):
        results = []
        for data in candidates:
            values = dict(data)
            self.calls.append((values, tuple(benches), parasitics, tuple(points)))
            if values["devices.cex.w_um"] < 5.0:
                results.append(Failed("sp: ngspice found no operating point"))
                continue
            spread = 4.0 * self.distance(values)
            # the bias and core benches see Q1's emitters and MPO's fingers alone
            cell_spread = 4.0 * self.distance(values, LNA.reaching("lna_bias"))
            result = {}
            for corner, temp in points:
                figures = {}
                for row in self.rows:
                    if row.bench not in benches:
                        continue
                    side, limit, scale = row.limits[0]
                    margin = 0.6 - 0.001 * temp - self.slope.get(corner, 0.0)
                    margin -= cell_spread + 0.1 if row.bench in ("bias", "core") else spread
                    if row.name in self.stretch:
                        margin -= 0.3
                    value = limit + margin * scale if side == "min" else limit - margin * scale
                    figures[row.key] = value
                result[(corner, temp)] = figures
            results.append(result)
        return results


POINTS = [("typ", 27.0), ("worst", 85.0)]


def run(tmp_path, root, rows, trials, evaluator=None, name="fake", polish=0, start="sizing",
        benches=BENCHES, points=POINTS, coordinates="raw", **kwargs):
    fake = evaluator or Fake(rows)
    best, study, written = optimise.size(
        root, "lna", trials, seed=3, storage=f"sqlite:///{tmp_path / 'size.db'}",
        study_name=name, polish_count=polish, points=points, benches=benches, start=start,
        out_dir=tmp_path / "size", evaluator=fake, coordinates=coordinates,
        progress=lambda line: None, **kwargs)
    return best, study, written, fake


# ---- ROWS AND MARGINS ----

def test_binding_rows_of_the_locked_table_and_own_rows(rows):
    names = [row.name for row in rows]
    assert names[:7] == ["s21_f0", "s11_band", "nf_f0", "idd", "rollet_k", "rollet_delta",
                         "supply_s21"]
    assert {"vce_q1", "ripple", "p1db_settle", "device_voltages", "core_ft", "bias_saturation",
            "bias_startup", "bias_settle", "bias_idd", "bias_ripple", "k_wide",
            "s21_rmargin"} <= set(names)
    assert not {"mc_idd", "mc_s21", "s12_band", "s22_band", "ip1db", "bias_ic"} & set(names)


def test_stretch_rows_are_those_the_block_names(stretch, table):
    assert [row.name for row in stretch] == ["s22_band", "s12_band", "ip1db"]
    with pytest.raises(SearchError, match="row s21_f0 is binding"):
        optimise.stretch_rows(table, ["s21_f0"])
    with pytest.raises(SearchError, match="no row s99_band"):
        optimise.stretch_rows(table, ["s99_band"])


def test_scale_is_the_limit_or_the_stated_one(rows):
    by_name = {row.name: row for row in rows}
    assert by_name["s21_f0"].limits == (("min", 8.0, 8.0),)
    assert by_name["s11_band"].limits == (("max", -10.0, 10.0),)
    assert by_name["device_voltages"].limits == (("min", 0.0, 100.0),)
    assert by_name["s21_f0"].margin(9.0) == pytest.approx(0.125)
    assert by_name["s11_band"].margin(-12.0) == pytest.approx(0.2)
    assert by_name["device_voltages"].margin(50.0) == pytest.approx(0.5)


def test_a_row_just_past_its_limit_is_a_miss(rows):
    by_name = {row.name: row for row in rows}
    assert by_name["s21_f0"].margin(7.999) < 0 < by_name["s21_f0"].margin(8.001)
    assert by_name["s11_band"].margin(-9.999) < 0 < by_name["s11_band"].margin(-10.001)
    assert by_name["vce_q1"].margin(0.2999) < 0 < by_name["vce_q1"].margin(0.3001)
    both = optimise.Row("window", "op", "x", "lna", (("min", -10.0, 10.0), ("max", 10.0, 10.0)),
                        (27.0,))
    assert both.margin(10.01) < 0 and both.margin(-10.01) < 0 and both.margin(0.0) == 1.0


def test_worst_is_the_least_in_both_orders():
    thin = Margin(0.05, "nf_f0", "worst", 85.0, 4.28)
    wide = Margin(0.2, "s21_f0", "typ", 27.0, 9.6)
    assert optimise.worst([thin, wide]) is thin
    assert optimise.worst([wide, thin]) is thin
    assert optimise.worst([wide, thin]).where() == "nf_f0 at worst 85 C"
    with pytest.raises(SearchError, match="no margins"):
        optimise.worst([])


def test_score_breaks_ties_on_the_next_row_in_both_orders():
    stuck = Margin(0.06, "bias_saturation", "worst", 0.0, 6.0)
    low = [stuck, Margin(0.1, "nf_f0", "worst", 85.0, 4.05)]
    high = [stuck, Margin(0.2, "nf_f0", "worst", 85.0, 3.6)]
    assert optimise.score(high) > optimise.score(low)
    assert optimise.score(list(reversed(high))) > optimise.score(list(reversed(low)))

    # a worst margin wider by more than 0.005 ranks higher whatever the next row holds
    def pair(least, other):
        return [Margin(least, "a", "typ", 27.0, 0), Margin(other, "b", "typ", 27.0, 0)]

    assert optimise.score(pair(0.0651, 0.0651)) > optimise.score(pair(0.06, 5.0))
    assert optimise.score(pair(0.06, 5.0)) > optimise.score(pair(0.0549, 0.0549))


def test_margins_cover_every_row_and_point(rows):
    figures = {p: {row.key: row.limits[0][1] + 1.0 for row in rows} for p in POINTS}
    found = optimise.margins(rows, figures, POINTS)
    assert len(found) == len(rows) * len(POINTS)


@pytest.mark.parametrize("value, words", [
    (None, "missing"), ("4.1", "not a finite number"), (float("nan"), "not a finite number"),
    (True, "not a finite number")])
def test_missing_or_garbled_figure_fails(rows, value, words):
    figures = {p: {row.key: row.limits[0][1] + 1.0 for row in rows} for p in POINTS}
    if value is None:
        del figures[("worst", 85.0)]["noise.nf_f0_db"]
    else:
        figures[("worst", 85.0)]["noise.nf_f0_db"] = value
    with pytest.raises(SearchError, match=rf"row nf_f0: noise.nf_f0_db .*{words}"):
        optimise.margins(rows, figures, POINTS)


def test_a_point_without_figures_fails(rows):
    with pytest.raises(SearchError, match="no figures at worst 85 C"):
        optimise.margins(rows, {POINTS[0]: {}}, POINTS[1:])


def test_a_zero_limit_needs_a_scale(root, cases):
    table = spec.load_config(cases / "optimise" / "own_rows.toml", root)
    with pytest.raises(SearchError, match="row headroom: its limit is 0 and it has no scale"):
        optimise.rows_of(table, scales={})
    found = optimise.rows_of(table, scales={"headroom": 50.0})
    assert [row.name for row in found] == ["gain", "current", "headroom"]
    assert optimise.points_of(table, found) == [("typ", 0.0), ("typ", 27.0), ("typ", 85.0),
                                                ("worst", 0.0), ("worst", 27.0), ("worst", 85.0)]


# ---- TWO TIERS ----

def margin(value, row="a", point=("typ", 27.0)):
    return Margin(value, row, point[0], point[1], 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_a_trial_that_meets_every_row_ranks_above_one_that_misses(order):
    met = Outcome((margin(0.0), margin(0.4, "b"))[::order], (margin(-5.0, "s22"),), {})
    missed = Outcome((margin(-0.0001), margin(0.5, "b"))[::order], (), {})
    assert met.met and not missed.met
    assert met.score > missed.score
    assert met.score == pytest.approx(optimise.STRETCH_TIER + optimise.STRETCH_FLOOR)
    assert missed.score < optimise.TIE_WEIGHT * optimise.TIE_HELD


@pytest.mark.parametrize("order", [1, -1])
def test_among_met_trials_the_stretch_rows_rank(order):
    thin = Outcome((margin(0.5),), (margin(-0.8, "s22"), margin(-0.2, "s12"))[::order], {})
    wide = Outcome((margin(0.01),), (margin(-0.6, "s22"), margin(-0.2, "s12"))[::order], {})
    assert wide.score > thin.score
    # with no stretch row measured the binding rows rank the met trials
    assert Outcome((margin(0.3),), (), {}).score > Outcome((margin(0.2),), (), {}).score


def test_limits_list_the_thinnest_points_first():
    found = Outcome((margin(0.3, point=("typ", 27.0)), margin(0.1, point=("worst", 85.0)),
                     margin(0.2, "b", point=("best", 0.0)), margin(0.05, "b", point=("worst", 85.0))),
                    (), {})
    assert found.limits() == ["worst/85", "best/0", "typ/27"]


def test_a_screen_is_never_below_the_whole(rows, stretch):
    # the screened score, over fewer points, bounds the score over every point from above
    figures = {}
    for number, point in enumerate([("typ", 27.0), ("worst", 85.0), ("best", 0.0)]):
        figures[point] = {row.key: row.limits[0][1] + (0.5 - 0.2 * number) * row.limits[0][2]
                          * (1 if row.limits[0][0] == "min" else -1) for row in rows + stretch}
    whole = optimise.outcome_of(rows, stretch[:2], figures, list(figures))
    for count in (1, 2):
        part = optimise.outcome_of(rows, stretch[:2], figures, list(figures)[:count])
        assert part.score >= whole.score


# ---- SEARCH SPACE AND CANDIDATES ----

def test_committed_sizing_lies_in_the_space(sized):
    assert optimise.values_of(sized, LNA.tunables) == COMMITTED
    # the match's resistance is no sizing value: it takes the search file's start
    assert optimise.values_of(sized, LNA.designer, snap=True) == {
        "devices.q1.nx": 4, "design.ic_q1_ma": 1.5, "devices.cin.w_um": 12.85,
        "devices.c2.w_um": 4.21, "design.match_ohm": 50.0}


@pytest.mark.parametrize("change, words", [
    ({"devices.rf.w_um": 1.0}, "unknown tunable"),
    ({"devices.q1.nx": 11}, "outside 1 to 10"),
    ({"devices.q1.nx": 3.5}, "not a whole number"),
    ({"devices.cex.w_um": 6.585}, "off its 0.01 grid"),
    ({"devices.c2.w_um": 3.59}, "outside 3.6"),
    ({"inductors.lg.d_um": "40u"}, "not a finite number"),
    ({"inductors.ld.d_um": float("inf")}, "not a finite number"),
    ({"inductors.lg.d_um": 14.82}, "outside 14.83"),
    ({"inductors.ld.d_um": 103.56}, "outside 27.88 to 103.55"),
    ({"inductors.ld.d_um": 60.005}, "off its 0.01 grid"),
    (None, "devices.mpo.ng missing"),
])
def test_garbled_candidate_fails(change, words):
    values = dict(COMMITTED)
    if change is None:
        del values["devices.mpo.ng"]
    else:
        values.update(change)
    with pytest.raises(SearchError, match=rf"candidate: .*{words}"):
        optimise.check_values(values, LNA.tunables)


def search_of(root, rows, designer=False, **kwargs):
    cells = {"op": "lna", "sp": "lna", "noise": "lna", "bias": "lna_bias"}
    return optimise.Search(root, LNA, rows, [], POINTS, BENCHES, cells, designer=designer,
                           **kwargs)


def test_start_from_a_file_of_tunables_or_a_garbled_one(root, rows, cases, tmp_path):
    search = search_of(root, rows)
    values = optimise.start_values(search, cases / "optimise" / "hand_start.yaml")
    assert values["devices.cex.w_um"] == 8.12 and values["inductors.lg.d_um"] == 34.2
    garbled = tmp_path / "start.yaml"
    garbled.write_text("inductors.lg.d_um: [34.2\n")
    with pytest.raises(SearchError, match="start.yaml: not valid YAML"):
        optimise.start_values(search, garbled)
    with pytest.raises(SearchError, match="start file not found"):
        optimise.start_values(search, tmp_path / "none.yaml")


def test_start_from_the_hand_steps_sizes(root, rows, tmp_path):
    hand = tmp_path / "lna.yaml"
    hand.write_text("spec: {port_ohm: 50.0}\n"
                    "sizes: {cex_side_um: 8.12, l_g_h: 6.06e-10, nx: 6, ic_q1_ma: 2.0}\n")
    values = optimise.start_values(search_of(root, rows), hand)
    # 0.606 nH at Lg's w 5 um, s 2 um and three turns
    assert values["inductors.lg.d_um"] == 34.2
    assert values["devices.cex.w_um"] == 8.12
    chosen = optimise.start_values(search_of(root, rows, designer=True), hand)
    assert chosen == {"devices.q1.nx": 6, "design.ic_q1_ma": 2.0, "devices.cin.w_um": 12.85,
                      "devices.c2.w_um": 4.21, "design.match_ohm": 50.0}
    hand.write_text("sizes: {cex_side_um: 8.12, l_g_h: 1.0e-7}\n")
    with pytest.raises(SearchError, match="lack a usable value"):
        optimise.start_values(search_of(root, rows), hand)
    hand.write_text("sizes: {cex_side_um: 8.12}\n")
    with pytest.raises(SearchError, match="lack a usable value"):
        optimise.start_values(search_of(root, rows), hand)


# ---- STORAGE ----

@pytest.mark.parametrize("url, words", [
    ("sqlite//build/size/lna.db", "can't be parsed"),
    ("postgres//user:secret@host/db", "can't be parsed"),
    ("postgresql://user:secret@", "storage URL"),
    ("nosuchdb://host/db", "NoSuchModuleError"),
])
def test_garbled_storage_url_fails(url, words):
    with pytest.raises(SearchError, match=words) as caught:
        optimise.open_storage(url)
    assert "secret" not in str(caught.value)


def test_shown_url_hides_the_password_and_the_machine_path(root):
    assert optimise.shown_url("postgresql://sizer:secret@db:5432/lna") == \
        "postgresql://sizer:***@db:5432/lna"
    assert optimise.shown_url(f"sqlite:///{root / 'build' / 'size' / 'lna.db'}", root) == \
        "sqlite:///build/size/lna.db"


def test_an_sqlite_url_makes_its_folder_and_a_postgresql_url_makes_none(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    optimise.open_storage(f"sqlite:///{tmp_path / 'made' / 'lna.db'}")
    assert (tmp_path / "made" / "lna.db").is_file()
    # no server listens there, so the storage fails; its database name is no file path
    with pytest.raises(SearchError, match="storage URL 'postgresql://sizer@127.0.0.1:9/size/lna'"):
        optimise.open_storage("postgresql://sizer@127.0.0.1:9/size/lna")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["made"]


def test_run_resumes_with_no_finished_trial_lost(tmp_path, root, rows):
    _, study, _, first = run(tmp_path, root, rows, 3)
    before = [(t.number, t.params, t.value) for t in study.trials]
    assert len(before) == 3
    _, study, _, second = run(tmp_path, root, rows, 5)
    trials = study.trials
    assert [t.state for t in trials[:3]] == [optuna.trial.TrialState.COMPLETE] * 3
    assert [(t.number, t.params, t.value) for t in trials[:3]] == before
    assert trials[0].params == COMMITTED
    assert len(optimise.finished(study, "search")) == 5
    # a third call with the same count runs nothing
    _, study, _, third = run(tmp_path, root, rows, 5)
    assert len(study.trials) == 5 and third.calls == []


def test_resume_with_other_points_fails(tmp_path, root, rows):
    run(tmp_path, root, rows, 1)
    with pytest.raises(SearchError, match="study fake was run with other points"):
        run(tmp_path, root, rows, 2, points=POINTS[:1])


def test_parasitic_file_goes_to_every_run_but_the_own_layout_benches(tmp_path, root, rows,
                                                                     cases):
    stand_in = cases / "optimise" / "drain_10ff.yaml"
    _, _, _, fake = run(tmp_path, root, rows, 2, start="none", parasitics=stand_in)
    assert fake.calls
    for values, benches, parasitics, _ in fake.calls:
        assert parasitics == (None if benches == ("bias",) else stand_in)
    with pytest.raises(SearchError, match="study fake was run with other parasitics"):
        run(tmp_path, root, rows, 3, start="none", parasitics=None)


def test_the_blocks_own_parasitic_file_is_the_default(tmp_path, root, rows):
    _, _, _, fake = run(tmp_path, root, rows, 1)
    assert {call[2] for call in fake.calls if call[1] != ("bias",)} == {LNA.parasitics}


def test_failed_candidate_is_a_failed_trial_with_its_reason(tmp_path, root, rows):
    start = tmp_path / "start.yaml"
    start.write_text("".join(f"{k}: {v}\n" for k, v in dict(COMMITTED, **{
        "devices.cex.w_um": 4.5}).items()))
    best, study, _, _ = run(tmp_path, root, rows, 3, start=str(start))
    first = study.trials[0]
    assert optimise.failed(first) and first.value == optimise.FAILED_SCORE
    assert first.user_attrs["fail_reason"] == "sp: ngspice found no operating point"
    assert best.number != 0
    # told below every measured trial, so TPE counts the region as bad
    assert all(t.value > optimise.FAILED_SCORE for t in study.trials if not optimise.failed(t))


def test_evaluator_answer_of_the_wrong_shape_fails(tmp_path, root, rows):
    with pytest.raises(SearchError, match="no figures at worst/85"):
        run(tmp_path, root, rows, 1,
            evaluator=lambda root, block, c, p, b, **kw: [{("typ", 27.0): {}}])
    with pytest.raises(SearchError, match="not a list of one result"):
        run(tmp_path, root, rows, 1, evaluator=lambda root, block, c, p, b, **kw: {},
            name="other")


# ---- SCREEN ----

SCREEN_POINTS = [("typ", 27.0), ("worst", 85.0), ("best", 0.0), ("slow_lowr", 27.0),
                 ("fast_highr", 85.0)]
# with the temperature's share, the worst corner is thinnest, then fast_highr, then best
SLOPE = {"worst": 0.05, "best": 0.04, "fast_highr": 0.03}


def test_a_candidate_runs_first_at_the_best_trials_thinnest_points(tmp_path, root, rows):
    fake = Fake(rows, slope=SLOPE)
    _, study, _, _ = run(tmp_path, root, rows, 8, evaluator=fake, points=SCREEN_POINTS,
                         batch=1)
    first = study.trials[0]
    assert first.user_attrs["limits"][:3] == ["worst/85", "fast_highr/85", "best/0"]
    screened = [call for call in fake.calls if call[1] != ("bias",)][1:]
    assert screened
    for call in screened:
        # every later trial runs the screen's three points first, and the rest only after
        assert call[3] in ((("worst", 85.0), ("fast_highr", 85.0), ("best", 0.0)),
                           (("typ", 27.0), ("slow_lowr", 27.0)))
    pruned = [t for t in study.trials if t.state == optuna.trial.TrialState.PRUNED]
    assert pruned
    for trial in pruned:
        assert trial.intermediate_values[0] < study.best_value - LNA.screen_reach
        assert trial.user_attrs["points_run"] == 3


def test_a_candidate_within_reach_goes_on_and_one_just_past_stops(root, rows):
    cells = {"op": "lna", "sp": "lna", "noise": "lna", "bias": "lna_bias"}
    search = optimise.Search(root, LNA, rows, [], SCREEN_POINTS, BENCHES, cells,
                             Fake(rows, slope=SLOPE))
    whole = search.run_trial(dict(COMMITTED), "first", None, {})
    assert whole.kind == "done" and whole.tally.points == len(SCREEN_POINTS)
    limits = whole.outcome.limits()
    other = dict(COMMITTED, **{"devices.c2.w_um": 4.3})
    screen = [("worst", 85.0), ("fast_highr", 85.0), ("best", 0.0)]
    figures = search.measure(other, screen, "probe", optimise.Tally())
    screened = search.outcome(figures, screen).score
    inside = search.run_trial(other, "inside", (screened + LNA.screen_reach - 1e-9, limits), {})
    assert inside.kind == "done" and inside.tally.points == len(SCREEN_POINTS)
    past = search.run_trial(other, "past", (screened + LNA.screen_reach + 1e-9, limits), {})
    assert past.kind == "pruned" and past.tally.points == 3
    assert past.outcome.score == pytest.approx(screened)


def test_a_run_folder_that_cannot_be_removed_leaves_the_trial_its_result(root, rows, tmp_path):
    # rmtree refuses a link to a folder whoever runs it
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    (elsewhere / "sp.out").write_text("kept\n")
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "linked").symlink_to(elsewhere, target_is_directory=True)
    search = search_of(root, rows, evaluator=Fake(rows), run_root=runs)
    assert search.run_trial(dict(COMMITTED), "linked", None, {}).kind == "done"
    assert (elsewhere / "sp.out").read_text() == "kept\n"
    assert search.run_trial(dict(COMMITTED), "never_made", None, {}).kind == "done"
    assert sorted(path.name for path in runs.iterdir()) == ["linked"]


def test_the_report_counts_the_trials_stopped_early(tmp_path, root, rows):
    _, study, (_, report_path), _ = run(tmp_path, root, rows, 8,
                                        evaluator=Fake(rows, slope=SLOPE), points=SCREEN_POINTS)
    pruned = len([t for t in study.trials if t.state == optuna.trial.TrialState.PRUNED])
    text = report_path.read_text()
    assert f"{pruned} stopped after the screen of 3 points" in text
    assert "Trials are ranked in two tiers" in text
    assert re.search(r"Simulations per trial: \d+\.\d ngspice runs", text)


# ---- JOBS ----

def test_two_jobs_give_the_trials_of_one(tmp_path, root, rows):
    studies = []
    for jobs in (1, 2):
        _, study, _, _ = run(tmp_path / f"jobs{jobs}", root, rows, 9,
                             evaluator=Fake(rows, slope=SLOPE), points=SCREEN_POINTS, jobs=jobs)
        studies.append([(t.number, t.state, t.params, t.value, t.intermediate_values)
                        for t in study.trials])
    assert studies[0] == studies[1]
    states = {state for _, state, _, _, _ in studies[0]}
    assert optuna.trial.TrialState.PRUNED in states and optuna.trial.TrialState.COMPLETE in states


@pytest.mark.parametrize("name, value", [("jobs", 0), ("batch", 0), ("trials", 0)])
def test_counts_must_be_whole_numbers_of_at_least_one(tmp_path, root, rows, name, value):
    arguments = {"jobs": 1, "batch": 4, "trials": 2, name: value}
    trials = arguments.pop("trials")
    with pytest.raises(SearchError, match=f"--{name} 0"):
        run(tmp_path, root, rows, trials, **arguments)


# ---- LATE BENCHES ----

def test_the_late_benches_run_only_on_a_trial_that_meets_every_row(tmp_path, root, rows,
                                                                   stretch):
    cells = {"op": "lna", "sp": "lna", "noise": "lna", "bias": "lna_bias", "p1db": "lna"}
    fake = Fake(rows, stretch=stretch)
    search = optimise.Search(root, LNA, rows, stretch, POINTS, BENCHES, cells, fake,
                             late_points=LNA.late_points)
    assert [row.name for row in search.late_rows] == ["p1db_settle"]
    assert [row.name for row in search.late_stretch] == ["ip1db"]
    met = search.run_trial(dict(COMMITTED), "met", None, {})
    assert met.outcome.met and met.outcome.late
    assert fake.calls[-1][1] == ("p1db",) and fake.calls[-1][3] == LNA.late_points
    assert {item.row for item in met.outcome.stretch} == {"s22_band", "s12_band", "ip1db"}
    far = dict(COMMITTED, **{"inductors.lg.d_um": 80.51, "inductors.ld.d_um": 103.55})
    calls = len(fake.calls)
    missed = search.run_trial(far, "missed", None, {})
    assert not missed.outcome.met and not missed.outcome.late
    assert all(call[1] != ("p1db",) for call in fake.calls[calls:])


# ---- DESIGNER'S COORDINATES ----

def fake_rules(chosen):
    def choose(context, choice):
        chosen.append(dict(choice))
        context.count(2)
        if choice["devices.q1.nx"] == 2:
            raise ValueError("no match on the device")
        values = dict(COMMITTED)
        values.update({"devices.q1.nx": choice["devices.q1.nx"],
                       "devices.cin.w_um": choice["devices.cin.w_um"],
                       "devices.c2.w_um": choice["devices.c2.w_um"]})
        return values

    return types.SimpleNamespace(follow=LNA.rules.follow, choose=choose, start=LNA.rules.start)


def test_a_designers_choice_is_sized_by_the_blocks_rule(tmp_path, root, rows, monkeypatch):
    chosen = []
    monkeypatch.setattr(block, "load", lambda root, name: dataclasses.replace(
        LNA, rules=fake_rules(chosen)))
    best, study, (sizing_path, _), fake = run(tmp_path, root, rows, 6, coordinates="designer")
    first = study.trials[0]
    assert first.params == {"devices.q1.nx": 4, "design.ic_q1_ma": 1.5,
                            "devices.cin.w_um": 12.85, "devices.c2.w_um": 4.21,
                            "design.match_ohm": 50.0}
    assert first.user_attrs["tunables"] == COMMITTED
    assert first.user_attrs["simulations"] == 2 + 2 * len(POINTS)
    for trial in study.trials:
        if trial.params["devices.q1.nx"] == 2:
            assert optimise.failed(trial) and trial.value == optimise.FAILED_SCORE
            assert trial.user_attrs["fail_reason"] == "choose: no match on the device"
    assert len(chosen) == len({tuple(sorted(c.items())) for c in chosen})
    data = sizing.load(sizing_path)
    assert data["search"]["coordinates"] == "designer"
    assert data["search"]["tunables"] == best.user_attrs["tunables"]


# ---- SEARCH, POLISH AND OUTPUT ----

def test_search_and_polish_raise_the_worst_margin(tmp_path, root, rows):
    best, study, written, fake = run(tmp_path, root, rows, 12, polish=25)
    start = study.trials[0].user_attrs["worst"]
    searched = optimise.best_of(optimise.finished(study, "search"))
    assert best.user_attrs["worst"] > start
    assert best.value >= searched.value
    assert optimise.finished(study, "polish")
    # a resumed polish replays its path from the stored trials and simulates nothing
    calls = len(fake.calls)
    run(tmp_path, root, rows, 12, evaluator=fake, polish=25)
    assert len(fake.calls) == calls


def test_polish_spends_its_evaluations_on_the_continuous_tunables(tmp_path, root, rows):
    # The bowl's floor lies at other emitters and fingers, so a polish that moved them would
    # gain. A simplex step along Nx (0.05 of 1 to 10, 0.45 emitters) snaps back onto a point
    # already run, so a polish that took Nx in would also spend evaluations on replays.
    fake = Fake(rows, dict(OPTIMUM, **{"devices.q1.nx": 8, "devices.mpo.ng": 70}))
    _, study, _, _ = run(tmp_path, root, rows, 1, evaluator=fake, polish=25)
    polished = optimise.finished(study, "polish")
    # every evaluation but the first, at the start itself, is a new point
    assert len(polished) == 25 - 1
    for trial in polished:
        assert trial.params["devices.q1.nx"] == COMMITTED["devices.q1.nx"]
        assert trial.params["devices.mpo.ng"] == COMMITTED["devices.mpo.ng"]


def test_no_polish_after_a_search_whose_every_trial_failed(tmp_path, root, rows):
    calls = []

    def failing(root, block, candidates, points, benches, **kwargs):
        calls.append(candidates)
        return [Failed("sp: ngspice found no operating point")]

    with pytest.raises(SearchError, match="no trial was measured"):
        run(tmp_path, root, rows, 2, evaluator=failing, polish=5)
    # the bias bench's own call fails first, so each search trial made one call and the polish none
    assert len(calls) == 2


def test_report_counts_a_trial_left_running(tmp_path, root, rows):
    _, study, _, _ = run(tmp_path, root, rows, 3)
    study.ask()
    _, study, (_, report_path), fake = run(tmp_path, root, rows, 3)
    assert fake.calls == []
    assert [t.state for t in study.trials].count(optuna.trial.TrialState.RUNNING) == 1
    assert "1 still marked running" in report_path.read_text()


def scored_study(entries):
    study = optuna.create_study(direction="maximize")
    for worst, state in entries:
        if state == "complete":
            study.add_trial(optuna.trial.create_trial(value=worst, user_attrs={
                "worst": worst, "stage": "search"}))
        else:
            study.add_trial(optuna.trial.create_trial(
                state=optuna.trial.TrialState.PRUNED, intermediate_values={0: worst},
                user_attrs={"worst": worst, "stage": "search"}))
    return study


@pytest.mark.parametrize("worsts, high, low", [([-0.2, 0.3], "0.325", "-0.225"),
                                               ([0.3, -0.2], "0.325", "-0.225"),
                                               ([0.0], "1.05", "-0.05")])
def test_history_scale_spans_the_margins_and_zero(tmp_path, worsts, high, low):
    path = optimise.history_svg(scored_study([(w, "complete") for w in worsts]),
                                tmp_path / "history.svg")
    root = ElementTree.parse(path).getroot()
    labels = [element.text for element in root.iter() if element.tag.endswith("text")]
    assert labels[1:3] == [high, low]
    # every mark lies between the top and the foot of the plot
    for element in root.iter():
        if element.tag.endswith("circle"):
            assert 15 <= float(element.get("cy")) <= 320 - 40


def test_history_marks_sit_at_their_trial_numbers(tmp_path):
    path = optimise.history_svg(scored_study([(-0.2, "complete"), (-0.5, "pruned"),
                                              (0.1, "complete")]), tmp_path / "history.svg")
    root = ElementTree.parse(path).getroot()
    circles = [element for element in root.iter() if element.tag.endswith("circle")]
    xs = [float(circle.get("cx")) for circle in circles]
    # trial 1 at the left edge (60), trial 3 at the right (640 - 15)
    assert xs == pytest.approx([60.0, 342.5, 625.0])
    assert circles[1].get("fill") == "none"
    labels = [element.text for element in root.iter() if element.tag.endswith("text")]
    assert labels[-3:-1] == ["1", "3"]
    line = next(element for element in root.iter() if element.tag.endswith("polyline"))
    # the best so far: -0.2 at trials 1 (and the pruned trial is not a best), then 0.1
    assert len(line.get("points").split()) == 2


@pytest.mark.parametrize("worsts", [[-0.4, -0.1, -0.3], [-0.1, -0.3, -0.4]])
def test_history_of_misses_alone_reads_off_its_marks(tmp_path, worsts):
    study = scored_study([(w, "complete") for w in worsts])
    study.add_trial(optuna.trial.create_trial(state=optuna.trial.TrialState.FAIL,
                                              user_attrs={"failed": True, "stage": "search"}))
    root = ElementTree.parse(optimise.history_svg(study, tmp_path / "history.svg")).getroot()
    labels = [element.text for element in root.iter() if element.tag.endswith("text")]
    # -0.4 to 0 with 5% either side: 0.02 at the top (y 15), -0.42 at the foot (y 280)
    assert labels[:3] == ["0", "0.02", "-0.42"]
    assert labels[-3:-1] == ["1", "4"]
    y = {-0.4: 267.955, -0.3: 207.727, -0.1: 87.273, 0.0: 27.045}
    zero = next(element for element in root.iter() if element.tag.endswith("}line"))
    assert float(zero.get("y1")) == pytest.approx(y[0.0], abs=0.06)
    circles = [element for element in root.iter() if element.tag.endswith("circle")]
    # trials 1 to 4 at 60 to 625
    assert [float(c.get("cx")) for c in circles] == pytest.approx([60.0, 248.33, 436.67],
                                                                   abs=0.06)
    assert [float(c.get("cy")) for c in circles] == pytest.approx([y[w] for w in worsts],
                                                                   abs=0.06)
    cross = next(element for element in root.iter() if element.tag.endswith("path"))
    assert cross.get("d") == "M622.0,273.0l6,6m0,-6l-6,6"
    line = next(element for element in root.iter() if element.tag.endswith("polyline"))
    best = [max(worsts[:count]) for count in (1, 2, 3)]
    points = [float(number) for pair in line.get("points").split() for number in pair.split(",")]
    assert points == pytest.approx([60.0, y[best[0]], 248.33, y[best[1]], 436.67, y[best[2]]],
                                   abs=0.06)


def test_outputs_hold_the_best_sizing_and_its_margins(tmp_path, root, rows):
    best, study, (sizing_path, report_path), _ = run(tmp_path, root, rows, 4)
    text = sizing_path.read_text()
    assert text.startswith("# Generated by haven-sizer lna size")
    data = sizing.load(sizing_path)
    assert data["search"]["trial"] == best.number + 1
    assert data["chosen_by"].startswith("study fake in sqlite:")
    assert data["search"]["worst_margin"] == best.user_attrs["worst"]
    report = report_path.read_text()
    assert f"limited by {best.user_attrs['limiting']}" in report
    assert "| nf_f0 | <= 4.5 | worst |" in report
    assert "ripple" in report.split("Binding rows not measured in this search:")[1]
    svg = (tmp_path / "size" / "history.svg").read_text()
    shapes = [element.tag.split("}")[1] for element in ElementTree.fromstring(svg).iter()]
    assert shapes.count("circle") + shapes.count("path") == 4


def test_first_met_counts_trials_from_one(tmp_path, root, rows):
    _, study, _, _ = run(tmp_path, root, rows, 2)
    assert study.trials[0].user_attrs["met"]
    assert optimise.first_met(study) == 1
    far = {tunable.key: tunable.high for tunable in LNA.tunables}
    start = tmp_path / "far.yaml"
    start.write_text("".join(f"{k}: {v}\n" for k, v in far.items()))
    _, study, _, _ = run(tmp_path, root, rows, 3, start=str(start), name="far",
                         stop_when_met=True, batch=1)
    assert not study.trials[0].user_attrs["met"]
    met = optimise.first_met(study)
    assert met is None or met == len(study.trials)


# ---- COMMAND LINE ----

def test_size_command_writes_into_out_or_else_build_size(tmp_path, root, monkeypatch):
    from haven_sizer import cli

    class Best:
        number = 0
        user_attrs = {"worst": 0.1, "limiting": "s21_f0 at typ 27 C"}

    calls = []

    def size(root, block, trials, seed, **kwargs):
        calls.append((block, kwargs["out_dir"], kwargs["parasitics"], kwargs["coordinates"]))
        return Best, optuna.create_study(), ()

    monkeypatch.setattr(optimise, "size", size)
    monkeypatch.setattr(cli, "ROOT", root)
    build = tmp_path / "build"
    assert cli.main(["lna", "size", "--build", str(build)]) == 0
    assert cli.main(["lna", "size", "--build", str(build), "--out", str(tmp_path / "mine"),
                     "--no-parasitics", "--coordinates", "raw"]) == 0
    assert calls == [("lna", (build / "size").resolve(), "block", "designer"),
                     ("lna", (tmp_path / "mine").resolve(), None, "raw")]
    with pytest.raises(SystemExit, match="exclude each other"):
        cli.main(["lna", "size", "--parasitics", "x.yaml", "--no-parasitics"])


# ---- A BLOCK OF ITS OWN (DR-25) ----

def test_a_small_block_is_sized_with_no_engine_edit(tmp_path, cases):
    project = tmp_path / "project"
    shutil.copytree(cases / "rc_block", project)
    result = subprocess.run([sys.executable, "-m", "haven_sizer.cli", "rc", "size",
                             "--trials", "8", "--polish", "6", "--no-parasitics"],
                            cwd=project, env=engine_env(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = yaml.safe_load((project / "build" / "size" / "rc.yaml").read_text())
    assert data["search"]["met"] is True
    for point, figures in data["search"]["figures"].items():
        assert 85 <= figures["fc.fc_mhz"] <= 115, point
    # the committed sizing, about 200 MHz, is the first trial and misses
    assert "The first trial (trial 1) had -" in (project / "build" / "size" / "report.md").read_text()


# ---- A SHORT STUDY ON THE KIT'S MODELS ----

def test_short_study_from_the_hand_sizes_raises_the_worst_margin(tmp_path, root, cases):
    best, study, _ = optimise.size(
        root, "lna", 4, seed=1, storage=f"sqlite:///{tmp_path / 'size.db'}", study_name="short",
        polish_count=4, points=[("worst", 85.0)], benches=["op", "sp", "noise"],
        start=cases / "optimise" / "hand_start.yaml", out_dir=tmp_path / "size",
        coordinates="raw", parasitics=None, batch=2, jobs=2, progress=lambda line: None)
    first = study.trials[0]
    assert first.params == optimise.check_values(
        yaml.safe_load((cases / "optimise" / "hand_start.yaml").read_text()), LNA.tunables)
    assert first.state == optuna.trial.TrialState.COMPLETE
    assert best.user_attrs["worst"] > first.user_attrs["worst"]
    assert len(study.trials) <= 4 + 4


def test_progress_names_the_trial_best_margin_row_and_point(tmp_path, root, rows):
    lines = []
    optimise.size(root, "lna", 3, seed=3, storage=f"sqlite:///{tmp_path / 'size.db'}",
                  study_name="lines", polish_count=2, points=POINTS, benches=BENCHES,
                  out_dir=tmp_path / "size", evaluator=Fake(rows), coordinates="raw",
                  progress=lines.append)
    point = r"\w+ at (typ 27|worst 85) C"
    assert re.fullmatch(rf"trial 1 \(search, 1 of 3\): worst [+-]\d\.\d{{4}} \({point}\); "
                        rf"best [+-]\d\.\d{{4}} \({point}, trial 1\)", lines[0])
    assert lines[3].startswith("trial 4 (polish): ")
    assert re.fullmatch(r"\d+ trials in \d+ s; \d+ evaluator calls", lines[-1])


# ---- BOTH CLOSED-FORM L (DR-29) ----

@pytest.mark.parametrize("sheet, total", [(6.9, 9.4), (9.4, 6.9)])
def test_the_worse_l_is_taken_on_each_rows_own_side_in_either_order(sheet, total):
    worse = {"sp_margin.s21_f0_db": "low", "sp_margin.s11_band_db": "high"}
    found = optimise.worse_figures(
        {"sp_margin.s21_f0_db": sheet, "sp_margin.s11_band_db": -sheet, "sp_margin.other": 1.0},
        {"sp_margin.s21_f0_db": total, "sp_margin.s11_band_db": -total, "sp_margin.other": 2.0},
        worse)
    assert found == {"sp_margin.s21_f0_db": 6.9, "sp_margin.s11_band_db": -6.9,
                     "sp_margin.other": 1.0}


def test_a_figure_missing_at_the_sum_is_dropped_so_the_row_has_none(rows):
    worse = {"sp_margin.s21_f0_db": "low"}
    found = optimise.worse_figures({"sp_margin.s21_f0_db": 7.0}, {}, worse)
    assert "sp_margin.s21_f0_db" not in found
    row = next(row for row in rows if row.name == "s21_rmargin")
    with pytest.raises(SearchError, match="s21_rmargin"):
        optimise.margins([row], {("typ", 27.0): found}, [("typ", 27.0)])


def test_the_sides_come_from_the_rows_and_a_row_bounded_twice_is_refused(rows):
    sides = optimise.worse_sides(rows, ["kwide", "sp_margin", "noise_margin"])
    assert sides == {"kwide.k_wide_min": "low", "sp_margin.s21_f0_db": "low",
                     "sp_margin.s11_band_db": "high", "noise_margin.nf_f0_db": "high"}
    both = optimise.Row("window", "sp_margin", "s21_f0_db", "lna",
                        (("min", 8.0, 8.0), ("max", 20.0, 20.0)), (27.0,))
    with pytest.raises(SearchError, match="row window: bounded on both sides"):
        optimise.worse_sides([both], ["sp_margin"])
    low = optimise.Row("a", "sp_margin", "x", "lna", (("min", 1.0, 1.0),), (27.0,))
    high = optimise.Row("b", "sp_margin", "x", "lna", (("max", 2.0, 2.0),), (27.0,))
    with pytest.raises(SearchError, match="sp_margin.x is read on both sides"):
        optimise.worse_sides([low, high], ["sp_margin"])


class SumFake(Fake):
    # the margin benches read 1 dB less S21 at the spirals' Greenhouse sum
    def __call__(self, root, block, candidates, points, benches, jobs=1, run_root=None,
                 parasitics=None, cell_filter=None):
        results = super().__call__(root, block, candidates, points, benches, jobs, run_root,
                                   parasitics)
        if cell_filter is not None:
            self.filtered = cell_filter(".subckt lna_lg LA LB SUB\nX1 LA LB SUB inductor2 w=5u\n"
                                        ".ends lna_lg\n.subckt lna_ls LA LB SUB\nX1 LA LB SUB "
                                        "inductor2 w=4u\n.ends lna_ls\n.subckt lna_ld LA LB SUB\n"
                                        "X1 LA LB SUB inductor2 w=5u\n.ends lna_ld\n")
            for result in results:
                for figures in result.values():
                    figures["sp_margin.s21_f0_db"] -= 1.0
        return results


def test_the_margin_benches_run_again_at_the_sum_and_the_trial_takes_the_worse(root, rows):
    cells = {"op": "lna", "sp": "lna", "noise": "lna", "bias": "lna_bias", "sp_margin": "lna"}
    fake = SumFake(rows)
    search = optimise.Search(root, LNA, rows, [], POINTS, BENCHES + ["sp_margin"], cells, fake)
    assert search.both_l == ["sp_margin"]
    figures = search.measure(dict(COMMITTED), POINTS, "both", optimise.Tally())
    plain = Fake(rows)(root, LNA, [dict(COMMITTED)], POINTS, ["sp_margin"])[0]
    for point in POINTS:
        assert figures[point]["sp_margin.s21_f0_db"] == pytest.approx(
            plain[point]["sp_margin.s21_f0_db"] - 1.0)
        assert figures[point]["sp_margin.s11_band_db"] == plain[point]["sp_margin.s11_band_db"]
    assert [call[1] for call in fake.calls].count(("sp_margin",)) == 1
    assert fake.filtered.count("lscale=") == 3
