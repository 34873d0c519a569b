import math
import os
import re
import shutil
import subprocess
import sys

import pytest
import yaml

from haven_sizer import corners, netlist, ngspice, parasitics, runner, sizing, spiral
from haven_sizer import spec as spec_mod

from conftest import engine_env

CASES = "parasitics"


@pytest.fixture
def folder(cases):
    return cases / CASES


@pytest.fixture
def sized(root):
    return sizing.load(root / "blocks" / "lna" / "sizing.yaml")


TOP_LEVEL = ""


def cell_lines(text):
    """{subcircuit: sorted element lines} of a netlist, comments and blank lines left out; the
    lines outside every subcircuit under TOP_LEVEL."""
    found = {TOP_LEVEL: []}
    name = TOP_LEVEL
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = TOP_LEVEL
        else:
            found[name].append(" ".join(words))
    return {cell: sorted(lines) for cell, lines in found.items()}


# ---- PLACES ----

def test_places_file_reads_every_lead_and_node(folder):
    places = parasitics.load_places(folder / "places.yaml")
    assert places.ground == "VSS"
    assert places.leads["LR"] == parasitics.Lead("LR", "top", "XR", 1)
    assert places.nodes["N1"] == parasitics.Node("N1", "leaf", "N1")
    assert places.names("lead_ph") == ("LA", "LC", "LR")


@pytest.mark.parametrize("name, key", [
    ("place_pin_zero.yaml", "lead_ph.LA.pin"),
    ("place_no_ground.yaml", "ground"),
    ("place_ground_gnd.yaml", "ground"),
    ("place_extra_field.yaml", "lead_ph.LA"),
    ("place_port_and_pin.yaml", "lead_ph.COMMON"),
    ("no_such_places.yaml", "not found"),
])
def test_garbled_places_file_fails_naming_file_and_key(folder, name, key):
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.load_places(folder / name)
    assert name in str(caught.value) and key in str(caught.value)


@pytest.mark.parametrize("name, key", [
    ("place_net_space.yaml", "node_c_ff.MID.net"),
    ("place_name_space.yaml", "lead_ph.L A"),
    ("place_instance_empty.yaml", "lead_ph.LA.instance"),
    ("place_ground_tab.yaml", "ground"),
])
def test_a_name_holding_a_space_or_no_letter_fails(folder, name, key):
    with pytest.raises(parasitics.ParasiticError, match="is not a name") as caught:
        parasitics.load_places(folder / name)
    assert caught.value.key == key and name in str(caught.value)


def test_places_file_reads_each_coupling_and_the_top_instance(folder, root):
    places = parasitics.load_places(folder / "coupled_places.yaml")
    assert places.top == parasitics.Top("top", "XT")
    assert places.couplings == {"AB": parasitics.Coupling("AB", "XA", "XB")}
    assert places.names("coupling_k") == ("AB",)
    lna = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    assert lna.top == parasitics.Top("lna", "XDUT")
    assert {name: (pair.first, pair.second) for name, pair in lna.couplings.items()} == {
        "LG_LD": ("XLG", "XLD"), "LG_LS": ("XLG", "XLS"), "LS_LD": ("XLS", "XLD")}
    assert parasitics.load_places(folder / "places.yaml").couplings == {}


@pytest.mark.parametrize("name, key, message", [
    ("place_coupling_no_top.yaml", "top", "cell, instance"),
    ("place_coupling_itself.yaml", "coupling_k.AA", "with itself"),
    ("place_coupling_one_spiral.yaml", "coupling_k.AB", "two spiral instances"),
])
def test_garbled_coupling_place_fails_naming_file_and_key(folder, name, key, message):
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.load_places(folder / name)
    assert name in str(caught.value) and key in str(caught.value)
    assert message in str(caught.value)


# ---- THE LAYOUT BUDGET'S FORMAT ----

def test_layout_budget_names_every_place_of_the_lna(root):
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    budget = parasitics.load(root / "blocks" / "lna" / "layout_budget.yaml", places)
    assert budget["lead_ph"] == {"LS": 13, "LG": 10, "LD": 10, "GATE": 30, "CGGND": 15,
                                 "GROUND": 12}
    assert budget["node_c_ff"] == {"DRAIN": 10, "RFOUT": 5, "BASE": 5, "EMIT": 5, "RFIN": 5}
    assert set(budget["coupling_k"]) == {"LG_LD", "LG_LS", "LS_LD"}
    assert all(-1 < k < 0 for k in budget["coupling_k"].values())


