import math
import re
import shutil
import subprocess

import pytest

from haven_sizer import block, netlist, parasitics, runner, sizing
from haven_sizer.corners import CornerError
from haven_sizer.errors import SizingError

from conftest import ROOT

LNA = block.load(ROOT, "lna")

POINT = ("typ", 27)
LNA_BENCHES = ["op", "sp", "noise", "supply", "ripple"]
# every tunable off its sized value
MOVED = {"inductors.lg.d_um": 36.0, "inductors.ld.d_um": 65.0, "devices.cex.w_um": 7.4,
         "devices.c2.w_um": 4.6, "devices.cin.w_um": 11.9, "devices.q1.nx": 3,
         "devices.mpo.ng": 52}
SINGLE = {"inductors.lg.d_um": 38.0, "inductors.ld.d_um": 52.0, "devices.cex.w_um": 7.0,
          "devices.c2.w_um": 4.0, "devices.cin.w_um": 12.0, "devices.q1.nx": 5,
          "devices.mpo.ng": 40}


@pytest.fixture
def sized(root):
    return sizing.load(root / "blocks" / "lna" / "sizing.yaml")


@pytest.fixture
def case_root(root, cases, tmp_path):
    # a copy of the project's block and specification with the fragile bench beside the others
    copy = tmp_path / "project"
    for folder in ("templates", "benches"):
        shutil.copytree(root / "blocks" / "lna" / folder, copy / "blocks" / "lna" / folder)
    for name in ("sizing.yaml", "search.yaml", "search.py", "parasitic_places.yaml",
                 "layout_budget.yaml"):
        shutil.copy(root / "blocks" / "lna" / name, copy / "blocks" / "lna")
    (copy / "signoff").mkdir()
    shutil.copy(root / "signoff" / "lna.limits.toml", copy / "signoff")
    shutil.copy(cases / "runner" / "fragile.sp.j2", copy / "blocks" / "lna" / "benches")
    return copy


def figures_of(results):
    for result in results:
        assert isinstance(result, dict), result
    return results


def assert_same(first, second, rel=1e-6):
    for one, other in zip(figures_of(first), figures_of(second)):
        assert one.keys() == other.keys()
        for point in one:
            assert one[point].keys() == other[point].keys()
            for name, value in one[point].items():
                assert value == pytest.approx(other[point][name], rel=rel, abs=0), name


# ---- CANDIDATES ----

def test_tunables_read_the_sizing(sized):
    found = runner.tunables(LNA, sized)
    assert found["devices.q1.nx"] == 4
    assert found["inductors.lg.d_um"] == sized["inductors"]["lg"]["d_um"]
    assert set(found) == set(LNA.keys)


def test_no_override_gives_the_sizing_itself(sized):
    assert runner.candidate_sizing(LNA, sized, {}) == sized


def test_derived_values_follow_the_tunables(sized):
    data = runner.candidate_sizing(LNA, sized, {"devices.q1.nx": 5, "devices.mpo.ng": 50,
                                           "devices.cex.w_um": 7.0})
    devices = data["devices"]
    assert devices["cex"]["l_um"] == 7.0
    assert devices["mpo"]["w_um"] == 750.0                 # 50 fingers of 15 um
    assert devices["rqbf"]["l_um"] == 10.0                 # 5 x 2 squares of 1 um
    assert devices["rqbb"]["l_um"] == 10.0
    assert data["design"]["ic_q1_ma"] == pytest.approx(1.5 * 5 * 50 / (4 * 45))


def test_values_are_taken_as_the_netlist_prints_them(sized):
    data = runner.candidate_sizing(LNA, sized, {"devices.c2.w_um": 4.2149,
                                           "inductors.ld.d_um": 60.1200004})
    assert data["devices"]["c2"]["w_um"] == 4.215
    assert data["inductors"]["ld"]["d_um"] == 60.12
    with pytest.raises(SizingError, match="0.01 um grid"):
        runner.candidate_sizing(LNA, sized, {"inductors.ld.d_um": 60.121})


