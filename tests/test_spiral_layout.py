import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from haven_sizer import sizing
from haven_sizer import spiral as model
from haven_sizer.layout import guardring, pcells, route, rules
from haven_sizer.layout import spiral as drawing
from haven_sizer.layout.layers import LAYERS
from haven_sizer.layout import spiral_extract as kit
from haven_sizer.layout import spiral_rule

from conftest import engine_env

ROOT = Path(__file__).resolve().parent.parent
SIZED = sizing.load(ROOT / "blocks" / "lna" / "sizing.yaml")["inductors"]
READ_TOLERANCE = 0.01      # DR-1: the kit's deck reads w, s and d within 1 % of the sizing


def region(cell, name):
    ly = cell.layout()
    return db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()


def texts(cell, name):
    ly = cell.layout()
    layer = ly.layer(*LAYERS[name])
    return {shape.text.string: shape.text for shape in cell.shapes(layer).each() if shape.is_text()}


# the least three-turn spiral and the one-turn Ls of run ls-candidates
SHAPES = {"three_turns": (2.0, 2.0, 7.65, 3), "one_turn": (4.0, 2.0, 60.22, 1)}


@pytest.fixture(scope="module", params=sorted(SHAPES))
def cell(request):
    ly = pcells.new_layout()
    top, drawn = drawing.draw_cell(ly, "lna_ls", *SHAPES[request.param])
    return ly, top, drawn


def test_one_turn_is_one_tm2_piece_with_no_crossing():
    ly = pcells.new_layout()
    top, drawn = drawing.draw_cell(ly, "lna_ls", *SHAPES["one_turn"])
    assert region(top, "TopMetal2").count() == 1
    assert region(top, "TopMetal1").is_empty() and region(top, "TopVia2").is_empty()
    assert drawing.tm2_pieces(drawn.spiral) == 1 and drawn.spiral.landings == []


# ---- DRAWING ----
def test_nothing_but_the_shield_and_the_spiral_under_the_marker(cell):
    _, top, _ = cell
    marker = region(top, "IND")
    assert (region(top, "Activ") & marker).is_empty()
    assert (region(top, "GatPoly") & marker).is_empty()
    assert (region(top, "pSD") & marker).is_empty()
    for layer in drawing.UNDER_MARKER:
        assert (marker - region(top, layer)).is_empty(), layer


def inside_ring(top, drawn):
    inner = drawn.ring.enlarged(-drawing.RING_WIDTH_NM / 1000, -drawing.RING_WIDTH_NM / 1000)
    return region(top, "Metal1") & db.Region(inner.to_itype(top.layout().dbu))


def test_shield_fingers_run_across_the_current(cell):
    # in the quarter above the centre the spiral's current runs along x, so the fingers run
    # along y, and so on round the four quarters
    _, top, drawn = cell
    quarters = {"top": 0, "bottom": 0, "left": 0, "right": 0}
    for finger in inside_ring(top, drawn).each():
        box = finger.bbox()
        middle = box.center()
        assert min(box.width(), box.height()) == drawing.FINGER_NM
        if abs(middle.y) > abs(middle.x):
            assert box.height() >= box.width(), box
            quarters["top" if middle.y > 0 else "bottom"] += 1
        else:
            assert box.width() >= box.height(), box
            quarters["right" if middle.x > 0 else "left"] += 1
    assert len(set(quarters.values())) == 1 and quarters["top"] > 10


def test_fingers_keep_their_slots_across_the_diagonals(cell):
    _, top, drawn = cell
    fingers = inside_ring(top, drawn)
    assert fingers.space_check(drawing.SLOT_NM).is_empty()
    assert not fingers.space_check(drawing.SLOT_NM + 5).is_empty()


def test_ring_and_shield_tie_have_no_hole_on_any_layer(cell):
    # a hole in a conducting layer round the spiral would be a shorted turn
    _, top, _ = cell
    for name in ("Activ", "pSD", "Metal1"):
        assert region(top, name).holes().is_empty(), name
    assert region(top, "Activ").count() == 1


