import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from haven_sizer import corners, netlist, ngspice, sparams, spec

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "lna"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
STAND_IN = ROOT / "tests" / "cases" / "rf" / "lna_standin.spice"
DB_CLOSE, DEG_CLOSE = 0.1, 2.0  # sp against the two AC runs
FIGURE_REL = 0.01  # k_min and delta_max against skrf
PROOF_HZ = (1e9, 20.6e9, 60e9)
FIGURES = ["s21_f0_db", "s11_band_db", "s12_band_db", "s22_band_db", "k_min", "delta_max"]


def limits():
    return spec.load(LIMITS)


def within(db, deg):
    return db <= DB_CLOSE and deg <= DEG_CLOSE


# ---- THE TWO-PORT UNDER TEST ----
# The stand-in always; the LNA's schematic as soon as its template is there.

@pytest.fixture(scope="module", params=["stand-in", "lna"])
def dut(request, tmp_path_factory):
    if request.param == "stand-in":
        return [STAND_IN]
    if not (BLOCK / "templates" / "lna.spice.j2").is_file():
        pytest.skip("the LNA's schematic template blocks/lna/templates/lna.spice.j2 is not there yet")
    build = tmp_path_factory.mktemp("lna")
    netlist.render_block(BLOCK, build)
    return sorted((build / "netlists").glob("*.spice"))


@pytest.fixture(scope="module")
def proof(dut, tmp_path_factory):
    sheet = limits()
    folder = tmp_path_factory.mktemp("proof")
    header = corners.header(sheet, "typ", temp=27)
    sweep = sparams.sweep_of(sheet)
    by_sp = sparams.run_sp(dut, header, folder / "sp", sweep)
    by_ac = sparams.run_ac(dut, header, folder / "ac", sweep)

    # the bench as signoff runs it, at typ and 27 C
    build = folder / "build"
    netlist.render_block(BLOCK, build)
    body = "\n".join((build / "benches" / "sp.sp").read_text().splitlines()[1:])
    deck = folder / "bench" / "run.sp"
    deck.parent.mkdir()
    deck.write_text("\n".join(["* run", *header, *(f".include {path}" for path in dut), body, ""]))
    figures = ngspice.run_deck(deck, deck.parent, FIGURES)
    return by_sp, by_ac, figures


@pytest.mark.parametrize("f_hz", PROOF_HZ)
def test_sp_matches_two_ac_runs(proof, f_hz):
    by_sp, by_ac, _ = proof
    db, deg, worst_db, worst_deg = sparams.distance(by_sp, by_ac, f_hz)
    assert db <= DB_CLOSE, f"{worst_db} off by {db:.3g} dB at {f_hz:g} Hz"
    assert deg <= DEG_CLOSE, f"{worst_deg} off by {deg:.3g} degrees at {f_hz:g} Hz"


def test_both_runs_use_the_bench_grid(proof):
    by_sp, by_ac, _ = proof
    for network in (by_sp, by_ac):
        assert len(network.f) == 591
        assert network.f[0] == 1e9 and network.f[-1] == 60e9
        assert np.allclose(np.diff(network.f), 100e6, rtol=0, atol=1)


def test_bench_figures_match_the_ac_runs_through_skrf(proof):
    _, by_ac, figures = proof
    sheet = limits()
    f0 = sparams.index_at(by_ac, sheet.frequency_hz("s21_f0"))
    k, delta = sparams.rollet(by_ac)

    def band_max(row, column, name):
        low, high = sheet.band_hz(name)
        inside = (by_ac.f >= low - 1) & (by_ac.f <= high + 1)
        return by_ac.s_db[inside, row, column].max()

    assert figures["s21_f0_db"] == pytest.approx(by_ac.s_db[f0, 1, 0], abs=DB_CLOSE)
    assert figures["s11_band_db"] == pytest.approx(band_max(0, 0, "s11_band"), abs=DB_CLOSE)
    assert figures["s12_band_db"] == pytest.approx(band_max(0, 1, "s12_band"), abs=DB_CLOSE)
    assert figures["s22_band_db"] == pytest.approx(band_max(1, 1, "s22_band"), abs=DB_CLOSE)
    assert figures["k_min"] == pytest.approx(k.min(), rel=FIGURE_REL)
    assert figures["delta_max"] == pytest.approx(delta.max(), rel=FIGURE_REL)


