import pytest
from conftest import ROOT, block_script

from haven_sizer import block, runner

study = block_script("blocks/lna/studies/alter_passive.py")


def circuit(members, lines=("bench title", "XDUT in out vdd 0 lna", ".end")):
    params = {index: {"cex_w_um": 6.0 + index, "c2_w_um": 4.0, "cin_w_um": 12.0,
                      "ld_d_um": 46.13}
              for index in members}
    return runner.Circuit("sp", members, list(lines), ["sp lin 3 19e9 22e9 ", 'echo "a = 1"'],
                          params)


# ---- CANDIDATES ----

def test_candidates_move_the_capacitors_only():
    lna = block.load(ROOT, "lna")
    base = runner.tunables(lna, lna.sizing())
    found = study.candidates(lna)
    assert len(found) == study.COUNT
    for candidate in found:
        assert {key for key in candidate if candidate[key] != base[key]} <= set(study.PASSIVE)
    assert any(candidate != base for candidate in found)


# ---- ALTER SCRIPT ----

def test_first_candidate_resets_the_later_ones_alter_only():
    lines = study.alter_script(circuit([3, 5]))
    first = lines[:lines.index(f'echo "{runner._MARK} end 3 sp"')]
    second = lines[len(first):]
    assert "reset" in first and "reset" not in second
    assert "alterparam cex_w_um = 9.0" in first
    assert "alter c.xdut.xcex.c1 w = 11.0 l = 11.0" in second
    assert not any(line.startswith("alterparam") for line in second)


def test_unequal_values_reach_their_own_candidates():
    # both orders: each later member carries its own capacitor, not its neighbour's
    for members in ([1, 2], [2, 1]):
        lines = study.alter_script(circuit(members))
        later = members[1]
        assert f"alter c.xdut.xcex.c1 w = {6.0 + later!r} l = {6.0 + later!r}" in lines


def test_bench_without_the_top_cell_fails():
    with pytest.raises(study.StudyError, match="no instance of lna"):
        study.alter_script(circuit([1, 2], lines=("title", "XDUT a b 0 other", ".end")))


def test_dut_path_is_lower_case():
    assert study.dut_path(["t", "XAmp a b c d lna"]) == "xamp"
