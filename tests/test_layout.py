import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from haven_sizer import sizing
from haven_sizer.layout import route
from haven_sizer.layout.layers import LAYERS
from haven_sizer.layout.spice_reader import read_subckt

from conftest import block_script, engine_env

PORTS = {"BASE": "Metal2", "EMIT": "Metal2", "DRAIN": "Metal2", "VCAS": "Metal2", "VSS": "Metal1"}
POLY_RES = (128, 0)   # the kit's PolyRes: a poly resistor's body


ROOT = Path(__file__).resolve().parent.parent


def haven_sizer(*args):
    return subprocess.run([sys.executable, "-m", "haven_sizer.cli", *args], cwd=ROOT,
                          env=engine_env(), capture_output=True, text=True, timeout=600)


def test_a_subprocess_of_the_engine_imports_this_tree(tmp_path):
    # run from another folder, where python -m would not put this tree first
    command = [sys.executable, "-c", "import haven_sizer; print(haven_sizer.__file__)"]
    result = subprocess.run(command, cwd=tmp_path, env=engine_env(), capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()) == ROOT / "haven_sizer" / "__init__.py"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # a build folder two levels down that does not exist yet, as on a fresh clone
    build = tmp_path_factory.mktemp("layout") / "fresh" / "build"
    rendered = haven_sizer("lna", "netlist", "--build", str(build))
    assert rendered.returncode == 0, rendered.stderr
    result = haven_sizer("lna", "layout", "--build", str(build))
    assert result.returncode == 0, result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    return build, sizing.load(ROOT / "blocks" / "lna" / "sizing.yaml")


def test_layout_without_netlists_fails_and_writes_no_gds(tmp_path):
    result = haven_sizer("lna", "layout", "--build", str(tmp_path))
    assert result.returncode != 0
    assert "render the netlists first" in result.stderr
    assert not list(tmp_path.rglob("*.gds"))


def test_unknown_command_fails():
    result = haven_sizer("lna", "nosuch")
    assert result.returncode == 2
    assert "invalid choice: 'nosuch'" in result.stderr


def test_unknown_block_fails(tmp_path):
    result = haven_sizer("nokit_block", "netlist", "--build", str(tmp_path))
    assert result.returncode != 0
    assert "no block folder blocks/nokit_block" in result.stderr


@pytest.fixture(scope="module")
def core_gds(drawn):
    build, sized = drawn
    ly = db.Layout()
    ly.read(str(build / "gds" / "lna_core.gds"))
    return ly, sized


@pytest.fixture(scope="module")
def bias_gds(drawn):
    build, sized = drawn
    ly = db.Layout()
    ly.read(str(build / "gds" / "lna_bias.gds"))
    return ly, sized


@pytest.fixture(scope="module")
def bias_sizes(drawn):
    # the sizing's entries of lna_bias's instances (XMN1 is mn1)
    build, sized = drawn
    _, instances = read_subckt(build / "netlists" / "lna_bias.spice", "lna_bias")
    return {inst.name[1:].lower(): sized["devices"][inst.name[1:].lower()] for inst in instances}


def li(ly, name):
    return ly.find_layer(*LAYERS[name])


def port_labels(ly):
    top = ly.top_cell()
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        text_layer = li(ly, f"{metal}.text")
        if text_layer is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(li(ly, metal)))
        for shape in top.shapes(text_layer).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = not (db.Region(db.Box(point, point).enlarged(1, 1)) & metal_region).is_empty()
                found[shape.text.string] = (metal, on_metal)
    return top.name, found


def test_every_port_is_labelled_on_its_metal_in_the_top_cell(core_gds):
    ly, _ = core_gds
    name, found = port_labels(ly)
    assert name == "lna_core"
    for port, metal in PORTS.items():
        assert found.get(port) == (metal, True), f"{port}: {found.get(port)}"
    assert sorted(found) == sorted(PORTS)


def test_the_floorplan_holds_the_core_as_drawn_mirrored(core_gds):
    # the layout budget's floorplan places lna_core mirrored in x about its origin
    plan = block_script("blocks/lna/layout_budget.py")
    ly, _ = core_gds
    top = ly.top_cell()
    box = top.dbbox()
    assert plan.CORE_BOX == pytest.approx((-box.right, box.bottom, -box.left, box.top), abs=1e-6)
    labels = {}
    for metal in ("Metal1", "Metal2"):
        for shape in top.shapes(li(ly, f"{metal}.text")).each():
            if shape.is_text():
                point = shape.text.trans.disp
                labels[shape.text.string] = (-point.x * ly.dbu, point.y * ly.dbu)
    for pin, place in plan.CORE_PINS.items():
        assert place == pytest.approx(labels[pin], abs=1e-6), pin


