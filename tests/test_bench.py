import pytest

from haven_sizer import bench, spec

DECK = "* a bench\nXDUT a b vdd 0 lna\n.control\nop\n.endc\n.end\n"


@pytest.fixture
def table(root):
    return spec.load(root / "signoff" / "lna.limits.toml")


def test_header_goes_after_the_title(table, tmp_path):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(".subckt lna a b vdd vss\n.ends lna\n")
    text = bench.standalone(DECK, table, "worst", [netlist], temp=85)
    lines = text.splitlines()
    assert lines[0] == "* a bench"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerHBT.lib hbt_wcs" in lines
    assert ".temp 85" in lines and ".param vdd = 1.14" in lines
    assert lines.index(f".include {netlist.resolve()}") < lines.index("XDUT a b vdd 0 lna")


@pytest.mark.parametrize("deck, words", [
    ("XDUT a b vdd 0 lna\n.end\n", "title line"),
    ("* a bench\nXDUT a b vdd 0 lna\n", "no .end"),
    ("", "title line"),
])
def test_garbled_deck_fails(table, tmp_path, deck, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.standalone(deck, table, "typ", [])


def test_missing_netlist_fails(table, tmp_path):
    with pytest.raises(bench.BenchError, match="netlist not found"):
        bench.standalone(DECK, table, "typ", [tmp_path / "none.spice"])


def test_extra_lines_follow_the_includes(table, tmp_path):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(".subckt lna a b vdd vss\n.ends lna\n")
    lines = bench.standalone(DECK, table, "typ", [netlist], extra=[".nodeset v(a)=1"]).splitlines()
    assert lines.index(".nodeset v(a)=1") == lines.index(f".include {netlist.resolve()}") + 1