@pytest.mark.parametrize("name, key", [
    ("budget_negative.yaml", "lead_ph.GATE"),
    ("budget_unknown_net.yaml", "node_c_ff.VCAS"),
    ("budget_no_nodes.yaml", "node_c_ff: missing section"),
])
def test_garbled_budget_fails_naming_file_and_key(root, folder, name, key):
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.load(folder / name, places)
    assert name in str(caught.value) and key in str(caught.value)


@pytest.mark.parametrize("name, key, message", [
    ("coupling_one.yaml", "coupling_k.LG_LD", "1.0 must be a finite number above -1"),
    ("coupling_minus_one.yaml", "coupling_k.LG_LD", "-1.0 must be a finite number above -1"),
    ("coupling_nan.yaml", "coupling_k.LG_LD", "nan must be"),
    ("coupling_text.yaml", "coupling_k.LG_LD", "'weak' is not a number"),
    ("coupling_flag.yaml", "coupling_k.LG_LD", "True is not a number"),
    ("coupling_unknown_pair.yaml", "coupling_k.LG_LQ", "unknown name"),
    ("coupling_list.yaml", "coupling_k", "expected a mapping"),
    ("coupling_missing.yaml", "coupling_k", "missing section"),
])
def test_garbled_coupling_factor_fails_naming_file_and_key(root, folder, name, key, message):
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.load(folder / name, places)
    assert name in str(caught.value) and f"{key}:" in str(caught.value)
    assert message in str(caught.value)


def test_a_coupling_factor_just_inside_one_is_read(root, folder):
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    found = parasitics.load(folder / "coupling_near_one.yaml", places)
    assert found["coupling_k"] == {"LG_LD": 0.99, "LG_LS": 0.0, "LS_LD": -0.99}


def test_a_coupling_section_without_coupling_places_fails(folder):
    places = parasitics.load_places(folder / "places.yaml")
    with pytest.raises(parasitics.ParasiticError, match="coupling_k: unknown section"):
        parasitics.load(folder / "coupled.yaml", places)


# ---- SPLICE ----

def test_leads_go_in_series_at_their_pins_and_nodes_to_ground(folder):
    places = parasitics.load_places(folder / "places.yaml")
    values = parasitics.load(folder / "full.yaml", places)
    text = parasitics.splice((folder / "cells.spice").read_text(), values, places)
    lines = cell_lines(text)
    assert lines["top"] == sorted([
        "XA IN MID_LA VSS leaf", "LP_LA MID_LA MID 20p",
        "XR MID_LR OUT VSS rppd w=1u l=2u", "LP_LR MID_LR MID 7p",
        "C1 OUT VSS 1f", "CP_MID MID VSS 3f"])
    assert lines["leaf"] == sorted([
        "XC A_LC N1 cap_cmim w=1u l=1u", "LP_LC A_LC A 5.5p", "R1 N1 B 10",
        "CP_N1 N1 VSS 1.5f"])


def test_a_port_lead_sits_between_the_port_and_the_cells_own_net(folder):
    places = parasitics.load_places(folder / "port_places.yaml")
    assert places.leads["COMMON"] == parasitics.Lead("COMMON", "top", None, None, "VSS")
    values = parasitics.load(folder / "port_lead.yaml", places)
    text = parasitics.splice((folder / "cells.spice").read_text(), values, places)
    assert ".subckt top IN OUT VSS_COMMON" in text.splitlines()
    lines = cell_lines(text)
    # every element of the cell stays on VSS; only the port is moved out past the lead
    assert lines["top"] == sorted([
        "XA IN MID_LA VSS leaf", "LP_LA MID_LA MID 20p", "LP_COMMON VSS_COMMON VSS 12p",
        "XR MID OUT VSS rppd w=1u", "+ l=2u", "C1 OUT VSS 1f", "CP_MID MID VSS 3f"])
    assert lines["leaf"] == cell_lines((folder / "cells.spice").read_text())["leaf"]


@pytest.mark.parametrize("places_file, message", [
    ("place_port_missing.yaml", "lead_ph.COMMON: port VSUB found 0 times on subcircuit top"),
    ("place_port_twice.yaml", "lead_ph.AGAIN: port VSS of top already holds a lead"),
])
def test_a_port_lead_not_placed_once_fails_naming_it(folder, places_file, message):
    places = parasitics.load_places(folder / places_file)
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.splice((folder / "cells.spice").read_text(), values_for(places), places,
                          "cells.spice")
    assert message in str(caught.value)