@pytest.mark.parametrize("key, value, passes", [
    ("devices.cex.w_um", 1.14, True), ("devices.cex.w_um", 1.139, False),
    ("devices.q1.nx", 10, True), ("devices.q1.nx", 11, False),
    ("devices.q1.nx", 1, True), ("devices.q1.nx", 0, False),
    ("devices.mpo.ng", 1, True), ("devices.mpo.ng", 0, False),
    ("inductors.lg.d_um", 200.0, True), ("inductors.lg.d_um", 200.01, False),
    # the least d at Lg's w 5 um, s 2 um and three turns
    ("inductors.lg.d_um", 11.87, True), ("inductors.lg.d_um", 11.86, False),
])
def test_kit_bounds_just_inside_and_just_past(sized, key, value, passes):
    if passes:
        runner.candidate_sizing(LNA, sized, {key: value})
    else:
        with pytest.raises(SizingError, match="past its bound"):
            runner.candidate_sizing(LNA, sized, {key: value})


@pytest.mark.parametrize("candidate, key", [
    ({"devices.cex.l_um": 5.0}, "devices.cex.l_um"),           # follows w, not a tunable
    ({"devices.q2.nx": 3}, "devices.q2.nx"),
    ({"devices.q1.nx": "4"}, "devices.q1.nx"),
    ({"devices.q1.nx": 4.5}, "devices.q1.nx"),
    ({"devices.q1.nx": True}, "devices.q1.nx"),
    ({"inductors.ld.d_um": None}, "inductors.ld.d_um"),
    ({"inductors.ld.d_um": float("nan")}, "inductors.ld.d_um"),
    ({"devices.cin.w_um": float("inf")}, "devices.cin.w_um"),
    ({"devices.cex.w_um": 0.5}, "devices.cex.w_um"),
])
def test_garbled_candidate_fails_before_any_run(root, tmp_path, candidate, key):
    results = runner.evaluate(root, "lna", [candidate], [POINT], ["op"], run_root=tmp_path / "runs")
    assert isinstance(results[0], runner.CandidateFailed)
    assert results[0].candidate == 0
    assert key in results[0].reason
    assert not (tmp_path / "runs").exists()


def test_a_candidate_that_is_no_mapping_fails(sized):
    with pytest.raises(SizingError, match="not a mapping"):
        runner.candidate_sizing(LNA, sized, [("devices.q1.nx", 4)])


def test_whole_sizing_is_taken_when_it_follows_its_tunables(sized):
    whole = runner.candidate_sizing(LNA, sized, {"devices.q1.nx": 5, "devices.mpo.ng": 50})
    assert runner.candidate_sizing(LNA, sized, whole) == whole
    whole["devices"]["rf"]["l_um"] = 3.0
    with pytest.raises(SizingError, match="devices.rf.l_um"):
        runner.candidate_sizing(LNA, sized, whole)


# ---- PARAMETER MODE ----

def test_helpers_print_plain_numbers_as_before():
    assert netlist.length(6.58) == "6.58u"
    assert netlist.length(48.0) == "48u"
    assert netlist.value(4) == "4"
    assert netlist.value(7.44e-10, "%.6g") == "7.44e-10"
    assert netlist.value(1.5, unit="m") == "1.5m"


def test_helpers_print_a_parameter_as_an_expression():
    width = netlist.Expression("cex_w_um", 6.58)
    assert netlist.length(width) == "{cex_w_um*1e-06}"
    assert netlist.value(netlist.Expression("q1_nx", 4)) == "{q1_nx}"
    loss = 2 * 3.0 * netlist.Expression("lg_l_nh", 0.744) * 1e-9 / 15
    assert str(loss) == "{((6.0*lg_l_nh)*1e-09)/15}"
    assert loss.value == pytest.approx(6 * 0.744e-9 / 15)
    assert str(1 - netlist.Expression("a", 2) / -2) == "{1-(a/(-2))}"


def test_a_parameter_formatted_as_a_number_fails():
    with pytest.raises(TypeError):
        "%g" % netlist.Expression("q1_nx", 4)
    with pytest.raises(TypeError):
        netlist.um(netlist.Expression("cex_w_um", 6.58))
    with pytest.raises(ValueError, match="SI suffixes"):
        netlist.value(1.0, unit="k")


