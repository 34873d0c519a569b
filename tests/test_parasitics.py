import os
import re
import shutil
import subprocess
import sys

import pytest

from haven_sizer import corners, netlist, parasitics, runner, sizing
from haven_sizer import spec as spec_mod

CASES = "parasitics"


@pytest.fixture
def folder(cases):
    return cases / CASES


@pytest.fixture
def sized(root):
    return sizing.load(root / "blocks" / "lna" / "sizing.yaml")


def cell_lines(text):
    """{subcircuit: sorted element lines} of a netlist, comments and blank lines left out."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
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
    ("no_such_places.yaml", "not found"),
])
def test_garbled_places_file_fails_naming_file_and_key(folder, name, key):
    with pytest.raises(parasitics.ParasiticError) as caught:
        parasitics.load_places(folder / name)
    assert name in str(caught.value) and key in str(caught.value)


# ---- THE LAYOUT BUDGET'S FORMAT ----

def test_layout_budget_names_every_place_of_the_lna(root):
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    budget = parasitics.load(root / "blocks" / "lna" / "layout_budget.yaml", places)
    assert budget["lead_ph"] == {"LS": 30, "LG": 10, "LD": 10, "GATE": 30, "CGGND": 15}
    assert budget["node_c_ff"] == {"DRAIN": 10, "RFOUT": 5, "BASE": 5, "EMIT": 5, "RFIN": 5}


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


def test_the_lna_spliced_equals_the_lna_rendered_with_the_budget(root, tmp_path, sized):
    budget = root / "blocks" / "lna" / "layout_budget.yaml"
    templated = runner._Call(root, "lna", [("typ", 27.0)], ["sp"], 1, budget)
    cells, _ = templated.render(sized, tmp_path / "templated")
    plain = runner._Call(root, "lna", [("typ", 27.0)], ["sp"], 1, None)
    bare, _ = plain.render(sized, tmp_path / "plain")
    places = parasitics.load_places(root / "blocks" / "lna" / "parasitic_places.yaml")
    values = parasitics.load(budget, places)
    spliced = parasitics.splice("".join(path.read_text() for path in bare[1:]), values, places)
    rendered = cell_lines("".join(path.read_text() for path in cells[1:]))
    assert cell_lines(spliced) == rendered
    assert any(line.startswith("LP_GATE ") for line in rendered["lna_core"])
    assert any(line.startswith("CP_RFIN ") for line in rendered["lna"])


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


def test_command_bench_with_a_failing_deck_fails(root, tmp_path, cases):
    build, env = signoff_like(root, tmp_path, "typ", 27)
    deck = tmp_path / "broken.sp"
    deck.write_text((build / "benches" / "kwide.sp").read_text().replace(
        "XDUT rfin rfout vdd 0 lna", "XDUT rfin rfout vdd 0 lna_absent"))
    found = command(root, deck, cases / CASES / "budget_zero.yaml", env)
    assert found.returncode == 1
    assert "error" in found.stderr.lower() and " = " not in found.stdout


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
    assert 80 < undamped["k_wide_min_ghz"] < 100
    # the specification's window does not see it
    assert undamped["k_window_min"] > 1
