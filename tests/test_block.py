import re
import shutil

import pytest

from haven_sizer import block
from haven_sizer.block import SearchFileError

from conftest import ROOT


@pytest.fixture
def project(tmp_path):
    # the RC test block, whose search file each case spoils in a copy
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "tests" / "cases" / "rc_block", copy)
    return copy


def spoil(project, old, new):
    path = project / "blocks" / "rc" / "search.yaml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---- THE LNA'S OWN FILE ----

def test_the_lna_search_file_reads_as_its_cells_and_tunables():
    lna = block.load(ROOT, "lna")
    assert lna.cells == ("lna_core", "lna_bias", "lna")
    assert lna.keys == ("inductors.lg.d_um", "inductors.ld.d_um", "devices.cex.w_um",
                        "devices.c2.w_um", "devices.cin.w_um", "devices.q1.nx", "devices.mpo.ng")
    assert lna.reaching("lna_core") == ("devices.q1.nx", "devices.mpo.ng")
    assert lna.reaching("lna") == lna.keys
    assert [t.key for t in lna.designer] == ["devices.q1.nx", "design.ic_q1_ma",
                                             "devices.cin.w_um", "devices.c2.w_um",
                                             "design.match_ohm"]
    assert lna.designer[-1].start == 50.0
    assert lna.parasitics == ROOT / "blocks" / "lna" / "layout_budget.yaml"
    assert lna.late_points == (("best", 0.0), ("worst", 27.0))
    assert callable(lna.rule("choose")) and callable(lna.rule("follow"))


def test_caps_start_at_four_times_the_wiring():
    from haven_sizer import kit
    for tunable in block.load(ROOT, "lna").tunables:
        if tunable.key.startswith("devices.c") and tunable.key.endswith("w_um"):
            side = tunable.low
            assert kit.cmim_capacitance(side, side) >= 20e-15
            assert kit.cmim_capacitance(side - 0.01, side - 0.01) < 20e-15


def test_the_rc_block_reads(project):
    rc = block.load(project, "rc")
    assert rc.cells == ("rc",) and rc.keys == ("devices.r1.l_um", "devices.c1.w_um")
    assert rc.parasitics is None and rc.spiral_f0_row is None
    assert rc.screen_points == 3 and rc.screen_reach == 0.05


# ---- GRIDS ----

def test_a_grid_runs_from_its_low_end_not_from_zero():
    tunable = block.Tunable("devices.r1.l_um", 2.003, 20.003, 0.01)
    for value in (2.003, 2.013, 11.503, 20.003):
        tunable.check(value, "case")
    # on a 0.01 grid from 0, and half a step off the tunable's own
    for value in (2.01, 20.0, 2.008):
        with pytest.raises(ValueError, match="off its 0.01 grid"):
            tunable.check(value, "case")
    assert tunable.snap(2.0168) == 2.013
    assert tunable.snap(2.0182) == 2.023
    assert tunable.snap(1.0) == 2.003 and tunable.snap(25.0) == 20.003
    with pytest.raises(ValueError, match="outside 2.003 to 20.003"):
        tunable.check(2.002, "case")
    with pytest.raises(ValueError, match="outside 2.003 to 20.003"):
        tunable.check(20.004, "case")


# ---- MALFORMED FILES ----

@pytest.mark.parametrize("old, new, key, words", [
    ("cells: [rc]\ntunables:", "cells: [rc]\nrows: 3\ntunables:", "rows", "unknown key"),
    ("{low: 2.0, high: 20.0, step: 0.01, cells: [rc]}",
     "{low: 2.0, high: 20.0, step: 0.01, grid: 1, cells: [rc]}",
     "tunables.devices.r1.l_um.grid", "unknown key"),
    ("{low: 2.0, high: 20.0,", "{low: 20.01, high: 20.0,", "tunables.devices.r1.l_um.low",
     "20.01 is above high 20"),
    ("high: 20.0, step: 0.01, cells", "high: 20.0, step: 0, cells",
     "tunables.devices.r1.l_um.step", "a grid step must be above 0"),
    ("high: 20.0, step: 0.01, cells", "high: 20.0, step: -0.01, cells",
     "tunables.devices.r1.l_um.step", "a grid step must be above 0"),
    ("step: 0.01, cells: [rc]}\n  devices.c1", "step: 0.01, cells: []}\n  devices.c1",
     "tunables.devices.r1.l_um.cells", "reaches no cell"),
    ("step: 0.01, cells: [rc]}\n  devices.c1", "step: 0.01}\n  devices.c1",
     "tunables.devices.r1.l_um.cells", "reaches no cell"),
    ("step: 0.01, cells: [rc]}\n  devices.c1", "step: 0.01, cells: [lna]}\n  devices.c1",
     "tunables.devices.r1.l_um.cells", "reaches no cell"),
    ("{low: 2.0, high: 20.0,", "{low: '2u', high: 20.0,", "tunables.devices.r1.l_um.low",
     "not a finite number"),
    ("cells: [rc]\ntunables:", "tunables:", "cells", "missing"),
    ("follows: [devices.c1.l_um]", "follows: [devices.c1.w_um]", "follows.devices.c1.w_um",
     "is a tunable as well"),
    ("design.fc_mhz: {low: 50,", "design.fc_mhz: {cells: [rc], low: 50,",
     "designer.design.fc_mhz.cells", "names no cells"),
    ("{low: 2.0, high: 20.0,", "{start: 5.0, low: 2.0, high: 20.0,",
     "tunables.devices.r1.l_um.start", "only a designer's coordinate takes a start"),
    ("design.fc_mhz: {low: 50,", "design.fc_mhz: {start: 49, low: 50,",
     "designer.design.fc_mhz.start", "49 is outside 50"),
    ("design.fc_mhz: {low: 50,", "design.fc_mhz: {start: fast, low: 50,",
     "designer.design.fc_mhz.start", "not a finite number"),
])
def test_a_malformed_search_file_fails_naming_file_and_key(project, old, new, key, words):
    spoil(project, old, new)
    with pytest.raises(SearchFileError) as caught:
        block.load(project, "rc")
    assert caught.value.key == key
    assert str(caught.value).startswith(str(project / "blocks" / "rc" / "search.yaml"))
    assert words in str(caught.value)