def test_with_params_names_each_key(sized):
    data, params = netlist.with_params(sized, ["devices.cex.w_um", "inductors.lg.d_um"])
    cex = sized["devices"]["cex"]["w_um"]
    assert params == {"cex_w_um": cex, "lg_d_um": sized["inductors"]["lg"]["d_um"]}
    assert str(data["devices"]["cex"]["w_um"]) == "{cex_w_um}"
    assert str(data["inductors"]["lg"]["d_um"]) == "{lg_d_um}"
    assert sized["devices"]["cex"]["w_um"] == cex
    with pytest.raises(KeyError, match="devices.q9.nx"):
        netlist.with_params(sized, ["devices.q9.nx"])


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_PRINTED = re.compile(r"[-+]?[\d.]+(?:[eE][-+]?\d+)?([fpnum]?)")


def _number(token, params):
    if token.startswith("{") and token.endswith("}"):
        return eval(token[1:-1], {"__builtins__": {}}, dict(params))
    return float(token.rstrip("fpnum")) * _SCALE[_PRINTED.fullmatch(token).group(1)]


def _half_digit(token):
    # half a unit in the last digit the plain netlist prints: lengths on the 1 nm grid, counts
    # exactly, other values to six significant digits
    if token.endswith("u"):
        return 0.5e-9
    if token.isdigit():
        return 0.0
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(float(token)))) - 5)


@pytest.mark.parametrize("candidate", [{}, MOVED])
def test_param_netlists_round_to_the_plain_netlists(sized, root, tmp_path, candidate):
    call = runner._Call(root, "lna", [POINT], ["ripple"], 1, None)
    data = runner.candidate_sizing(LNA, sized, candidate)
    plain_cells, plain_benches = call.render(data, tmp_path / "plain")
    with_params, params = netlist.with_params(data, (LNA.keys + LNA.follows))
    param_cells, param_benches = call.render(with_params, tmp_path / "param")
    # the spiral model has no sizing in it
    assert plain_cells[0].read_text() == param_cells[0].read_text()
    pairs = [(p.read_text(), q.read_text()) for p, q in zip(plain_cells[1:], param_cells[1:])]
    pairs.append((plain_benches["ripple"], param_benches["ripple"]))
    compared = 0
    for plain, param in pairs:
        assert "{" not in plain.replace("{vdd", "")
        plain_lines, param_lines = plain.splitlines(), param.splitlines()
        assert len(plain_lines) == len(param_lines)
        for plain_line, param_line in zip(plain_lines, param_lines):
            if plain_line == param_line:
                continue
            plain_tokens = re.split(r"[ =]", plain_line)
            param_tokens = re.split(r"[ =]", param_line)
            assert len(plain_tokens) == len(param_tokens), param_line
            for one, other in zip(plain_tokens, param_tokens):
                if one != other:
                    # the parameter's value, rounded as the plain netlist prints it
                    difference = abs(_number(other, params) - _number(one, params))
                    assert difference <= _half_digit(one) * (1 + 1e-9), param_line
                    compared += 1
    assert compared >= len((LNA.keys + LNA.follows))


def test_the_planted_fault_patches_still_apply(root, tmp_path):
    # the patches carry lines of the templates as context, so a template edit can orphan them
    for folder in ("blocks", "haven_sizer"):
        shutil.copytree(root / folder, tmp_path / folder)
    patches = sorted((root / "tests" / "faults").glob("*.patch"))
    assert patches
    for patch in patches:
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, patch.name + ": " + result.stdout + result.stderr


# ---- PARASITIC FILE ----

def test_parasitic_file_fills_every_missing_name_with_zero(root, cases):
    found = runner.load_parasitics(cases / "runner" / "parasitics_leads.yaml",
                                   LNA)
    assert found == {"node_c_ff": {"DRAIN": 0.0, "RFOUT": 0.0, "BASE": 0.0, "EMIT": 0.0,
                                   "RFIN": 0.0},
                     "lead_ph": {"LS": 20.0, "LG": 0.0, "LD": 35.5, "GATE": 0.0, "CGGND": 0.0,
                                 "GROUND": 0.0},
                     "coupling_k": {"LG_LD": 0.0, "LG_LS": 0.0, "LS_LD": 0.0}}