def test_one_gap_cuts_every_layer_of_the_ring_below_the_centre(cell):
    _, top, drawn = cell
    bottom = round(drawn.ring.bottom * 1000)
    half = drawing.RING_GAP_NM // 2
    gap = db.Region(db.Box(-half, bottom, half, bottom + drawing.RING_WIDTH_NM))
    for name in ("Activ", "Cont", "Metal1"):
        assert (region(top, name) & gap).is_empty(), name
    assert (region(top, "pSD") & gap.sized(-round(rules.PSD_ENC_ACTIV * 1000), 0)).is_empty()
    wider = gap.sized(5, 0)
    assert not (region(top, "Activ") & wider).is_empty()
    assert not (region(top, "Metal1") & wider).is_empty()


def test_every_finger_is_tied_to_the_ring(cell):
    _, top, _ = cell
    metal = region(top, "Metal1")
    taps = region(top, "Activ") & region(top, "pSD")
    assert metal.count() == 1
    assert not metal.interacting(region(top, "Cont") & taps).is_empty()


def test_ports_are_labelled_on_their_metal(cell):
    _, top, drawn = cell
    for name, (metal, port) in drawn.ports.items():
        label = texts(top, f"{metal}.text")[name]
        probe = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
        assert not (region(top, metal) & probe).is_empty(), name
    assert set(texts(top, "TopMetal2.text")) == {"LA", "LB"}
    assert set(texts(top, "Metal1.text")) == {drawing.GROUND}
    assert set(texts(top, "IND.text")) == {"LA", "LB"}
    assert set(texts(top, "TEXT")) == {drawing.RECOGNITION}


def test_leads_cross_the_ring_to_the_ports(cell):
    _, top, drawn = cell
    ring_bottom = round(drawn.ring.bottom * 1000)
    for name in ("LA", "LB"):
        _, port = drawn.ports[name]
        assert port.bottom == ring_bottom - drawing.PORT_REACH_NM
        lead = region(top, "TopMetal2").interacting(db.Region(port))
        assert lead.bbox().top > region(top, "IND").bbox().bottom


def test_a_layout_not_on_1_nm_fails():
    ly = db.Layout()
    ly.dbu = 0.005
    with pytest.raises(drawing.SpiralError, match="database unit"):
        drawing.draw_cell(ly, "lna_ls", 2.0, 2.0, 7.65, 3)


def test_garbled_geometry_fails():
    with pytest.raises(drawing.SpiralError):
        drawing.draw_cell(pcells.new_layout(), "lna_ls", 2.0, 2.0, 7.655, 3)


# ---- OPEN RING ----
# round an inner box of +-10 um: a contact row needs 0.30 um of width, and 0.82 um of each
# bottom piece beside the gap
@pytest.mark.parametrize("width, gap, gap_x, words", [
    (0.295, 1.0, 0.0, "no contact row"),
    (1.0, 0.205, 0.0, "narrower than Act.b"),
    (1.0, 1.0, -9.685, "no room for contacts"),
    (1.0, 1.0, 9.685, "no room for contacts"),
])
def test_open_ring_past_its_limits_fails(width, gap, gap_x, words):
    ly = pcells.new_layout()
    top = ly.create_cell("ring")
    with pytest.raises(route.RouteError, match=words):
        guardring.open_ptap_ring(top, db.DBox(-10, -10, 10, 10), width, gap_x, gap)


@pytest.mark.parametrize("width, gap, gap_x", [(0.30, 1.0, 0.0), (1.0, 0.21, 0.0),
                                               (1.0, 1.0, -9.675), (1.0, 1.0, 9.675)])
def test_open_ring_at_its_limits_draws(width, gap, gap_x):
    ly = pcells.new_layout()
    top = ly.create_cell("ring")
    guardring.open_ptap_ring(top, db.DBox(-10, -10, 10, 10), width, gap_x, gap)
    assert not region(top, "Cont").is_empty()


def test_contacts_stand_at_the_least_pitch_on_the_grid():
    # a row whose centred start falls half-way between grid points
    edges = guardring.cut_row(0.07, 20.855)
    gaps = {round((b - a) * 1000) for a, b in zip(edges, edges[1:])}
    assert gaps == {round((rules.CONT_SIZE + rules.CONT_SPACE) * 1000)}
    assert all(round(x * 1000) % 5 == 0 for x in edges)
    assert edges[0] >= 0.07 and edges[-1] + rules.CONT_SIZE <= 20.855
    assert guardring.cut_row(0.0, 0.16) == [0.0]
    with pytest.raises(route.RouteError):
        guardring.cut_row(0.0, 0.155)