def test_bias_ports_are_labelled_on_metal4_tracks(bias_gds):
    ly, _ = bias_gds
    name, found = port_labels(ly)
    assert name == "lna_bias"
    for port in ("VDD", "VSS", "VBASE", "VCAS"):
        assert found.get(port) == ("Metal4", True), f"{port}: {found.get(port)}"


def test_bias_devices_follow_the_sizing(bias_gds, bias_sizes):
    ly, _ = bias_gds
    top = ly.top_cell()
    d = bias_sizes
    mos = [k for k, v in d.items() if v["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    activ = db.Region(top.begin_shapes_rec(li(ly, "Activ")))
    poly = db.Region(top.begin_shapes_rec(li(ly, "GatPoly")))
    gates = (activ & poly).merged()
    assert gates.count() == sum(d[k]["ng"] for k in mos)
    windows = db.Region(top.begin_shapes_rec(li(ly, "EmWind"))).merged()
    assert windows.count() == d["qr"]["nx"]
    mims = sorted(round(p.area() * ly.dbu ** 2, 1) for p in
                  db.Region(top.begin_shapes_rec(li(ly, "MIM"))).merged().each())
    expected = sorted(round(d[k]["w_um"] * d[k]["l_um"], 1) for k, v in d.items()
                      if v["model"] == "cap_cmim")
    assert mims == expected


def cell_named(ly, prefix):
    cells = [c for c in ly.each_cell() if c.name.startswith(prefix)]
    assert len(cells) == 1, [c.name for c in ly.each_cell()]
    return cells[0]


def test_npn_has_the_sizing_emitter_count(core_gds):
    ly, sized = core_gds
    npn = cell_named(ly, "npn13G2")
    windows = db.Region(npn.begin_shapes_rec(li(ly, "EmWind"))).merged()
    assert windows.count() == sized["devices"]["q1"]["nx"]


def test_nmos_has_the_sizing_fingers_width_and_length(core_gds):
    ly, sized = core_gds
    m2 = sized["devices"]["m2"]
    mos = cell_named(ly, "nmos")
    activ = db.Region(mos.begin_shapes_rec(li(ly, "Activ"))).merged()
    poly = db.Region(mos.begin_shapes_rec(li(ly, "GatPoly"))).merged()
    gates = (activ & poly).merged()
    assert gates.count() == m2["ng"]
    width_um = sum(p.bbox().height() for p in gates.each()) * ly.dbu
    length_um = {round(p.bbox().width() * ly.dbu, 4) for p in gates.each()}
    assert width_um == pytest.approx(m2["w_um"], abs=1e-6)
    assert length_um == {m2["l_um"]}


def test_core_holds_cg_as_one_mim_of_its_size(core_gds):
    ly, sized = core_gds
    cg = sized["devices"]["cg"]
    mims = db.Region(ly.top_cell().begin_shapes_rec(li(ly, "MIM"))).merged()
    assert mims.count() == 1
    assert mims.area() == mims.bbox().area(), "the MIM is not one rectangle"
    box = mims.bbox().to_dtype(ly.dbu)
    assert (box.width(), box.height()) == pytest.approx((cg["w_um"], cg["l_um"]), abs=1e-6)


# CG is the kit's rfcmim PCell (DR-28): the kit's DRC deck and Magic take it as a cap_rfcmim by
# its PWell:block and its TEXT "rfcmim", and both of its feeds are as wide as the sizing's wfeed.
def test_core_holds_cg_as_the_kits_rfcmim(core_gds):
    ly, sized = core_gds
    cg = sized["devices"]["cg"]
    assert cg["model"] == "cap_rfcmim"
    top = ly.top_cell()
    frames = [inst for inst in top.each_inst() if inst.cell.name.startswith("rfcmim")]
    assert len(frames) == 1
    frame = frames[0].cell
    texts = {shape.text.string for shape in frame.shapes(ly.find_layer(63, 0)).each()
             if shape.is_text()}
    assert "rfcmim" in texts
    mim = db.Region(frame.begin_shapes_rec(li(ly, "MIM"))).merged()
    block = db.Region(frame.begin_shapes_rec(li(ly, "PWell.block"))).merged()
    assert mim.count() == 1 and (mim - block).is_empty()
    box = mim.bbox().to_dtype(ly.dbu)
    assert (box.width(), box.height()) == pytest.approx((cg["l_um"], cg["w_um"]), abs=1e-6)
    for pin in ("TopMetal1.pin", "Metal5.pin"):
        feeds = [p.bbox().to_dtype(ly.dbu) for p in
                 db.Region(frame.begin_shapes_rec(li(ly, pin))).merged().each()]
        assert [feed.height() for feed in feeds] == pytest.approx([cg["wfeed_um"]], abs=1e-6)


# PLUS leaves the frame's far end and comes back over CG on TopMetal2 to GDEC's pad column;
# MINUS leaves toward the core and lands on the ring's left side, so the frame's ring, MINUS's
# landing and the core's ring lie in that order from left to right.
def test_cg_feeds_face_away_and_toward_the_core(core_gds):
    ly, _ = core_gds
    top = ly.top_cell()
    frame = [inst for inst in top.each_inst() if inst.cell.name.startswith("rfcmim")][0]
    plus, minus = ([p.bbox().to_dtype(ly.dbu) for p in db.Region(
        frame.cell.begin_shapes_rec(li(ly, pin))).each()][0].transformed(frame.dcplx_trans)
        for pin in ("TopMetal1.pin", "Metal5.pin"))
    mim = db.Region(top.begin_shapes_rec(li(ly, "MIM"))).bbox().to_dtype(ly.dbu)
    assert plus.right < mim.left < mim.right < minus.left
    straps = [p.bbox().to_dtype(ly.dbu) for p in
              db.Region(top.begin_shapes_rec(li(ly, "TopMetal2"))).merged().each()]
    assert len(straps) == 1
    strap = straps[0]
    assert strap.left <= plus.left and strap.right > frame.dbbox().right
    assert strap.bottom <= plus.bottom and strap.top >= plus.top


def test_cg_as_cap_cmim_is_refused(tmp_path):
    for folder in ("haven_sizer", "blocks", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    yaml = tmp_path / "blocks" / "lna" / "sizing.yaml"
    text = yaml.read_text()
    line = "cg: {model: cap_rfcmim, w_um: 26.0, l_um: 26.0, wfeed_um: 20.0}"
    assert line in text
    yaml.write_text(text.replace(line, "cg: {model: cap_cmim, w_um: 26.0, l_um: 26.0}"))
    build = tmp_path / "build"
    for command in ("netlist", "layout"):
        result = subprocess.run([sys.executable, "-m", "haven_sizer.cli", "lna", command,
                                 "--build", str(build)], cwd=tmp_path, capture_output=True,
                                text=True, timeout=600)
    assert result.returncode != 0
    assert "CG is a cap_cmim; lna_core draws it as the kit's rfcmim" in result.stderr
    assert not (build / "gds" / "lna_core.gds").is_file()


def rppd_sizes(ly):
    """(w, l) of the body of every rppd cell in the layout."""
    sizes = []
    for resistor in ly.each_cell():
        if not resistor.name.startswith("rppd"):
            continue
        body = db.Region(resistor.begin_shapes_rec(ly.find_layer(*POLY_RES))).merged()
        assert body.count() == 1
        assert body.area() == body.bbox().area(), "the body is not one rectangle"
        body = body.bbox().to_dtype(ly.dbu)
        ends = [p.bbox().to_dtype(ly.dbu) for p in
                db.Region(resistor.begin_shapes_rec(li(ly, "Metal1.pin"))).merged().each()]
        assert len(ends) == 2
        # the current runs from one end's contacts to the other's, so l lies along that line
        first, second = (e.center() for e in ends)
        along_y = abs(first.y - second.y) > abs(first.x - second.x)
        width, length = (body.width(), body.height()) if along_y else (body.height(), body.width())
        sizes.append((round(width, 4), round(length, 4)))
    return sorted(sizes)


def test_core_holds_rg_and_rgm_as_rppd_bodies_of_their_sizes(core_gds):
    ly, sized = core_gds
    bodies = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*POLY_RES))).merged()
    assert bodies.count() == 2
    expected = sorted((sized["devices"][key]["w_um"], sized["devices"][key]["l_um"])
                      for key in ("rg", "rgm"))
    drawn = rppd_sizes(ly)
    assert len(drawn) == len(expected)
    for got, want in zip(drawn, expected):
        assert got == pytest.approx(want, abs=1e-6)