@pytest.mark.parametrize("name, key", [
    ("parasitics_unknown_node.yaml", "node_c_ff.GATE"),
    ("parasitics_unknown_section.yaml", "wire_ohm"),
    ("parasitics_text_value.yaml", "node_c_ff.DRAIN"),
    ("parasitics_negative.yaml", "lead_ph.LG"),
    ("parasitics_flag_value.yaml", "node_c_ff.EMIT"),
    ("parasitics_section_list.yaml", "lead_ph"),
    ("parasitics_list.yaml", "mapping at the top level"),
    ("parasitics_bad_yaml.yaml", "not valid YAML"),
    ("parasitics_empty.yaml", "node_c_ff: missing section"),
    ("parasitics_no_leads.yaml", "lead_ph: missing section"),
    ("no_such_file.yaml", "not found"),
])
def test_garbled_parasitic_file_fails_naming_file_and_key(root, cases, name, key):
    with pytest.raises(parasitics.ParasiticError) as caught:
        runner.load_parasitics(cases / "runner" / name, LNA)
    assert name in str(caught.value)
    assert key in str(caught.value)


def test_garbled_parasitic_file_fails_the_call_before_any_run(root, cases, tmp_path):
    with pytest.raises(parasitics.ParasiticError, match="node_c_ff.DRAIN"):
        runner.evaluate(root, "lna", [{}], [POINT], ["op"], run_root=tmp_path / "runs",
                        parasitics=cases / "runner" / "parasitics_text_value.yaml")
    assert not (tmp_path / "runs").exists()


def test_leads_sit_in_series_with_their_spirals(root, cases, tmp_path, sized):
    call = runner._Call(root, "lna", [POINT], ["op"], 1, cases / "runner" / "parasitics_leads.yaml")
    cells, _ = call.render(sized, tmp_path)
    text = (tmp_path / "lna.spice").read_text()
    assert cells[-1] == tmp_path / "lna.spice"
    assert re.search(r"^XLS EMIT VSS_LS VSS lna_ls$", text, re.M)
    assert re.search(r"^LP_LS VSS_LS VSS 20p$", text, re.M)
    assert re.search(r"^XLD VDL DRAIN_LD VSS lna_ld$", text, re.M)
    assert re.search(r"^LP_LD DRAIN_LD DRAIN 35.5p$", text, re.M)
    assert re.search(r"^XLG IN BASE VSS lna_lg$", text, re.M)
    assert "CP_" not in text


def test_no_parasitic_file_leaves_the_netlist_as_it_was(root, tmp_path, sized):
    call = runner._Call(root, "lna", [POINT], ["op"], 1, None)
    cells, _ = call.render(sized, tmp_path / "runner")
    netlist.render_folder(root / "blocks" / "lna" / "templates", dict(sized, spec=call.spec),
                          tmp_path / "plain")
    model = netlist.render_spiral_model(tmp_path / "plain" / netlist.SPIRAL_MODEL,
                                        call.spec.frequency_hz("s21_f0"))
    assert [path.name for path in cells] == [model.name] + [f"{cell}.spice"
                                                            for cell in LNA.cells]
    for path in cells:
        assert path.read_text() == (tmp_path / "plain" / path.name).read_text()
    assert "PARASITICS" not in cells[-1].read_text()


def test_drain_capacitance_is_in_the_netlist_and_moves_the_drain(root, cases, tmp_path):
    bare = runner.evaluate(root, "lna", [{}], [POINT], ["op", "sp"], run_root=tmp_path / "bare")
    loaded = runner.evaluate(root, "lna", [{}], [POINT], ["op", "sp"], run_root=tmp_path / "loaded",
                             parasitics=cases / "runner" / "parasitics_drain.yaml")
    text = (tmp_path / "loaded" / "netlists" / "group0" / "lna.spice").read_text()
    assert re.search(r"^CP_DRAIN DRAIN VSS 10f$", text, re.M)
    assert not re.search(r"^CP_(RFOUT|BASE|EMIT) ", text, re.M)
    bare, loaded = figures_of(bare)[0][POINT], figures_of(loaded)[0][POINT]
    assert loaded["op.vdrain_v"] == bare["op.vdrain_v"]      # open at DC
    assert abs(loaded["sp.s22_band_db"] - bare["sp.s22_band_db"]) > 0.05
    assert abs(loaded["sp.s21_f0_db"] - bare["sp.s21_f0_db"]) > 0.05