# ---- OWN EXTRACTED NETLIST ----
EXTRACTED = """* Extracted by KLayout with SG13G2 LVS runset on : 24/12/2026 00:44

.SUBCKT lna_ls SUB LA LB
1$1 LA LB SUB inductor w=2u s=2u d=7.65u nr_r=3
.ENDS lna_ls
"""

SCHEMATIC = """* lna_ls
.subckt lna_ls LA LB SUB
X1 LA LB SUB inductor2 w=2u s=2u d=7.65u nr_r=3
.ends lna_ls
"""


def test_extracted_inductor_is_read():
    assert kit.parse_extracted(EXTRACTED) == {"w": pytest.approx(2.0), "s": pytest.approx(2.0),
                                             "d": pytest.approx(7.65), "nr_r": 3,
                                             "nodes": ["LA", "LB", "SUB"]}


@pytest.mark.parametrize("text", [
    EXTRACTED.replace(" nr_r=3", ""),
    EXTRACTED.replace("d=7.65u", "d=seven"),
    EXTRACTED.replace("nr_r=3", "nr_r=2.5"),
    EXTRACTED.replace("1$1 LA LB SUB inductor w=2u s=2u d=7.65u nr_r=3\n", ""),
    EXTRACTED + "1$2 LC LD SUB inductor w=2u s=2u d=7.65u nr_r=3\n",
    "",
])
def test_garbled_extracted_netlist_fails(text):
    with pytest.raises(kit.KitRunError):
        kit.parse_extracted(text)


def test_lvs_log_must_state_one_outcome():
    assert kit.lvs_outcome("INFO : Congratulations! Netlists match.") is True
    assert kit.lvs_outcome("ERROR : Netlists don't match") is False
    with pytest.raises(kit.KitRunError):
        kit.lvs_outcome("LVS Total Run time 4.1 seconds")
    with pytest.raises(kit.KitRunError):
        kit.lvs_outcome("Congratulations! Netlists match.\nERROR : Netlists don't match")


def test_a_reused_run_folder_is_emptied_first(tmp_path):
    stale = tmp_path / "lvs" / "lna_ls.log"
    stale.parent.mkdir()
    stale.write_text("INFO : Congratulations! Netlists match.")
    done, _ = kit.run_tool([sys.executable, "-c", "pass"], tmp_path, "lvs_run.txt", "lvs")
    assert done.returncode == 0
    assert not stale.exists()


def test_own_netlist_carries_the_model_and_its_oxide_c(tmp_path):
    schematic = tmp_path / "lna_ls.spice"
    schematic.write_text(SCHEMATIC)
    read = kit.parse_extracted(EXTRACTED)
    lines = kit.extracted_netlist("lna_ls", schematic, read).splitlines()
    half = model.oxide_capacitance_f(model.Geometry(2.0, 2.0, 7.65, 3)) / 2 * 1e15
    assert lines[1:] == [".subckt lna_ls LA LB SUB",
                         "X1 LA LB SUB inductor2 w=2u s=2u d=7.65u nr_r=3 oxide=0",
                         f"C1 LA SUB {half:.6g}f", f"C2 LB SUB {half:.6g}f", ".ends lna_ls"]
    assert 3.0 < half < 4.0


@pytest.mark.parametrize("nodes", [["LA", "LB", "VSS"], ["LB", "LA", "SUB"], ["LA", "LB", "$3"]])
def test_inductor_on_other_nets_than_the_ports_fails(tmp_path, nodes):
    schematic = tmp_path / "lna_ls.spice"
    schematic.write_text(SCHEMATIC)
    read = {**kit.parse_extracted(EXTRACTED), "nodes": nodes}
    with pytest.raises(kit.KitRunError, match="finds the inductor on"):
        kit.extracted_netlist("lna_ls", schematic, read)


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace(".subckt lna_ls", ".subckt lna_lg"),
    SCHEMATIC.replace("inductor2", "inductor3"),
    SCHEMATIC.replace("X1 LA LB SUB", "X1 LA LB"),
    SCHEMATIC.replace(".ends", "C9 LA SUB 1f\n.ends"),
    "",
])
def test_garbled_schematic_fails(tmp_path, text):
    schematic = tmp_path / "lna_ls.spice"
    schematic.write_text(text)
    with pytest.raises(kit.KitRunError):
        kit.extracted_netlist("lna_ls", schematic, kit.parse_extracted(EXTRACTED))