def test_zero_adds_nothing(folder):
    places = parasitics.load_places(folder / "places.yaml")
    values = parasitics.load(folder / "leads_only.yaml", places)
    text = parasitics.splice((folder / "cells.spice").read_text(), values, places)
    assert cell_lines(text)["leaf"] == cell_lines((folder / "cells.spice").read_text())["leaf"]
    assert "CP_" not in text and "LP_LC" not in text and "LP_LR" not in text


def values_for(places, value=1.0):
    return {section: {name: value for name in places.names(section)}
            for section in parasitics.SECTIONS}


@pytest.mark.parametrize("places_file, netlist_file, message", [
    ("place_missing_instance.yaml", "cells.spice", "lead_ph.LA: instance XNONE found 0 times"),
    ("place_missing_net.yaml", "cells.spice", "node_c_ff.MID: net N1 is not in subcircuit top"),
    ("place_missing_cell.yaml", "cells.spice", "lead_ph.LA: no subcircuit middle"),
    ("place_pin_beyond.yaml", "cells.spice", "lead_ph.LA: XA has 3 nodes, no pin 4"),
    ("place_two_leads_one_pin.yaml", "cells.spice", "lead_ph.LB: pin 2 of XA already holds"),
    ("places.yaml", "twice.spice", "lead_ph.LA: instance XA found 2 times"),
])
def test_a_place_not_found_once_fails_naming_it(folder, places_file, netlist_file, message):
    places = parasitics.load_places(folder / places_file)
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.splice((folder / netlist_file).read_text(), values_for(places), places,
                          netlist_file)
    assert message in str(caught.value)
    assert netlist_file in str(caught.value)


def test_coupling_is_a_k_at_the_top_level_between_the_spirals_series_inductors(folder):
    places = parasitics.load_places(folder / "coupled_places.yaml")
    values = parasitics.load(folder / "coupled.yaml", places)
    text = parasitics.splice((folder / "coupled_cells.spice").read_text(), values, places)
    lines = cell_lines(text)
    assert lines[TOP_LEVEL] == ["K_AB l.xt.xa.x1.l1 l.xt.xb.l1 -0.02"]
    assert lines["spiral_a"] == ["X1 LA LB SUB inductor2 w=5u s=2u d=40.5u nr_r=3 oxide=0"]
    assert text.rstrip().endswith("K_AB l.xt.xa.x1.l1 l.xt.xb.l1 -0.02")


def test_zero_coupling_adds_no_k(folder):
    places = parasitics.load_places(folder / "coupled_places.yaml")
    values = parasitics.load(folder / "coupled_zero.yaml", places)
    text = parasitics.splice((folder / "coupled_cells.spice").read_text(), values, places)
    assert cell_lines(text)[TOP_LEVEL] == [] and "K_" not in text


@pytest.mark.parametrize("places_file, message", [
    ("place_coupling_absent.yaml", "coupling_k.AQ: spiral XQ found 0 times in subcircuit top"),
    ("place_coupling_no_inductor.yaml", "coupling_k.AC: XC's cell cap holds 0 inductors and 0 "
                                        "inductor2 instances"),
])
def test_a_coupling_without_its_spiral_fails_naming_it(folder, places_file, message):
    places = parasitics.load_places(folder / places_file)
    values = values_for(places)
    values["coupling_k"] = {name: 0.01 for name in places.couplings}
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.splice((folder / "coupled_cells.spice").read_text(), values, places,
                          "coupled_cells.spice")
    assert message in str(caught.value) and "coupled_cells.spice" in str(caught.value)


def test_a_k_inside_a_subcircuit_reaches_no_deeper_inductor_but_one_at_the_top_does(tmp_path):
    # ngspice 45 prefixes every name on a K line inside a subcircuit with the instance's path
    deck = ("* coupling reach\n.subckt coil A B\nL1 A B 1n\n.ends coil\n"
            ".subckt pair A B C D\nXP A B coil\nXQ C D coil\n{inside}.ends pair\n"
            "I1 0 a dc 0 ac 1\nV2 b 0 0\nXT a b c 0 pair\n{outside}"
            ".control\nac lin 1 1e9 1e9\nlet vc = imag(v(c))\necho \"vc = $&vc\"\n.endc\n.end\n")
    inside = tmp_path / "inside"
    inside.mkdir()
    (inside / "deck.sp").write_text(deck.format(inside="K1 XP.L1 XQ.L1 0.5\n", outside=""))
    with pytest.raises(ngspice.NgspiceError, match="non-existent inductor"):
        ngspice.run_deck(inside / "deck.sp", inside, ["vc"])
    outside = tmp_path / "outside"
    outside.mkdir()
    (outside / "deck.sp").write_text(deck.format(inside="",
                                                 outside="K1 l.xt.xp.l1 l.xt.xq.l1 0.5\n"))
    found = ngspice.run_deck(outside / "deck.sp", outside, ["vc"])
    assert found["vc"] == pytest.approx(2 * math.pi * 1e9 * 0.5e-9, rel=1e-6)