# ---- RUNS ----

def test_reused_process_equals_fresh_processes(root, tmp_path):
    candidates = [{"inductors.lg.d_um": 38.0, "devices.cex.w_um": 6.9}, MOVED]
    reused = runner.evaluate(root, "lna", candidates, [POINT], LNA_BENCHES, run_root=tmp_path / "reused")
    fresh = runner.evaluate_fresh(root, "lna", candidates, [POINT], LNA_BENCHES,
                                  run_root=tmp_path / "fresh")
    assert_same(reused, fresh)
    first, second = reused[0][POINT], reused[1][POINT]
    for bench in LNA_BENCHES:
        names = [name for name in first if name.startswith(bench + ".")]
        assert names, bench
        assert any(first[name] != second[name] for name in names), bench
    # one process ran every bench and candidate of the point
    assert [path.name for path in (tmp_path / "reused" / "worker0").glob("*.out")] == ["typ_27.out"]


def test_every_tunable_is_changed_by_alterparam(root, tmp_path):
    candidates = [{}] + [{key: value} for key, value in SINGLE.items()]
    reused = runner.evaluate(root, "lna", candidates, [POINT], ["op", "sp"], run_root=tmp_path / "reused")
    fresh = runner.evaluate_fresh(root, "lna", candidates, [POINT], ["op", "sp"],
                                  run_root=tmp_path / "fresh")
    assert_same(reused, fresh)
    base = reused[0][POINT]
    for key, result in zip(SINGLE, reused[1:]):
        assert any(result[POINT][name] != base[name] for name in base), key


def test_failed_candidates_keep_their_reasons_and_neighbours_pass(case_root, tmp_path):
    # Nx 3 can't converge, 5 prints garbage, 6 prints an error line, 7 leaves a figure out
    candidates = [{"devices.q1.nx": nx} for nx in (4, 3, 5, 6, 7, 2)]
    results = runner.evaluate(case_root, "lna", candidates, [POINT], ["fragile"],
                              run_root=tmp_path / "runs")
    passed, nonconverged, garbage, error, missing, neighbour = results
    assert passed[POINT]["fragile.late"] == 2.0
    assert neighbour[POINT]["fragile.idd_ma"] < passed[POINT]["fragile.idd_ma"]
    assert "could not be simulated" in nonconverged.reason
    assert "'spare = garbage' is not a number" in garbage.reason
    assert "nosuchvector" in error.reason
    assert "printed no late" in missing.reason
    assert [r.candidate for r in (nonconverged, garbage, error, missing)] == [1, 2, 3, 4]


def test_fresh_runs_fail_the_same_candidates(case_root, tmp_path):
    candidates = [{"devices.q1.nx": nx} for nx in (4, 5, 6, 7)]
    results = runner.evaluate_fresh(case_root, "lna", candidates, [POINT], ["fragile"],
                                    run_root=tmp_path / "runs")
    assert isinstance(results[0], dict)
    assert "not a number" in results[1].reason
    assert "nosuchvector" in results[2].reason
    assert "printed no late" in results[3].reason


def test_a_process_that_dies_fails_the_whole_point(case_root, tmp_path):
    candidates = [{"devices.q1.nx": nx} for nx in (4, 8, 2)]
    results = runner.evaluate(case_root, "lna", candidates, [POINT], ["fragile"],
                              run_root=tmp_path / "runs")
    for result in results:
        assert isinstance(result, runner.CandidateFailed)
        assert "typ 27 C: ngspice exited 1 in candidate 1, bench fragile" in result.reason