def test_a_designers_start_at_either_end_is_taken(project):
    text = (project / "blocks" / "rc" / "search.yaml").read_text()
    high = re.search(r"design\.fc_mhz: \{low: 50[^}]*high: ([0-9.]+)", text).group(1)
    for value in ("50", high):
        spoil(project, "design.fc_mhz: {", f"design.fc_mhz: {{start: {value}, ")
        assert block.load(project, "rc").designer[0].start == float(value)
        spoil(project, f"design.fc_mhz: {{start: {value}, ", "design.fc_mhz: {")


def test_a_range_of_one_point_is_taken_and_one_just_past_fails(project):
    spoil(project, "{low: 2.0, high: 20.0,", "{low: 20.0, high: 20.0,")
    assert block.load(project, "rc").tunables[0].low == 20.0


def test_a_missing_or_garbled_search_file_fails(project):
    path = project / "blocks" / "rc" / "search.yaml"
    path.write_text("cells: [rc\n")
    with pytest.raises(SearchFileError, match="not valid YAML"):
        block.load(project, "rc")
    path.write_text("- rc\n")
    with pytest.raises(SearchFileError, match="expected a mapping"):
        block.load(project, "rc")
    path.unlink()
    with pytest.raises(SearchFileError, match="search file not found"):
        block.load(project, "rc")
    with pytest.raises(SearchFileError, match="no such block folder"):
        block.load(project, "nokit_block")


def test_a_designer_section_needs_the_blocks_choose(project):
    rules = project / "blocks" / "rc" / "search.py"
    rules.write_text(rules.read_text().replace("def choose(", "def chosen("))
    with pytest.raises(SearchFileError, match=r"search.py: choose: the block's rules define no "
                                              r"choose\(\)"):
        block.load(project, "rc")


def test_a_parasitic_file_needs_its_places(project):
    (project / "blocks" / "rc" / "budget.yaml").write_text("lead_ph: {}\nnode_c_ff: {}\n")
    spoil(project, "cells: [rc]\ntunables:", "cells: [rc]\nparasitics: budget.yaml\ntunables:")
    with pytest.raises(SearchFileError, match="places: missing"):
        block.load(project, "rc")
    spoil(project, "parasitics: budget.yaml", "parasitics: none.yaml")
    with pytest.raises(SearchFileError, match="parasitics: none.yaml: no such file"):
        block.load(project, "rc")


@pytest.mark.parametrize("screen, words", [("{points: 2, reach: 0.05}", "at least 3"),
                                           ("{points: 3, reach: -0.01}", "at least 0"),
                                           ("{points: 3}", "exactly points and reach")])
def test_a_screen_past_its_bounds_fails(project, screen, words):
    spoil(project, "cells: [rc]\ntunables:", f"cells: [rc]\nscreen: {screen}\ntunables:")
    with pytest.raises(SearchFileError, match=words):
        block.load(project, "rc")


# ---- TUNABLES ----

def test_snap_keeps_the_grid_of_a_range_not_starting_at_zero():
    tunable = block.Tunable("devices.c1.w_um", 3.6, 14.08, 0.01)
    assert tunable.snap(6.583) == 6.58
    assert tunable.snap(6.587) == 6.59
    coarse = block.Tunable("design.fc_mhz", 50.5, 200.5, 2.0)
    assert coarse.snap(53.6) == 54.5
    assert coarse.snap(52.4) == 52.5
    assert coarse.snap(10.0) == 50.5 and coarse.snap(300.0) == 200.5


@pytest.mark.parametrize("value, words", [(20.005, "outside"), (1.995, "outside"),
                                          (6.585, "off its 0.01 grid"), ("6u", "not a finite"),
                                          (True, "not a finite")])
def test_a_value_just_past_a_bound_or_off_the_grid_fails(value, words):
    tunable = block.Tunable("devices.r1.l_um", 2.0, 20.0, 0.01)
    tunable.check(20.0, "here")
    tunable.check(2.0, "here")
    with pytest.raises(ValueError, match=words):
        tunable.check(value, "here")