@pytest.mark.parametrize("k", [0.3, -0.3])
def test_the_spliced_k_couples_the_spiral_models_inductor_by_hand(folder, tmp_path, k):
    # 1 A into XA's LA, LB grounded; XB's LA open, so its port holds jw M with M = k sqrt(La Lb)
    places = parasitics.load_places(folder / "coupled_places.yaml")
    values = parasitics.load(folder / "coupled_zero.yaml", places)
    values["coupling_k"]["AB"] = k
    values["lead_ph"]["LA"] = 0.0
    values["node_c_ff"]["MID"] = 0.0
    cells = (folder / "coupled_cells.spice").read_text().replace(
        "XA IN MID VSS", "XA IN VSS VSS").replace("XB MID OUT VSS", "XB OPEN VSS VSS")
    model = netlist.render_spiral_model(tmp_path / "model.spice", 20e9)
    (tmp_path / "deck.sp").write_text(
        "* coupling by hand\n"
        f".include {model}\n" + parasitics.splice(cells, values, places)
        + "I1 0 in dc 0 ac 1\nXT in out 0 top\nROUT out 0 50\n"
        ".control\nac lin 1 10e9 10e9\nlet vm = imag(v(xt.open))\nlet vr = real(v(xt.open))\n"
        'echo "vm = $&vm"\necho "vr = $&vr"\n.endc\n.end\n')
    found = ngspice.run_deck(tmp_path / "deck.sp", tmp_path, ["vm", "vr"])
    la = spiral.sheet_inductance_h(spiral.Geometry(5, 2, 40.5, 3))
    assert found["vm"] == pytest.approx(2 * math.pi * 10e9 * k * math.sqrt(la * 1e-9), rel=1e-4)
    assert abs(found["vr"]) < 1e-9


def test_the_lna_spliced_equals_the_lna_rendered_with_the_budget(root, tmp_path, sized):
    budget = root / "blocks" / "lna" / "layout_budget.yaml"
    templated = runner._Call(root, "lna", [("typ", 27.0)], ["sp"], 1, budget)
    cells, _ = templated.render(sized, tmp_path / "templated")
    plain = runner._Call(root, "lna", [("typ", 27.0)], ["sp"], 1, None)
    bare, _ = plain.render(sized, tmp_path / "plain")
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    values = parasitics.load(budget, places)
    spliced = parasitics.splice("".join(path.read_text() for path in bare[1:]), values, places)
    text = "".join(path.read_text() for path in cells[1:])
    rendered = cell_lines(text)
    assert cell_lines(spliced) == rendered
    heads = [[line for line in lines.splitlines() if line.startswith(".subckt")]
             for lines in (spliced, text)]
    assert heads[0] == heads[1]
    assert ".subckt lna RFIN RFOUT VDD VSS_GROUND" in heads[1]
    assert "LP_GROUND VSS_GROUND VSS 12p" in rendered["lna"]
    assert any(line.startswith("LP_GATE ") for line in rendered["lna_core"])
    assert any(line.startswith("CP_RFIN ") for line in rendered["lna"])
    assert [line.split()[:3] for line in rendered[TOP_LEVEL]] == [
        ["K_LG_LD", "l.xdut.xlg.x1.l1", "l.xdut.xld.x1.l1"],
        ["K_LG_LS", "l.xdut.xlg.x1.l1", "l.xdut.xls.x1.l1"],
        ["K_LS_LD", "l.xdut.xls.x1.l1", "l.xdut.xld.x1.l1"]]


# ---- COMMAND BENCH ----