def test_the_reference_runs_again_into_a_folder_it_has_used(root, tmp_path, monkeypatch):
    # the folders are what is tested here, so ngspice is stood in for
    def run_deck(deck, run_dir, wanted, **_):
        return {name: 1.0 for name in wanted}

    monkeypatch.setattr(runner.ngspice, "run_deck", run_deck)
    first = runner.evaluate_fresh(root, "lna", [{}], [POINT], ["op"], run_root=tmp_path)
    again = runner.evaluate_fresh(root, "lna", [{}], [POINT], ["op"], run_root=tmp_path)
    assert figures_of(again) == figures_of(first)
    assert (tmp_path / "worker0" / "c0_typ_27_op" / "op.sp").is_file()


def test_two_jobs_give_the_figures_of_one(root, tmp_path):
    points = [("typ", 27), ("worst", 85), ("best", 0)]
    candidates = [{}, {"devices.q1.nx": 5, "devices.mpo.ng": 40}]
    one = runner.evaluate(root, "lna", candidates, points, ["op"], jobs=1, run_root=tmp_path / "one")
    two = runner.evaluate(root, "lna", candidates, points, ["op"], jobs=2, run_root=tmp_path / "two")
    assert figures_of(one) == figures_of(two)
    assert list(one[0]) == points
    assert sorted(p.name for p in (tmp_path / "two").glob("worker*")) == ["worker0", "worker1"]
    assert sorted(p.name for p in (tmp_path / "two" / "worker0").glob("*.out")) == \
        ["best_0.out", "typ_27.out"]


def test_points_spread_over_workers_by_count():
    points = [("a", 0), ("b", 0), ("c", 0), ("d", 0), ("e", 0)]
    assert runner._spread(points, 2) == [points[0::2], points[1::2]]
    assert runner._spread(points[:1], 4) == [points[:1]]


@pytest.mark.parametrize("call, error", [
    (dict(points=[("nominal", 27)]), CornerError),
    (dict(points=[("typ", "hot")]), runner.RunnerError),
    (dict(points=[]), runner.RunnerError),
    (dict(points=[POINT, POINT]), runner.RunnerError),
    (dict(benches=["opp"]), runner.RunnerError),
    (dict(benches=[]), runner.RunnerError),
    (dict(jobs=0), runner.RunnerError),
])
def test_a_call_that_cant_run_fails(root, tmp_path, call, error):
    arguments = dict(points=[POINT], benches=["op"], jobs=1)
    arguments.update(call)
    with pytest.raises(error):
        runner.evaluate(root, "lna", [{}], arguments["points"], arguments["benches"],
                        jobs=arguments["jobs"], run_root=tmp_path)


