import pytest

from haven_sizer.layout.spice_reader import SpiceError, number, read_subckt


def path(cases):
    return cases / "spice" / "cells.spice"


def test_good_subckt_with_continuation(cases):
    ports, instances = read_subckt(path(cases), "good")
    assert ports == ["A", "B", "VSS"]
    m1, r1 = instances
    assert m1.nets == {"D": "A", "G": "B", "S": "VSS", "B": "VSS"}
    assert m1.param_um("w") == pytest.approx(48.0)
    assert m1.param_int("ng") == 24
    assert r1.model == "rppd" and r1.nets["1"] == "A"


@pytest.mark.parametrize("name, words", [
    ("wrong_count", "takes 4 nets"),
    ("unknown_model", "not one the layout engine draws"),
    ("stray_line", "not an instance"),
    ("no_end", "no .ends"),
    ("absent", "no .subckt absent"),
])
def test_bad_subckt_fails(cases, name, words):
    with pytest.raises(SpiceError, match=words):
        read_subckt(path(cases), name)


def test_missing_file_fails(cases):
    with pytest.raises(SpiceError, match="not found"):
        read_subckt(cases / "spice" / "none.spice", "good")


@pytest.mark.parametrize("text, value", [("48u", 48e-6), ("0.13u", 0.13e-6), ("24", 24.0),
                                         ("1meg", 1e6), ("2.5k", 2500.0), ("1e-3", 1e-3)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["u", "4x", "", "1.2.3u"])
def test_garbled_number_fails(text):
    with pytest.raises(SpiceError):
        number(text)


def test_fractional_count_fails(cases, tmp_path):
    deck = tmp_path / "frac.spice"
    deck.write_text(".subckt f A VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=1u ng=2.5\n.ends f\n")
    _, (m1,) = read_subckt(deck, "f")
    with pytest.raises(SpiceError, match="not a whole number"):
        m1.param_int("ng")
