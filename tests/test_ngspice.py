import pytest

from haven_sizer import ngspice


def test_figures_are_parsed():
    text = "noise line\nft_ghz = 101.9\n  ic_ma = -3\nnot = a = pair\n"
    assert ngspice.parse_figures(text) == {"ft_ghz": 101.9, "ic_ma": -3.0}


@pytest.mark.parametrize("line", ["x = abc", "x = nan", "x = inf"])
def test_garbled_value_fails(line):
    with pytest.raises(ngspice.NgspiceError, match="not a"):
        ngspice.parse_figures(line)


def test_printed_line_shaped_as_a_figure_but_no_number_fails(cases, tmp_path):
    # 'label = text' has the shape of a figure; a figure that is no number fails the run
    with pytest.raises(ngspice.NgspiceError, match="is not a number"):
        ngspice.run_deck(cases / "ngspice" / "prints_two.sp", tmp_path, ["i_ma"])


def test_missing_figure_fails(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("* one\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"i = 1\"\n.endc\n.end\n")
    assert ngspice.run_deck(deck, tmp_path, ["i"]) == {"i": 1.0}
    with pytest.raises(ngspice.NgspiceError, match="printed no j"):
        ngspice.run_deck(deck, tmp_path, ["i", "j"])


def test_ngspice_error_fails(cases, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_deck(cases / "ngspice" / "bad_element.sp", tmp_path, ["x"])


def test_error_inside_control_fails_though_the_figure_prints(cases, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r'RHS "nosuchvec\*2" invalid'):
        ngspice.run_deck(cases / "ngspice" / "error_then_figure.sp", tmp_path, ["x"])


def test_failed_meas_fails(cases, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"t_high .*failed!|t_high .*out of interval"):
        ngspice.run_deck(cases / "ngspice" / "failed_meas.sp", tmp_path, ["x"])


def test_nonzero_exit_fails(cases, tmp_path, monkeypatch):
    # a stand-in ngspice that prints a good figure and exits 3
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho 'i_ma = 1'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(ngspice.NgspiceError, match="exited 3"):
        ngspice.run_deck(cases / "ngspice" / "prints_two.sp", tmp_path / "run", ["i_ma"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="deck not found"):
        ngspice.run_deck(tmp_path / "none.sp", tmp_path, [])


def test_missing_ngspice_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run_deck(cases / "ngspice" / "prints_two.sp", tmp_path, [])


def test_missing_kit_fails(cases, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT"):
        ngspice.run_deck(cases / "ngspice" / "prints_two.sp", tmp_path, [])


def test_command_line_fails_on_a_deck_that_prints_nothing(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="printed no figure"):
        ngspice.main([str(deck), str(tmp_path / "run")])


def test_command_line_prints_the_figures(cases, tmp_path, capsys):
    deck = tmp_path / "one.sp"
    deck.write_text("* one\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"i = 2\"\n.endc\n.end\n")
    assert ngspice.main([str(deck), str(tmp_path / "run")]) == 0
    assert "i = 2" in capsys.readouterr().out


# ---- SINGULAR MATRIX CARRIED THROUGH BY STEPPING ----

STEPPED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node q.xdut.xqr.qnpn13g2#baseBI

Note: Dynamic gmin stepping completed
ic_ma = 1.5
"""
BEFORE = """Warning: singular matrix:  check node n.xdut.xrgm.nr1#i1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""
STEPPING_FAILED = """Warning: singular matrix:  check node x

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
"""
KIT_NOTES = """Warning: singular matrix:  check nodes q.xdut.xq1.qnpn13g2#baseBI and n.x#i1

Note: Starting dynamic gmin stepping


The temperature limiting function received NaN.
Please check your power dissipation and improve your heat sink Rth!
    This message will be shown only once.

Note: Dynamic gmin stepping completed
"""
FIGURE_BETWEEN = """Warning: singular matrix:  check node x

Note: Starting dynamic gmin stepping
ic_ma = 1.5
Note: Dynamic gmin stepping completed
"""
NO_STEPPING = """Warning: singular matrix:  check node x
ic_ma = 1.5
Note: Dynamic gmin stepping completed
"""
# inside a stepping, the rppd model's notes round the warning (the supply bench at slow_lowr,
# 85 C, with the layout budget and XCDL as cap_rfcmim)
MODEL_NOTES_INSIDE = """Note: Starting dynamic gmin stepping
OSDI(debug) n.xdut.xrsup.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
Warning: singular matrix:  check nodes xdut.xbias.nd2 and xdut.xbias.pg

OSDI(debug) n.xdut.xbias.xrvc.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
Note: Dynamic gmin stepping completed
"""
MODEL_NOTES_NO_STEPPING = """OSDI(debug) n.x.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
Warning: singular matrix:  check node x
OSDI(debug) n.x.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
Note: Dynamic gmin stepping completed
"""
MODEL_NOTES_AFTER_A_STEPPING = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Warning: singular matrix:  check node x
OSDI(debug) n.x.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
Note: Dynamic gmin stepping completed
"""
MODEL_NOTES_INSIDE_FAILED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node x
OSDI(debug) n.x.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
Warning: Dynamic gmin stepping failed
"""


def test_singular_matrix_is_an_error_by_default():
    assert len(ngspice.error_lines(STEPPED)) == 1


@pytest.mark.parametrize("text", [STEPPED, BEFORE, KIT_NOTES, MODEL_NOTES_INSIDE])
def test_singular_matrix_that_stepping_completes_is_recovered(text):
    assert ngspice.error_lines(text, recovered=True) == []


@pytest.mark.parametrize("text", [STEPPING_FAILED, NO_STEPPING, FIGURE_BETWEEN,
                                  MODEL_NOTES_NO_STEPPING, MODEL_NOTES_AFTER_A_STEPPING,
                                  MODEL_NOTES_INSIDE_FAILED,
                                  "Warning: singular matrix:  check node x\n"])
def test_singular_matrix_without_a_completed_stepping_stays_an_error(text):
    assert ngspice.error_lines(text, recovered=True)[0].startswith("Warning: singular matrix")


def test_recovered_keeps_every_other_error():
    text = STEPPED + "Error: The operating point could not be simulated successfully.\n"
    assert ngspice.error_lines(text, recovered=True) == [text.splitlines()[-1]]
