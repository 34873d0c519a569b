import operator
import re

import pytest

from haven_sizer import netlist, sizing

from conftest import ROOT


def test_um_prints_without_float_noise():
    assert netlist.um(48.0) == "48"
    assert netlist.um(0.13) == "0.13"
    assert netlist.um(0.1 + 0.2) == "0.3"


@pytest.mark.parametrize("name", ["add", "sub", "mul", "truediv"])
def test_parameter_expressions_in_either_order(name):
    # x = 5 against 2: each order of - and / gives its own text and value
    function = getattr(operator, name)
    x = netlist.Expression("x", 5.0)
    for left, right, expected in ((x, 2.0, function(5.0, 2.0)), (2.0, x, function(2.0, 5.0))):
        found = function(left, right)
        assert found.value == pytest.approx(expected, rel=1e-15)
        assert eval(str(found)[1:-1], {"__builtins__": {}}, {"x": 5.0}) == \
            pytest.approx(expected, rel=1e-15)


def render_core(root, tmp_path, data):
    env = netlist.environment(root / "blocks" / "lna" / "templates")
    return env.get_template("lna_core.spice.j2").render(**data)


def test_core_instances_follow_the_sizing(root, tmp_path):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    text = render_core(root, tmp_path, data)
    q1 = data["devices"]["q1"]
    m2 = data["devices"]["m2"]
    assert re.search(rf"^XQ1 COL BASE EMIT VSS npn13G2 Nx={q1['nx']} ", text, re.M)
    assert re.search(rf"^XM2 DRAIN GATE COL VSS sg13_lv_nmos w={netlist.um(m2['w_um'])}u "
                     rf"l={netlist.um(m2['l_um'])}u ng={m2['ng']}$", text, re.M)
    rg, cg, rgm = data["devices"]["rg"], data["devices"]["cg"], data["devices"]["rgm"]
    assert re.search(rf"^XRG VCAS GDEC VSS rppd w={netlist.um(rg['w_um'])}u l={netlist.um(rg['l_um'])}u$",
                     text, re.M)
    assert re.search(rf"^XCG GDEC VSS VSS cap_rfcmim w={netlist.um(cg['w_um'])}u "
                     rf"l={netlist.um(cg['l_um'])}u wfeed={netlist.um(cg['wfeed_um'])}u$",
                     text, re.M)
    assert re.search(rf"^XRGM GDEC GATE VSS rppd w={netlist.um(rgm['w_um'])}u "
                     rf"l={netlist.um(rgm['l_um'])}u$", text, re.M)
    assert ".subckt lna_core BASE EMIT DRAIN VCAS VSS" in text