# ---- LIMITS AND THE COMPARISON ----

def network(s, freqs=(1e9, 2e9)):
    s = np.broadcast_to(np.asarray(s, complex), (len(freqs), 2, 2)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(list(freqs), unit="hz"), s=s, z0=50)


@pytest.mark.parametrize("db, deg, inside", [(0.099, 0, True), (0.101, 0, False),
                                             (0, 1.99, True), (0, 2.01, False),
                                             (-0.101, 0, False), (0, -2.01, False)])
def test_distance_just_inside_and_just_past(db, deg, inside):
    base = np.array([[0.3 + 0.1j, 0.02j], [2.5 - 1j, -0.2 + 0.05j]])
    moved = base.copy()
    moved[1, 0] *= 10 ** (db / 20) * np.exp(1j * math.radians(deg))
    found_db, found_deg, worst_db, worst_deg = sparams.distance(network(base), network(moved), 2e9)
    assert within(found_db, found_deg) is inside
    assert found_db == pytest.approx(abs(db), abs=1e-9)
    assert found_deg == pytest.approx(abs(deg), abs=1e-9)
    if db:
        assert worst_db == "S_2_1"


def test_distance_off_the_grid_fails():
    with pytest.raises(ValueError, match="not a point of the grid"):
        sparams.distance(network(np.eye(2)), network(np.eye(2)), 1.5e9)


def test_rollet_k_and_delta_by_hand():
    # delta = 0.5 * 0.3j - 0.1 * 2 = -0.2 + 0.15j, |delta| = 0.25
    # K = (1 - 0.25 - 0.09 + 0.0625) / (2 * 0.2) = 1.80625
    k, delta = sparams.rollet(network([[0.5, 0.1], [2.0, 0.3j]]))
    assert k == pytest.approx([1.80625, 1.80625])
    assert delta == pytest.approx([0.25, 0.25])


# ---- S FROM TWO AC RUNS ----