def test_a_missing_simulator_fails_the_call(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.ngspice.NgspiceError, match="ngspice is not on PATH"):
        runner.evaluate(root, "lna", [{}], [POINT], ["op"], run_root=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_a_candidate_failed_at_many_points_names_the_first_two():
    points = [("typ", 27.0), ("worst", 85.0), ("best", 0.0)]
    by_point = {point: {0: f"op: no operating point at {point[0]}"} for point in points}
    found = runner._results([{}], [{}], by_point)[0]
    assert found.reason == ("typ 27 C: op: no operating point at typ; worst 85 C: op: no "
                            "operating point at worst (and 1 more points)")
    found = runner._results([{}], [{}], {point: by_point[point] for point in points[1:]})[0]
    assert found.reason == ("worst 85 C: op: no operating point at worst; best 0 C: op: no "
                            "operating point at best")


# ---- OUTPUT ----

def block_of_two():
    return runner.Circuit("op", [0, 1], ["* op bench: test case"],
                        ['echo "x_ma = $&x_ma"', "op", 'echo "y_v = $&y_v"'], {0: {}, 1: {}})


@pytest.mark.parametrize("name, first, second", [
    ("batch_good.out", None, None),
    ("batch_error_in_one.out", None, 'Error: RHS "nosuchvec*2" invalid'),
    ("batch_garbage_in_one.out", "'y_v = garbage' is not a number", None),
    ("batch_missing_figure.out", None, "printed no y_v"),
    ("batch_no_reset.out", "reset did not re-load", None),
    ("batch_wrong_circuit.out", "reset did not re-load", None),
    # gmin stepping carried the first through and failed in the second
    ("batch_singular.out", None, "Warning: singular matrix"),
])
def test_each_segment_is_read_on_its_own(cases, name, first, second):
    found = runner.read_batch((cases / "runner" / name).read_text(), 0, [block_of_two()])
    for index, reason in ((0, first), (1, second)):
        if reason is None:
            assert isinstance(found[index], dict)
        else:
            assert reason in found[index]
    if isinstance(found[0], dict):
        assert found[0] == {"op.x_ma": 1.5, "op.y_v": 0.25}


@pytest.mark.parametrize("name, code, reason", [
    ("batch_good.out", 1, "ngspice exited 1"),
    ("batch_good.out", None, "ngspice timed out"),
    ("batch_stopped.out", 0, "stopped early in candidate 1, bench op: ERROR: fatal error"),
    ("batch_stopped.out", 1, "exited 1 in candidate 1, bench op"),
    ("batch_no_done.out", 0, "ngspice stopped early"),
    ("batch_outside_error.out", 0, "error outside every candidate: Error: no such circuit"),
    ("batch_missing_segment.out", 0, "no segment for candidate 1, bench op"),
])
def test_a_broken_run_fails_every_candidate_of_the_point(cases, name, code, reason):
    found = runner.read_batch((cases / "runner" / name).read_text(), code, [block_of_two()])
    assert set(found) == {0, 1}
    for index in found:
        assert reason in found[index]


def test_echoed_figures_and_shell_variables_are_read_from_the_control_lines():
    control = ['echo "idd_ma = $&idd_ma"', "set s21_low = 1e9", "foreach vrail 1.14 1.2",
               '  echo "Error: not a figure"', "end", 'echo "k_min = $&k_min"']
    assert runner.echoed_figures(control) == ["idd_ma", "k_min"]
    assert runner._shell_variables(control) == ["s21_low", "vrail"]


def test_a_deck_without_one_control_section_fails():
    with pytest.raises(runner.RunnerError, match="one .control"):
        runner.split_control("* deck\nR1 a 0 1\n.end\n", "op")
    with pytest.raises(runner.RunnerError, match="one .control"):
        runner.split_control("* deck\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", "op")


# ---- THROUGHPUT ----

@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_takes_the_greatest_in_either_order(order):
    first = [{POINT: {"a": 1.0, "b": 2.0}}, {POINT: {"a": 4.0}}]
    second = [{POINT: {"a": 1.0, "b": 2.2}}, {POINT: {"a": 4.01}}]
    first, second = (first, second)[::order]
    assert runner._largest_difference(first, second) == pytest.approx(0.2 / 2.2)
    assert runner._largest_difference(second[::-1], first[::-1]) == pytest.approx(0.2 / 2.2)


def test_a_figure_missing_on_one_side_is_the_largest_difference():
    assert runner._largest_difference([{POINT: {"a": 1.0}}], [{POINT: {}}]) == math.inf


def test_samples_are_fixed_by_the_seed(sized):
    one = runner.sample_candidates(LNA, sized, 3, seed=7)
    assert one == runner.sample_candidates(LNA, sized, 3, seed=7)
    assert one != runner.sample_candidates(LNA, sized, 3, seed=8)
    for candidate in one:
        runner.candidate_sizing(LNA, sized, candidate)


def test_samples_draw_emitters_either_side_of_the_sizing(sized):
    found = runner.sample_candidates(LNA, sized, 30, seed=1)
    assert {candidate["devices.q1.nx"] for candidate in found} == {3, 4, 5}
    assert all(34 <= candidate["devices.mpo.ng"] <= 56 for candidate in found)


def test_throughput_counts_both_runners_on_the_same_candidates(root, tmp_path):
    summary = runner.throughput(root, "lna", ("op",), count=2, seed=1, point=POINT,
                                run_root=tmp_path)
    assert summary["largest_relative_difference"] == 0
    for name in ("fresh", "batch"):
        assert summary[name]["failed"] == 0
        assert summary[name]["ngspice_cpu_s"] > 0
    assert summary["ratio"] == pytest.approx(summary["fresh"]["ngspice_cpu_s"]
                                             / summary["batch"]["ngspice_cpu_s"])