# M2's gate loop in order from left to right: CG's MIM, its pad column, XRGM's body across the
# height of M2's gate bar, then M2's first gate finger.
def test_xrgm_lies_between_cg_and_m2_gate(core_gds):
    ly, sized = core_gds
    top = ly.top_cell()
    rgm = sized["devices"]["rgm"]
    mim = db.Region(top.begin_shapes_rec(li(ly, "MIM"))).merged().bbox().to_dtype(ly.dbu)
    bodies = [p.bbox().to_dtype(ly.dbu) for p in
              db.Region(top.begin_shapes_rec(ly.find_layer(*POLY_RES))).merged().each()]
    body = [b for b in bodies if abs(b.height() - rgm["w_um"]) < 1e-6
            and abs(b.width() - rgm["l_um"]) < 1e-6]
    assert len(body) == 1, [str(b) for b in bodies]
    body = body[0]
    activ = db.Region(top.begin_shapes_rec(li(ly, "Activ")))
    poly = db.Region(top.begin_shapes_rec(li(ly, "GatPoly")))
    nmos = cell_named(ly, "nmos")
    placed = [i for i in top.each_inst() if i.cell.cell_index() == nmos.cell_index()]
    assert len(placed) == 1
    gates = [p.bbox().to_dtype(ly.dbu) for p in (activ & poly).merged().each()
             if placed[0].dbbox().contains(p.bbox().center().to_dtype(ly.dbu))]
    assert len(gates) == sized["devices"]["m2"]["ng"]
    first_gate = min(gates, key=lambda b: b.left)
    metal5 = db.Region(top.begin_shapes_rec(li(ly, "Metal5"))).merged()
    pads = [p.bbox().to_dtype(ly.dbu) for p in metal5.each()
            if not p.bbox().to_dtype(ly.dbu).overlaps(mim)]
    assert len(pads) == 1
    pad = pads[0]
    assert mim.right < pad.left < pad.right < body.left
    assert body.right < first_gate.left
    assert body.bottom < max(g.top for g in gates) < body.top
    assert pad.height() >= 0.99 * body.height()