def signoff_like(root, tmp_path, corner, temp, name="run", project=None):
    """The files a signoff command bench is handed: the corner's header with the spiral model,
    and the cells' netlist, rendered from the sizing of project (the tree under test unless
    given)."""
    project = root if project is None else project
    table = spec_mod.load(project / "signoff" / "lna.limits.toml")
    build = tmp_path / f"{name}_build"
    netlist.render_block(project / "blocks" / "lna", build)
    header = tmp_path / f"{name}_header.spice"
    header.write_text("\n".join(corners.header(table, corner, temp)
                                 + [f'.include "{build / "netlists" / netlist.SPIRAL_MODEL}"'])
                      + "\n")
    cells = tmp_path / f"{name}_cells.spice"
    cells.write_text("".join((build / "netlists" / f"{cell}.spice").read_text()
                             for cell in ("lna_core", "lna_bias", "lna")))
    folder = tmp_path / name
    folder.mkdir()
    env = dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(folder), PYTHONPATH=str(root))
    return build, env


def command(root, deck, budget, env, project=None):
    places = (root if project is None else project) / "blocks" / "lna" / "parasitic_places.yaml"
    return subprocess.run([sys.executable, "-m", "haven_sizer.parasitics", str(deck),
                           "--parasitics", str(budget), "--places", str(places)],
                          cwd=root, env=env, capture_output=True, text=True, timeout=600)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_zero_leads_k_window_equals_the_sp_bench(root, tmp_path, cases):
    build, env = signoff_like(root, tmp_path, "slow_lowr", 0)
    found = command(root, build / "benches" / "kwide.sp", cases / CASES / "budget_zero.yaml", env)
    assert found.returncode == 0, found.stderr
    wide = figures(found.stdout)
    env["SIGNOFF_DIR"] = str(tmp_path / "sp")
    (tmp_path / "sp").mkdir()
    plain = command(root, build / "benches" / "sp.sp", cases / CASES / "budget_zero.yaml", env)
    assert plain.returncode == 0, plain.stderr
    window = figures(plain.stdout)
    assert wide["k_window_min"] == pytest.approx(window["k_min"], rel=1e-6)
    assert wide["k_wide_min"] <= wide["k_window_min"]
    assert 1 <= wide["k_window_min_ghz"] <= 60 and 1 <= wide["k_wide_min_ghz"] <= 120


def test_command_bench_without_signoff_files_fails(root, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(root)
    found = command(root, root / "build" / "benches" / "kwide.sp",
                    root / "blocks" / "lna" / "layout_budget.yaml", env)
    assert found.returncode == 1
    assert "SIGNOFF_NETLIST" in found.stderr and " = " not in found.stdout


def test_command_bench_without_its_places_file_fails(root, tmp_path):
    # every signoff file in place, so the places file is the only input left out
    for name in ("cells.spice", "header.spice"):
        (tmp_path / name).write_text("* empty\n")
    deck = tmp_path / "one.sp"
    deck.write_text("* one\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"i = 1\"\n.endc\n.end\n")
    env = dict(engine_env(), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_DIR=str(tmp_path / "run"))
    found = subprocess.run([sys.executable, "-m", "haven_sizer.parasitics", str(deck),
                            "--parasitics", str(root / "blocks" / "lna" / "layout_budget.yaml")],
                           cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert found.returncode != 0
    assert "--places" in found.stderr and " = " not in found.stdout


def test_command_bench_with_a_failing_deck_fails(root, tmp_path, cases):
    build, env = signoff_like(root, tmp_path, "typ", 27)
    deck = tmp_path / "broken.sp"
    deck.write_text((build / "benches" / "kwide.sp").read_text().replace(
        "XDUT rfin rfout vdd 0 lna", "XDUT rfin rfout vdd 0 lna_absent"))
    found = command(root, deck, cases / CASES / "budget_zero.yaml", env)
    assert found.returncode == 1
    assert "error" in found.stderr.lower() and " = " not in found.stdout


def budget_with(root, tmp_path, name, coupling):
    """The layout budget with its coupling factors replaced."""
    data = yaml.safe_load((root / "blocks" / "lna" / "layout_budget.yaml").read_text())
    data["coupling_k"] = coupling
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data))
    return path