def nets_of(text):
    """Instance name -> its nodes, for the instance lines of a rendered subcircuit."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *rest = line.split()
            found[name] = [word for word in rest if "=" not in word][:-1]
    return found


# M2's gate loop in order: CG's plate, XRGM, M2's gate. RG feeds the plate's side, so it stays
# outside the loop, and nothing but XRGM and M2 is on GATE.
def test_xrgm_sits_between_cg_plate_and_m2_gate(root, tmp_path):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    nets = nets_of(render_core(root, tmp_path, data))
    assert nets["XCG"] == ["GDEC", "VSS", "VSS"]
    assert nets["XRGM"] == ["GDEC", "GATE", "VSS"]
    assert nets["XRG"] == ["VCAS", "GDEC", "VSS"]
    assert nets["XM2"][1] == "GATE"
    on_gate = sorted(name for name, nodes in nets.items() if "GATE" in nodes)
    assert on_gate == ["XM2", "XRGM"]


# ---- MIM MODELS ----
# The MIMs that carry the RF current of the drain tank and of M2's gate are the kit's RF model
# (DR-28); the RF path's series capacitors and the decoupling that carries little of it are not
# (docs/lna_rf_capacitors.md).
RF_MIMS = {"lna": ["XCDL"], "lna_core": ["XCG"], "lna_bias": []}
PLAIN_MIMS = {"lna": ["XC2", "XCEX", "XCIN", "XCSUP"], "lna_core": [],
              "lna_bias": ["XCF", "XCVC", "XCX"]}


def mim_lines(text):
    """Instance -> its words, for every MIM of a rendered cell."""
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("X") and re.search(r" cap_(rf)?cmim ", line)}


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rendered")
    netlist.render_block(ROOT / "blocks" / "lna", folder)
    return {cell: (folder / "netlists" / f"{cell}.spice").read_text() for cell in RF_MIMS}


@pytest.mark.parametrize("cell", sorted(RF_MIMS))
def test_mims_render_with_the_model_meant(root, rendered, cell):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    found = mim_lines(rendered[cell])
    assert sorted(found) == sorted(RF_MIMS[cell] + PLAIN_MIMS[cell])
    for name in RF_MIMS[cell]:
        device = data["devices"][name[1:].lower()]
        words = found[name]
        assert words[3:] == ["VSS", "cap_rfcmim", f"w={netlist.um(device['w_um'])}u",
                             f"l={netlist.um(device['l_um'])}u",
                             f"wfeed={netlist.um(device['wfeed_um'])}u"], words
    for name in PLAIN_MIMS[cell]:
        assert found[name][3] == "cap_cmim" and len(found[name]) == 6, found[name]


def test_xcdl_as_cap_cmim_renders_its_former_line(root):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    cdl = data["devices"]["cdl"]
    data["devices"]["cdl"] = {"model": "cap_cmim", "w_um": cdl["w_um"], "l_um": cdl["l_um"]}
    env = netlist.environment(root / "blocks" / "lna" / "templates")
    text = env.from_string('{% from "lna_network.jinja" import network %}{{ network(d) }}'
                           ).render(d=data["devices"])
    assert mim_lines(text)["XCDL"] == ["XCDL", "VDL", "VSS", "cap_cmim", "w=36.5u", "l=36.5u"]


def test_a_mim_of_another_model_is_refused(root):
    env = netlist.environment(root / "blocks" / "lna" / "templates")
    template = env.from_string('{% from "capacitors.jinja" import mim %}'
                               '{{ mim("XC", "A", "VSS", device) }}')
    with pytest.raises(netlist.RenderError, match="XC: rppd is not a MIM capacitor of the kit"):
        template.render(device={"model": "rppd", "w_um": 1.0, "l_um": 1.0})
    assert template.render(device={"model": "cap_rfcmim", "w_um": 10.0, "l_um": 12.0,
                                   "wfeed_um": 3.0}) == \
        "XC A VSS VSS cap_rfcmim w=10u l=12u wfeed=3u"


def test_changed_rgm_sizing_changes_its_line(root, tmp_path):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    data["devices"]["rgm"].update(w_um=40.0, l_um=0.5)
    text = render_core(root, tmp_path, data)
    assert re.search(r"^XRGM GDEC GATE VSS rppd w=40u l=0.5u$", text, re.M)


def test_changed_sizing_changes_the_lines(root, tmp_path):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    data["devices"]["q1"]["nx"] = 7
    data["devices"]["m2"]["w_um"] = 30.0
    data["devices"]["m2"]["ng"] = 15
    text = render_core(root, tmp_path, data)
    assert "Nx=7 " in text
    assert "w=30u l=0.13u ng=15" in text


def test_render_block_writes_cells_benches_and_hand_decks(root, tmp_path):
    written = netlist.render_block(root / "blocks" / "lna", tmp_path)
    names = {p.relative_to(tmp_path).as_posix() for p in written}
    assert "netlists/lna_core.spice" in names
    assert "benches/core.sp" in names
    assert "hand/q1_op.sp" in names
    first = (tmp_path / "netlists" / "lna_core.spice").read_text().splitlines()[0]
    assert first.startswith("* lna_core: generated by haven_sizer.netlist")


def test_render_block_makes_a_build_folder_that_does_not_exist(root, tmp_path):
    build = tmp_path / "a" / "b"
    netlist.render_block(root / "blocks" / "lna", build)
    assert (build / "netlists" / "lna_core.spice").is_file()
    assert (build / "benches" / "core.sp").is_file()


def test_lna_inductors_carry_the_sizing(root, tmp_path):
    netlist.render_block(root / "blocks" / "lna", tmp_path)
    text = (tmp_path / "netlists" / "lna.spice").read_text()
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    for name, inductor in data["inductors"].items():
        body = re.search(rf"^\.subckt lna_{name} LA LB SUB\n(.*?)^\.ends lna_{name}$", text,
                         re.M | re.S).group(1)
        line = re.fullmatch(r"X1 LA LB SUB inductor2 w=(\S+)u s=(\S+)u d=(\S+)u nr_r=(\d+)\n",
                            body)
        assert line, body
        assert [float(item) for item in line.groups()[:3]] == \
            [inductor["w_um"], inductor["s_um"], inductor["d_um"]]
        assert int(line.group(4)) == inductor["nr_r"]
    assert re.search(r"^XBIAS VDD VSS BASE VCAS lna_bias$", text, re.M)
    assert ".subckt lna RFIN RFOUT VDD VSS" in text


def test_render_block_writes_the_spiral_model_beside_the_cells(root, tmp_path):
    written = netlist.render_block(root / "blocks" / "lna", tmp_path)
    model = tmp_path / "netlists" / "spiral_model.spice"
    assert model in written
    text = model.read_text()
    assert text.splitlines()[0].startswith("* spiral_model: generated by haven_sizer.netlist")
    assert re.search(r"^\.subckt inductor2 LA LB SUB w=2u s=2u d=7.65u nr_r=3 oxide=1 "
                     r"rscale=1 lscale=1 f0=2.06e\+10$", text, re.M)


def test_hand_decks_carry_each_spiral_as_l_and_r(root, tmp_path):
    netlist.render_block(root / "blocks" / "lna", tmp_path)
    text = (tmp_path / "hand" / "zin_device.sp").read_text()
    assert "inductor2" not in text
    body = re.search(r"^\.subckt lna_ls LA LB SUB\n(.*?)^\.ends lna_ls$", text,
                     re.M | re.S).group(1)
    assert re.search(r"^L1 LA N1 \S+$", body, re.M) and re.search(r"^R1 N1 LB \S+$", body, re.M)
