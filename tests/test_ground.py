import re
from pathlib import Path

import pytest

from haven_sizer import bench, netlist, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "lna"
BENCH_DUT = "XDUT rfin rfout vdd 0 lna"


# ---- THE RENDERER'S RULE ----

def cell_text(net):
    return f".subckt leaf A B\nR1 A B 1k\nR2 B {net} 1k\n.ends leaf\n"


@pytest.mark.parametrize("net", ["GND", "gnd", "Gnd"])
def test_a_net_named_gnd_is_refused_naming_the_cell_and_line(net):
    with pytest.raises(netlist.RenderError, match=rf"leaf\.spice, line 3, cell leaf: net {net} "):
        netlist.refuse_gnd(cell_text(net), "leaf.spice")


@pytest.mark.parametrize("text, line", [
    (".subckt leaf A gnd\nR1 A gnd 1k\n.ends leaf\n", 1),
    (".subckt leaf A B\nXM1 A B\n+ GND GND sg13_lv_nmos w=1u l=0.13u\n.ends leaf\n", 2),
    ("* a bench\nV1 in gnd 1\n.end\n", 2),
])
def test_gnd_on_a_port_list_a_continuation_or_a_bench_is_refused(text, line):
    with pytest.raises(netlist.RenderError, match=rf"line {line}\b"):
        netlist.refuse_gnd(text, "deck")


@pytest.mark.parametrize("text", [
    cell_text("GNDA"),
    cell_text("VSS"),
    cell_text("VSS_GND"),
    "* gnd in a comment\n.subckt leaf A B\nR1 A B 1k $ not gnd\n.ends leaf\n",
    "* a bench\nV1 in 0 1\n.control\nlet gnd = 1\n.endc\n.end\n",
])
def test_names_that_merely_hold_gnd_pass(text):
    netlist.refuse_gnd(text, "deck")


def test_render_folder_refuses_a_cell_on_gnd(tmp_path):
    folder = tmp_path / "templates"
    folder.mkdir()
    (folder / "leaf.spice.j2").write_text("* leaf\n" + cell_text("GND"))
    with pytest.raises(netlist.RenderError, match=r"leaf\.spice, line 4, cell leaf"):
        netlist.render_folder(folder, {}, tmp_path / "out")
    assert not (tmp_path / "out" / "leaf.spice").exists()


# ---- AN ELEMENT IN THE GROUND RETURN (DR-26) ----
# Each run has a twin on the same cells with VSS renamed GND: there ngspice shorts the element,
# so the figures do not move, which is the failure these tests would catch.

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    build = tmp_path_factory.mktemp("lna")
    netlist.render_block(BLOCK, build)
    plain = sorted((build / "netlists").glob("*.spice"))
    renamed = []
    for path in plain:
        copy = build / "gnd" / path.name
        copy.parent.mkdir(exist_ok=True)
        copy.write_text(re.sub(r"\bVSS\b", "GND", path.read_text()))
        renamed.append(copy)
    return {"VSS": plain, "GND": renamed, "benches": build / "benches"}


def run(cells, ground, deck_text, corner, temp, run_dir, wanted):
    table = spec.load(ROOT / "signoff" / "lna.limits.toml")
    deck = run_dir / "run.sp"
    run_dir.mkdir(parents=True)
    deck.write_text(bench.standalone(deck_text, table, corner, cells[ground], temp))
    return ngspice.run_deck(deck, run_dir, wanted)


def op_deck(r_ohm):
    return f"""* the LNA with {r_ohm} ohm in its ground return
XDUT rfin rfout vdd vss lna
VDD vdd 0 {{vdd}}
RIN rfin 0 50
ROUT rfout 0 50
RVSS vss 0 {r_ohm}
.control
op
let idd_ma = -i(VDD)*1000
let ivss_ma = v(vss)/{r_ohm}*1000
let vce_q1_v = v(xdut.xcore.col) - v(xdut.emit)
echo "idd_ma = $&idd_ma"
echo "ivss_ma = $&ivss_ma"
echo "vce_q1_v = $&vce_q1_v"
.endc
.end
"""


def ground_return(cells, ground, tmp_path):
    wanted = ["idd_ma", "ivss_ma", "vce_q1_v"]
    return [run(cells, ground, op_deck(r_ohm), "typ", 27, tmp_path / f"{ground}_{r_ohm}", wanted)
            for r_ohm in ("1m", "100")]


def test_100_ohm_in_series_with_vss_moves_the_operating_point(cells, tmp_path):
    short, lead = ground_return(cells, "VSS", tmp_path)
    assert lead["ivss_ma"] == pytest.approx(lead["idd_ma"], rel=0.01)
    assert abs(lead["idd_ma"] / short["idd_ma"] - 1) > 0.02
    assert short["vce_q1_v"] - lead["vce_q1_v"] > 0.05


def test_on_a_ground_named_gnd_the_100_ohm_moves_nothing(cells, tmp_path):
    short, lead = ground_return(cells, "GND", tmp_path)
    assert lead["ivss_ma"] == 0
    assert lead["idd_ma"] == short["idd_ma"] and lead["vce_q1_v"] == short["vce_q1_v"]


def ground_lead(cells, ground, tmp_path):
    text = (cells["benches"] / "sp.sp").read_text()
    assert text.count(BENCH_DUT) == 1
    decks = {"bare": text, "lead": text.replace(BENCH_DUT, "XDUT rfin rfout vdd vss lna\n"
                                                          "LVSS vss 0 40p")}
    wanted = ["k_min", "s11_band_db", "s21_f0_db"]
    return [run(cells, ground, deck, "slow_lowr", 0, tmp_path / f"{ground}_{name}", wanted)
            for name, deck in decks.items()]


def test_40_ph_between_vss_and_the_bench_ground_moves_k_and_s11(cells, tmp_path):
    bare, lead = ground_lead(cells, "VSS", tmp_path)
    assert lead["k_min"] < 0.9 * bare["k_min"]
    assert lead["s11_band_db"] > bare["s11_band_db"] + 1


def test_on_a_ground_named_gnd_the_40_ph_moves_nothing(cells, tmp_path):
    bare, lead = ground_lead(cells, "GND", tmp_path)
    assert lead == bare


def test_the_batch_runners_cells_are_refused_on_gnd(tmp_path):
    # the batch runner renders its own cells; a cell whose ground was renamed gnd stops there
    from haven_sizer import block as block_mod
    from haven_sizer import runner

    lna = block_mod.load(ROOT, "lna")
    table = spec.load(lna.limits)
    data = runner.candidate_sizing(lna, lna.sizing(), {}, "candidate")
    env = netlist.environment(lna.folder / "templates", None)
    template = lambda _, name: env.get_template(name)  # noqa: E731
    cells = runner.render_cells(lna, table, data, tmp_path / "plain", template)
    assert [path.name for path in cells][-1] == "lna.spice"
    with pytest.raises(netlist.RenderError, match=r"lna_core\.spice, line \d+, cell lna_core: net gnd"):
        runner.render_cells(lna, table, data, tmp_path / "renamed", template,
                            lambda text: re.sub(r"\bVSS\b", "gnd", text))