# The review's case (DR-27): k(Lg, Ld) = +-0.01 moves S11 over the band at best 0 C, with the
# budget's leads and node capacitances in place and the other pairs at 0.
def test_lg_ld_coupling_of_either_sign_moves_s11_over_the_band(root, tmp_path):
    build, env = signoff_like(root, tmp_path, "best", 0)
    found = {}
    for k in (0.0, 0.01, -0.01):
        name = f"k{k:+g}"
        budget = budget_with(root, tmp_path, f"{name}.yaml",
                             {"LG_LD": k, "LG_LS": 0.0, "LS_LD": 0.0})
        env["SIGNOFF_DIR"] = str(tmp_path / name)
        done = command(root, build / "benches" / "sp.sp", budget, env)
        assert done.returncode == 0, done.stderr
        found[k] = figures(done.stdout)["s11_band_db"]
        spliced = (tmp_path / name / "cells_with_parasitics.spice").read_text()
        assert ("K_LG_LD " in spliced) == bool(k)
    # with the budget of LS 13 pH and GROUND 12 pH: -11.86, -10.86 and -8.80 dB
    assert found[0.01] - found[0.0] > 0.5
    assert found[-0.01] - found[0.0] > 2.0
    # the sign reaches the netlist
    assert found[-0.01] - found[0.01] > 1.0


@pytest.mark.parametrize("name", ["coupling_one.yaml", "coupling_minus_one.yaml",
                                  "coupling_text.yaml", "coupling_missing.yaml"])
def test_command_bench_with_a_garbled_coupling_fails(root, tmp_path, cases, name):
    build, env = signoff_like(root, tmp_path, "typ", 27)
    found = command(root, build / "benches" / "kwide.sp", cases / CASES / name, env)
    assert found.returncode == 1
    assert name in found.stderr and "coupling_k" in found.stderr
    assert " = " not in found.stdout


def test_budget_command_with_a_coupling_of_one_fails_before_any_run(root, tmp_path, cases):
    budget = cases / CASES / "coupling_one.yaml"
    done = subprocess.run([sys.executable, "-m", "haven_sizer.cli", "lna", "budget",
                           "--parasitics", str(budget), "--build", str(tmp_path)],
                          cwd=root, env=engine_env(), capture_output=True, text=True, timeout=600)
    assert done.returncode == 1
    assert "coupling_one.yaml" in done.stderr and "coupling_k.LG_LD" in done.stderr
    assert not (tmp_path / "budget").exists()