# RG stands between M2's drain bus and XRGM's top end, so a narrow XRGM leaves it no room: at
# w 9.05 um the drawing is refused, at 9.1 um it is drawn.
@pytest.mark.parametrize("w_um, refused", [(9.05, True), (9.1, False)])
def test_rgm_too_narrow_to_hold_rg_is_refused(tmp_path, w_um, refused):
    for folder in ("haven_sizer", "blocks", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    yaml = tmp_path / "blocks" / "lna" / "sizing.yaml"
    text = yaml.read_text()
    assert "rgm: {model: rppd, w_um: 20.0," in text
    yaml.write_text(text.replace("rgm: {model: rppd, w_um: 20.0,", f"rgm: {{model: rppd, w_um: {w_um},"))
    build = tmp_path / "build"
    for command in ("netlist", "layout"):
        result = subprocess.run([sys.executable, "-m", "haven_sizer.cli", "lna", command,
                                 "--build", str(build)], cwd=tmp_path, capture_output=True,
                                text=True, timeout=600)
        if command == "netlist":
            assert result.returncode == 0, result.stderr
    said = "RG does not fit between the drain bus and XRGM's top end" in result.stderr
    assert said == refused, result.stderr
    assert (result.returncode != 0) == refused
    assert (build / "gds" / "lna_core.gds").is_file() != refused


def run_klayout(script, **values):
    klayout = shutil.which("klayout")
    assert klayout is not None, "klayout is not on PATH"
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = [klayout, "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, env=env, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and "Traceback" not in result.stderr, result.stderr
    return dict(line.split(": ", 1) for line in result.stdout.splitlines() if line.startswith("pad "))


# A 10 um cap_cmim: its bottom plate's edge is 11.2 um, and one TopVia1 with its Metal5
# enclosure takes 1.42 um.
def test_mim_pad_column_between_its_bounds():
    found = run_klayout(ROOT / "tests" / "cases" / "layout" / "mim_pad.py", root=ROOT,
                        pads="none,11.2,11.205,1.42,1.415")
    assert found["pad none"] == "drawn 1.420 um, 1 TopVia1"
    assert found["pad 11.2"] == "drawn 11.200 um, 12 TopVia1"
    assert found["pad 11.205"].startswith("refused: XC: pad of 11.205 um is longer than the plate")
    assert found["pad 1.42"] == "drawn 1.420 um, 1 TopVia1"
    assert found["pad 1.415"].startswith("refused: no TopVia1 cut")


def test_label_off_its_metal_is_refused():
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("t")
    route.rect(cell, "Metal1", 0, 0, 1, 1)
    route.label(cell, "Metal1", "ON", 0.5, 0.5)
    with pytest.raises(route.RouteError, match="not on Metal1"):
        route.label(cell, "Metal1", "OFF", 1.5, 0.5)
    with pytest.raises(route.RouteError, match="not a port metal"):
        route.label(cell, "GatPoly", "G", 0.5, 0.5)


def test_cut_array_fits_cuts_or_fails():
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("t")
    # 0.16 cuts at 0.34 pitch: 0.50 um holds two, 0.49 um one
    assert route.cut_array(cell, "Cont", 0.16, 0.18, 0, 0, 0.50, 0.16) == 2
    assert route.cut_array(cell, "Cont", 0.16, 0.18, 0, 1, 0.49, 1.16) == 1
    with pytest.raises(route.RouteError, match="no Cont cut"):
        route.cut_array(cell, "Cont", 0.16, 0.18, 0, 2, 0.15, 2.16)


def test_strap_width_for_current():
    assert route.width_for(3.0) == pytest.approx(3.0)
    with pytest.raises(route.RouteError):
        route.width_for(0.0)