def test_extraction_of_a_missing_layout_fails(tmp_path, capsys):
    assert kit.main([str(tmp_path / "lna_ls.gds"), "--out", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_extraction_of_a_garbled_layout_fails_and_leaves_no_netlist(tmp_path, capsys):
    garbled = tmp_path / "lna_ls.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    stale = tmp_path / "out" / "lna_ls.spice"
    stale.parent.mkdir()
    stale.write_text(SCHEMATIC)
    assert kit.main([str(garbled), "--out", str(stale.parent)]) == 1
    assert "can't be read" in capsys.readouterr().err
    assert not stale.exists()


def test_a_layout_without_a_marker_is_passed_over(tmp_path):
    ly = pcells.new_layout()
    ly.create_cell("lna_core").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(tmp_path / "lna_core.gds"))
    assert kit.main([str(tmp_path / "lna_core.gds"), "--out", str(tmp_path / "out")]) == 0
    assert not (tmp_path / "out").exists()


# ---- DR-1: THE KIT'S DECK READS EVERY SPIRAL AS SIZED ----
def read_as_sized(inductor, read):
    return (read["nr_r"] == inductor["nr_r"]
            and all(abs(read[key] - inductor[f"{key}_um"]) <= READ_TOLERANCE * inductor[f"{key}_um"]
                    for key in ("w", "s", "d")))


@pytest.mark.parametrize("sign", [1, -1])
def test_read_tolerance_is_one_percent_either_way(sign):
    sized = {"w_um": 5.0, "s_um": 2.0, "d_um": 40.0, "nr_r": 3}
    read = {"w": 5.0, "s": 2.0, "d": 40.0, "nr_r": 3}
    assert read_as_sized(sized, {**read, "d": 40.0 + sign * 0.4})
    assert not read_as_sized(sized, {**read, "d": 40.0 + sign * 0.401})
    assert not read_as_sized(sized, {**read, "w": 5.0 + sign * 0.0501})
    assert not read_as_sized(sized, {**read, "nr_r": 3 + sign})


def haven_sizer(*args):
    return subprocess.run([sys.executable, "-m", "haven_sizer.cli", *args], cwd=ROOT,
                          env=engine_env(), capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("spirals") / "build"
    for command in ("netlist", "layout"):
        result = haven_sizer("lna", command, "--build", str(build))
        assert result.returncode == 0, result.stderr
    return build


def test_layout_draws_a_cell_for_every_spiral_of_the_sizing(built):
    assert sorted(path.stem for path in (built / "gds").glob("lna_l*.gds")) == \
        sorted(f"lna_{key}" for key in SIZED)


@pytest.mark.parametrize("key", sorted(SIZED))
def test_kit_deck_reads_the_spiral_as_sized(built, key, tmp_path):
    inductor = SIZED[key]
    cell = f"lna_{key}"
    (tmp_path / f"{cell}.gds").write_bytes((built / "gds" / f"{cell}.gds").read_bytes())
    (tmp_path / f"{cell}.cir").write_text(
        f".subckt {cell} LA LB {drawing.GROUND}\n"
        f"L1 LA LB {drawing.GROUND} inductor w={inductor['w_um']:g}u s={inductor['s_um']:g}u "
        f"d={inductor['d_um']:g}u nr_r={inductor['nr_r']} m=1\n.ends {cell}\n")
    lvs = kit.run_lvs(tmp_path, cell, f"{cell}.cir")
    assert "unread" not in lvs, lvs
    assert lvs["match"], lvs
    assert read_as_sized(inductor, lvs), (inductor, lvs)
    assert spiral_rule.check_file(built / "gds" / f"{cell}.gds")[1]


def test_own_extraction_of_a_built_spiral(built, tmp_path):
    out = tmp_path / "extracted"
    assert kit.main([str(built / "gds" / "lna_ls.gds"), "--schematics",
                     str(built / "netlists"), "--out", str(out), "--work",
                     str(tmp_path / "work")]) == 0
    text = (out / "lna_ls.spice").read_text()
    ls = SIZED["ls"]
    assert (f"X1 LA LB SUB inductor2 w={ls['w_um']:g}u s={ls['s_um']:g}u d={ls['d_um']:g}u "
            f"nr_r={ls['nr_r']} oxide=0") in text.splitlines()