def test_command_bench_coupling_a_spiral_not_in_the_netlist_fails(root, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(root / "blocks", project / "blocks")
    shutil.copytree(root / "signoff", project / "signoff")
    places = project / "blocks" / "lna" / "parasitic_places.yaml"
    places.write_text(places.read_text().replace("LS_LD: [XLS, XLD]", "LS_LD: [XLS, XLQ]"))
    build, env = signoff_like(root, tmp_path, "typ", 27, project=project)
    budget = budget_with(root, tmp_path, "budget.yaml",
                         {"LG_LD": 0.0, "LG_LS": 0.0, "LS_LD": 0.01})
    found = command(root, build / "benches" / "kwide.sp", budget, env, project)
    assert found.returncode == 1
    assert "coupling_k.LS_LD: spiral XLQ found 0 times in subcircuit lna" in found.stderr
    assert " = " not in found.stdout


def test_command_bench_whose_deck_lacks_the_top_instance_fails(root, tmp_path, cases):
    build, env = signoff_like(root, tmp_path, "typ", 27)
    deck = tmp_path / "renamed.sp"
    deck.write_text((build / "benches" / "kwide.sp").read_text().replace("XDUT ", "XLNA "))
    budget = root / "blocks" / "lna" / "layout_budget.yaml"
    found = command(root, deck, budget, env)
    assert found.returncode == 1
    assert "no instance XDUT of lna" in found.stderr and " = " not in found.stdout


def test_templates_refuse_a_coupling_of_no_pair_they_know(root, sized):
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    values = values_for(places, 0.0)
    values["coupling_k"] = {"LG_LQ": 0.01}
    env = netlist.environment(root / "blocks" / "lna" / "templates", values)
    table = spec_mod.load(root / "signoff" / "lna.limits.toml")
    with pytest.raises(netlist.RenderError, match="coupling LG_LQ names no pair of spirals"):
        env.get_template("lna.spice.j2").render(**sized, spec=table)


def test_the_ripple_replica_carries_the_coupling_of_its_own_spirals(root, tmp_path, sized):
    budget = root / "blocks" / "lna" / "layout_budget.yaml"
    call = runner._Call(root, "lna", [("typ", 27.0)], ["ripple"], 1, budget)
    _, texts = call.render(sized, tmp_path / "cells")
    lines = [line.split()[:3] for line in texts["ripple"].splitlines() if line.startswith("K_")]
    assert lines == [["K_LG_LD_REP", "l.xrep.xlg.x1.l1", "l.xrep.xld.x1.l1"],
                     ["K_LG_LS_REP", "l.xrep.xlg.x1.l1", "l.xrep.xls.x1.l1"],
                     ["K_LS_LD_REP", "l.xrep.xls.x1.l1", "l.xrep.xld.x1.l1"]]


def test_the_ripple_bench_runs_with_the_lnas_k_lines_and_the_replicas(root, tmp_path):
    # the deck includes lna.spice, whose K lines name XDUT's spirals; the replica's own K lines
    # must not take the same names, or ngspice stops at "device already exists"
    budget = root / "blocks" / "lna" / "layout_budget.yaml"
    found = runner.evaluate(root, "lna", [{}], [("typ", 27.0)], ["ripple"], 1, tmp_path, budget)
    assert not isinstance(found[0], runner.CandidateFailed), found[0]
    assert 0 < found[0][("typ", 27.0)]["ripple.ripple_db"] < 0.5


def test_bench_deck_keeps_the_title_line_first():
    text = parasitics.bench_deck("* title\nV1 a 0 1\n.control\nop\n.endc\n.end\n", "h.sp", "c.sp")
    assert text.splitlines()[:3] == ["* title", ".include h.sp", ".include c.sp"]
    with pytest.raises(ValueError, match="title line"):
        parasitics.bench_deck("V1 a 0 1\n.end\n", "h.sp", "c.sp")
    with pytest.raises(ValueError, match=".end"):
        parasitics.bench_deck("* title\nV1 a 0 1\n", "h.sp", "c.sp")


# ---- K TO 120 GHZ WITH THE LAYOUT BUDGET (DR-19) ----
# Measured before the row was declared (run kwide-undamped, docs/lna_stability.md): without
# XRGM, K is -0.080 at 86.8 GHz at slow_lowr, 0 C; with it, 2.93 at 113.6 GHz.

def k_wide_at(root, tmp_path, corner, temp, name, project=None):
    build, env = signoff_like(root, tmp_path, corner, temp, name, project)
    budget = (root if project is None else project) / "blocks" / "lna" / "layout_budget.yaml"
    found = command(root, build / "benches" / "kwide.sp", budget, env, project)
    assert found.returncode == 0, found.stderr
    return figures(found.stdout)


def test_without_the_gate_damping_k_falls_below_1(root, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(root / "blocks", copy / "blocks")
    shutil.copytree(root / "signoff", copy / "signoff")
    patch = root / "tests" / "faults" / "gate_damping_dropped.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    undamped = k_wide_at(root, tmp_path, "slow_lowr", 0, "undamped", copy)
    damped = k_wide_at(root, tmp_path, "slow_lowr", 0, "damped")
    assert undamped["k_wide_min"] < 1 < damped["k_wide_min"]
    # far above the band: 115.8 GHz with the budget of LS 13 pH and GROUND 12 pH
    assert 80 < undamped["k_wide_min_ghz"] < 130
    # the specification's window does not see it
    assert undamped["k_window_min"] > 1


# ---- BOTH CLOSED-FORM L ----

@pytest.mark.parametrize("text, message", [
    ("s21_f0_db", "expected NAME=low or NAME=high"),
    ("s21_f0_db=mid", "expected NAME=low or NAME=high"),
    ("=low", "expected NAME=low or NAME=high"),
    ("s21_f0_db=low,s21_f0_db=high", "names s21_f0_db twice"),
])
def test_a_garbled_worse_list_fails(text, message):
    with pytest.raises(ValueError, match=message):
        parasitics.parse_worse(text)


@pytest.mark.parametrize("first, second", [(7.2, 9.4), (9.4, 7.2)])
def test_the_worse_of_two_is_taken_on_its_own_side_in_either_order(first, second):
    assert parasitics.worse_of(first, second, "low") == 7.2
    assert parasitics.worse_of(first, second, "high") == 9.4


def fake_runs(sheet, total):
    def run_bench(deck, parasitic_file, places_file, environ, cell_filter=None):
        if cell_filter is None:
            return dict(sheet)
        scaled = cell_filter(".subckt lna_lg LA LB SUB\nX1 LA LB SUB inductor2 w=5u\n.ends lna_lg\n"
                             ".subckt lna_ls LA LB SUB\nX1 LA LB SUB inductor2 w=4u\n.ends lna_ls\n"
                             ".subckt lna_ld LA LB SUB\nX1 LA LB SUB inductor2 w=5u\n.ends lna_ld\n")
        assert scaled.count("lscale=") == 3
        if isinstance(total, Exception):
            raise total
        return dict(total)
    return run_bench


@pytest.mark.parametrize("sheet, total", [
    ({"s21_f0_db": 6.93, "s11_band_db": -10.47}, {"s21_f0_db": 9.35, "s11_band_db": -12.43}),
    ({"s21_f0_db": 9.35, "s11_band_db": -12.43}, {"s21_f0_db": 6.93, "s11_band_db": -10.47}),
])
def test_both_l_prints_each_and_the_worse_whichever_l_is_worse(root, monkeypatch, sheet, total):
    monkeypatch.setattr(parasitics, "run_bench", fake_runs(sheet, total))
    found = parasitics.run_both("sp_margin.sp", "b.yaml", "p.yaml",
                                root / "blocks" / "lna" / "sizing.yaml",
                                {"s21_f0_db": "low", "s11_band_db": "high"}, {})
    assert found["s21_f0_db"] == 6.93 and found["s11_band_db"] == -10.47
    assert found["s21_f0_db_sheet"] == sheet["s21_f0_db"]
    assert found["s21_f0_db_sum"] == total["s21_f0_db"]


def test_both_l_fails_when_one_l_fails_or_the_worse_names_a_figure_not_printed(root,
                                                                                monkeypatch):
    sizing_file = root / "blocks" / "lna" / "sizing.yaml"
    monkeypatch.setattr(parasitics, "run_bench",
                        fake_runs({"k_wide_min": 1.3}, ngspice.NgspiceError("run failed")))
    with pytest.raises(ngspice.NgspiceError, match="run failed"):
        parasitics.run_both("kwide.sp", "b", "p", sizing_file, {"k_wide_min": "low"}, {})
    monkeypatch.setattr(parasitics, "run_bench", fake_runs({"k_wide_min": 1.3}, {}))
    with pytest.raises(ValueError, match="k_wide_min printed at the sheet L only"):
        parasitics.run_both("kwide.sp", "b", "p", sizing_file, {"k_wide_min": "low"}, {})
    monkeypatch.setattr(parasitics, "run_bench", fake_runs({"k_wide_min": 1.3},
                                                           {"k_wide_min": 1.4}))
    with pytest.raises(ValueError, match="--worse names k_min, which the bench does not print"):
        parasitics.run_both("kwide.sp", "b", "p", sizing_file, {"k_min": "low"}, {})


def margin_bench_at_both_l(root, build, env, *extra):
    block = root / "blocks" / "lna"
    return subprocess.run([sys.executable, "-m", "haven_sizer.parasitics",
                           str(build / "benches" / "sp_margin.sp"),
                           "--parasitics", str(block / "layout_budget.yaml"),
                           "--places", str(block / "parasitic_places.yaml"),
                           "--both-l", str(block / "sizing.yaml"), *extra],
                          cwd=root, env=env, capture_output=True, text=True, timeout=600)


def test_both_l_without_the_worse_list_fails(root, tmp_path):
    build, env = signoff_like(root, tmp_path, "typ", 27)
    done = margin_bench_at_both_l(root, build, env)
    assert done.returncode == 1 and "--both-l and --worse go together" in done.stderr


def test_the_margin_bench_at_both_l_takes_the_sheets_lower_s21(root, tmp_path):
    # at fast_highr 85 C the current sheet's tank sits below f0 with the budget: 6.30 dB there
    # against 8.71 dB at the Greenhouse sum (budget-rows-3)
    build, env = signoff_like(root, tmp_path, "fast_highr", 85)
    done = margin_bench_at_both_l(root, build, env, "--worse", "s21_f0_db=low,s11_band_db=high")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["s21_f0_db_sheet"] == pytest.approx(6.295, abs=0.01)
    assert found["s21_f0_db_sum"] == pytest.approx(8.707, abs=0.01)
    assert found["s21_f0_db"] == found["s21_f0_db_sheet"]
    assert found["s11_band_db"] == max(found["s11_band_db_sheet"], found["s11_band_db_sum"])
    assert "lscale=" in (tmp_path / "run" / "sum" / "cells_with_parasitics.spice").read_text()
    assert "lscale=" not in (tmp_path / "run" / "sheet" / "cells_with_parasitics.spice").read_text()
