"""The specification reader: figures come from the locked table's words; bad files fail."""

import pytest

from haven_sizer import spec


def test_locked_table_gives_f0_port_and_band(root):
    table = spec.load(root / "signoff" / "lna.limits.toml")
    assert table.frequency_hz("s21_f0") == pytest.approx(20.6e9)
    assert table.port_ohm("s21_f0") == 50.0
    assert table.band_hz("s11_band") == (pytest.approx(19e9), pytest.approx(22e9))
    assert table.limit("s21_f0", "min") == 8
    assert table.limit("idd", "max") == 10
    assert table.temperatures_c("nf_f0") == [0, 27, 85]


def test_missing_file_fails(cases):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(cases / "spec" / "no_such.limits.toml")


def test_garbled_file_fails(cases):
    with pytest.raises(spec.SpecError, match=r"garbled\.limits\.toml: not valid TOML"):
        spec.load(cases / "spec" / "garbled.limits.toml")


def test_row_without_frequency_fails(cases):
    table = spec.load(cases / "spec" / "no_frequency.limits.toml")
    with pytest.raises(spec.SpecError, match="row s21_f0: does not name one frequency"):
        table.frequency_hz("s21_f0")


def test_row_with_two_frequencies_fails(cases):
    table = spec.load(cases / "spec" / "two_frequencies.limits.toml")
    with pytest.raises(spec.SpecError, match="does not name one frequency"):
        table.frequency_hz("s21_f0")


def test_missing_row_and_limit_fail(root):
    table = spec.load(root / "signoff" / "lna.limits.toml")
    with pytest.raises(spec.SpecError, match="row nosuch: no such row"):
        table.row("nosuch")
    with pytest.raises(spec.SpecError, match="has no numeric max"):
        table.limit("s21_f0", "max")