def write_table(path, freqs, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    rows = [" ".join(names)]
    for i, f in enumerate(freqs):
        values = [f] + [part for vector in vectors.values()
                        for part in (vector[i].real, vector[i].imag)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def synthetic_runs(tmp_path, s, z0=50.0):
    """Port voltages and currents of two runs of a known S, with terminations off z0, so the
    waves of each run hold both incident parts."""
    freqs = [1e9, 2e9, 3e9]
    incident = np.array([[1.0, 0.2 - 0.1j], [0.05j, 0.8]])  # columns: forward, reverse
    reflected = np.asarray(s) @ incident
    paths = []
    for column, tag in enumerate(("forward", "reverse")):
        a, b = incident[:, column], reflected[:, column]
        volts = math.sqrt(z0) * (a + b)
        amps = (a - b) / math.sqrt(z0)
        vectors = {"v(rfin)": [volts[0]] * 3, "v(rfout)": [volts[1]] * 3,
                   "i(VI1)": [amps[0]] * 3, "i(VI2)": [amps[1]] * 3}
        paths.append(write_table(tmp_path / f"{tag}.txt", freqs,
                                 {k: np.asarray(v) for k, v in vectors.items()}))
    return paths


def test_two_ac_runs_give_back_a_known_s_with_unequal_s12_and_s21(tmp_path):
    s = np.array([[0.3 + 0.2j, 0.01 - 0.02j], [-2.0 + 1.5j, 0.1 - 0.4j]])
    found = sparams.network_from_ac(*synthetic_runs(tmp_path, s))
    for i in range(3):
        assert np.allclose(found.s[i], s, atol=1e-9)


def test_the_order_of_the_runs_does_not_matter_and_the_ports_do(tmp_path):
    s = np.array([[0.3 + 0.2j, 0.01 - 0.02j], [-2.0 + 1.5j, 0.1 - 0.4j]])
    forward, reverse = synthetic_runs(tmp_path, s)
    assert np.allclose(sparams.network_from_ac(reverse, forward).s[0], s, atol=1e-9)

    # rfin and rfout read the other way round: S11 with S22, S12 with S21
    for path in (forward, reverse):
        text = path.read_text()
        text = text.replace("v(rfin)", "v(swap)").replace("v(rfout)", "v(rfin)")
        text = text.replace("v(swap)", "v(rfout)").replace("i(VI1)", "i(swap)")
        path.write_text(text.replace("i(VI2)", "i(VI1)").replace("i(swap)", "i(VI2)"))
    swapped = sparams.network_from_ac(forward, reverse).s[0]
    assert np.allclose(swapped, s[::-1, ::-1], atol=1e-9)
    assert not np.allclose(swapped, s, atol=1e-3)


# ---- DATA FILES THAT MUST FAIL ----

def good_sp_table(tmp_path):
    freqs = [1e9, 2e9]
    return write_table(tmp_path / "sp.txt", freqs,
                       {name: np.array([0.1 + 0.1j, 0.2]) for name in sparams.S_NAMES.values()})


def test_a_good_sp_table_reads(tmp_path):
    found = sparams.network_from_sp(good_sp_table(tmp_path))
    assert found.s[1, 1, 0] == pytest.approx(0.2)


@pytest.mark.parametrize("fault, message", [
    (lambda text: None, "not written"),
    (lambda text: text.splitlines()[0] + "\n", "no data rows"),
    (lambda text: text.replace("2.000000000000e-01", "garbled", 1), "no number"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "columns"),
    (lambda text: text.replace("S_2_1", "S_9_9"), "no vector S_2_1"),
    (lambda text: text.replace("2.000000000000e+09", "1.000000000000e+09", 1), "do not rise"),
    (lambda text: text.replace("1.000000000000e-01", "nan", 1), "not finite"),
    (lambda text: text.replace("frequency", "time", 1), "not frequency"),
])
def test_a_faulty_sp_table_fails(tmp_path, fault, message):
    path = good_sp_table(tmp_path)
    text = fault(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(ngspice.NgspiceError, match=message):
        sparams.network_from_sp(path)


def test_two_runs_on_different_grids_fail(tmp_path):
    forward, reverse = synthetic_runs(tmp_path, np.eye(2) * 0.1)
    reverse.write_text(reverse.read_text().replace("3.000000000000e+09", "4.000000000000e+09"))
    with pytest.raises(ngspice.NgspiceError, match="frequencies differ"):
        sparams.network_from_ac(forward, reverse)


# ---- TOUCHSTONE ----

def test_touchstone_writes_every_corner_at_its_own_temperature_and_rail(tmp_path):
    sheet = limits()
    written = sparams.touchstone(LIMITS, tmp_path, [STAND_IN])
    assert [path.name for path in written] == [f"lna_{name}.s2p" for name in sheet.corners]
    for name, corner in sheet.corners.items():
        deck = (tmp_path / name / "sp_data.sp").read_text().splitlines()
        for line in corners.lib_lines(sheet, name):
            assert line in deck
        assert f".temp {corner['temp']:g}" in deck
        assert f".param vdd = {corner['vdd']:g}" in deck
    typ = skrf.Network(str(tmp_path / "lna_typ.s2p"))
    again = sparams.run_sp([STAND_IN], corners.header(sheet, "typ"), tmp_path / "again",
                           sparams.sweep_of(sheet))
    assert len(typ.f) == 591
    assert np.allclose(typ.s, again.s, rtol=1e-6, atol=1e-9)


def test_touchstone_fails_on_a_failed_run_and_leaves_no_old_file(tmp_path):
    cell = tmp_path / "garbled.spice"
    cell.write_text(STAND_IN.read_text().replace("GQ col VSS base VSS", "GQ col VSS base nokit"))
    out = tmp_path / "touchstone"
    out.mkdir()
    (out / "lna_typ.s2p").write_text("old\n")
    with pytest.raises(SystemExit, match="touchstone: "):
        sparams.main([str(LIMITS), str(out), str(cell)])
    assert not (out / "lna_typ.s2p").exists()


def test_touchstone_without_a_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="netlist not found"):
        sparams.main([str(LIMITS), str(tmp_path), str(STAND_IN), str(tmp_path / "no_such.spice")])
    with pytest.raises(SystemExit, match="usage"):
        sparams.main([str(LIMITS), str(tmp_path)])
