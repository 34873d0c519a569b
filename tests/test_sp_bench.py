import math
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest
import skrf

from haven_sizer import netlist, ngspice, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "lna"
RF_CASES = ROOT / "tests" / "cases" / "rf"
FIGURES = ["s21_f0_db", "s11_band_db", "s12_band_db", "s22_band_db", "k_min", "delta_max"]
DB_CLOSE = 2e-3  # echo prints six digits
K_GRID = 0.01  # largest amount by which the bench's k_min may sit above the 10 MHz grid's
GRID = np.arange(10, 601) * 1e8  # the bench's grid, 1 to 60 GHz every 100 MHz

# ---- STAND-INS ----
# Shunt input and output, a transconductance and a feedback branch; two orders of every worst
# point, and the narrow dip of K at 58 GHz (DR-17).
RISING = dict(r_in=50, c_in=0.3e-12, gm=0.1, r_out=50, c_out=0.2e-12, r_fb=1, c_fb=2e-15)
FALLING = dict(r_in=50, l_in=0.3e-9, gm=0.1, r_out=50, l_out=0.5e-9, r_fb=2000, l_fb=20e-9)
DIP_HZ, DIP_Q, DIP_R = 58e9, 20, 300.0
DIP_L = DIP_Q * DIP_R / (2 * math.pi * DIP_HZ)
DIP = dict(r_in=50, gm=-0.2, r_out=50, r_fb=DIP_R, l_fb=DIP_L,
           c_fb=1 / ((2 * math.pi * DIP_HZ) ** 2 * DIP_L))


def limits():
    return spec.load(ROOT / "signoff" / "lna.limits.toml")


def two_port_network(freqs, case):
    omega = 2 * math.pi * np.asarray(freqs)
    z_fb = case["r_fb"] + 0j
    if case.get("l_fb"):
        z_fb = z_fb + 1j * omega * case["l_fb"]
    if case.get("c_fb"):
        z_fb = z_fb + 1 / (1j * omega * case["c_fb"])
    y_fb = 1 / z_fb
    y_in = 1 / case["r_in"] + y_fb
    y_out = 1 / case["r_out"] + y_fb
    y_in = y_in + (1j * omega * case["c_in"] if case.get("c_in") else 0)
    y_in = y_in + (1 / (1j * omega * case["l_in"]) if case.get("l_in") else 0)
    y_out = y_out + (1j * omega * case["c_out"] if case.get("c_out") else 0)
    y_out = y_out + (1 / (1j * omega * case["l_out"]) if case.get("l_out") else 0)
    y = np.zeros((len(omega), 2, 2), complex)
    y[:, 0, 0], y[:, 0, 1] = y_in, -y_fb
    y[:, 1, 0], y[:, 1, 1] = case["gm"] - y_fb, y_out
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), y=y, z0=50)


def write_two_port(path, case):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(RF_CASES)),
                             undefined=jinja2.StrictUndefined)
    values = dict(c_in=0, l_in=0, c_out=0, l_out=0, r_fb=0, l_fb=0, c_fb=0) | case
    path.write_text(env.get_template("two_port.spice.j2").render(**values))
    return path


# ---- RUNS ----

@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    build = tmp_path_factory.mktemp("lna")
    netlist.render_block(BLOCK, build)
    return build


def run_bench(bench, cell_file, run_dir, temp=27, wanted=FIGURES, replace=None):
    """The bench as signoff runs it: its title line swapped for the temperature, rail and cell."""
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = Path(bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    if replace:
        old, new = replace
        assert body.count(old) == 1
        body = body.replace(old, new)
    deck = run_dir / "run.sp"
    deck.write_text("\n".join(["* run", f".temp {temp}", ".param vdd = 1.2",
                               f".include {cell_file}", body, ""]))
    return ngspice.run_deck(deck, run_dir, wanted)


def run_case(rendered, tmp_path, case, **kwargs):
    cell = write_two_port(tmp_path / "two_port.spice", case)
    return run_bench(rendered / "benches" / "sp.sp", cell, tmp_path / "sp", **kwargs)


def band_max_db(network, row, column, band):
    inside = (network.f >= band[0] - 1) & (network.f <= band[1] + 1)
    return network.s_db[inside, row, column].max()


def expected_figures(network):
    sheet = limits()
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    f0 = np.flatnonzero(np.abs(network.f - sheet.frequency_hz("s21_f0")) < 1)[0]
    return {
        "s21_f0_db": network.s_db[f0, 1, 0],
        "s11_band_db": band_max_db(network, 0, 0, sheet.band_hz("s11_band")),
        "s12_band_db": band_max_db(network, 0, 1, sheet.band_hz("s12_band")),
        "s22_band_db": band_max_db(network, 1, 1, sheet.band_hz("s22_band")),
        "k_min": network.stability.min(),
        "delta_max": delta.max(),
    }


# ---- THE BENCH ----

def test_bench_sweeps_every_100_mhz_from_1_to_60_ghz(rendered):
    text = (rendered / "benches" / "sp.sp").read_text()
    assert re.findall(r"^sp .*$", text, re.MULTILINE) == ["sp lin 591 1e+09 6e+10"]
    assert len(GRID) == 591 and GRID[0] == 1e9 and GRID[-1] == 60e9


def test_bench_ports_are_the_specs_50_ohm(rendered):
    lines = (rendered / "benches" / "sp.sp").read_text().splitlines()
    assert lines[0].startswith("* ") and not lines[1].startswith("*")
    assert "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50" in lines
    assert "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50" in lines
    assert "XDUT rfin rfout vdd 0 lna" in lines
    assert "VDD vdd 0 {vdd}" in lines


def test_bench_and_check_run_the_same_lines(rendered):
    shared = netlist.environment(BLOCK / "benches").get_template("rf.jinja").module
    sheet = limits()
    bands = {"s11": sheet.band_hz("s11_band"), "s12": sheet.band_hz("s12_band"),
             "s22": sheet.band_hz("s22_band")}
    low, high = sheet.band_hz("rollet_k")
    bench = (rendered / "benches" / "sp.sp").read_text()
    check = (rendered / "hand" / "k_grid_check.sp").read_text()
    measures = str(shared.sp_figures(sheet.frequency_hz("s21_f0"), bands)).strip()
    for part in (shared.sp_ports("lna", 50.0), shared.sp_sweep(low, high, 100e6), measures):
        assert str(part).strip() in bench
        assert str(part).strip() in check

    # no line outside the shared macros prints a figure
    printed = [line for line in bench.splitlines() if line.startswith("echo")]
    assert len(printed) == len(FIGURES)
    assert all(line in measures.splitlines() for line in printed)


@pytest.mark.parametrize("case, edge", [(RISING, "high"), (FALLING, "low")])
def test_every_figure_matches_the_two_port_by_hand(rendered, tmp_path, case, edge):
    figures = run_case(rendered, tmp_path, case)
    network = two_port_network(GRID, case)
    expected = expected_figures(network)
    for name in FIGURES[:4]:
        assert figures[name] == pytest.approx(expected[name], abs=DB_CLOSE), name
    for name in FIGURES[4:]:
        assert figures[name] == pytest.approx(expected[name], rel=1e-4), name

    # each worst point lies on the edge named, so an edge dropped or a step past it shows
    sheet = limits()
    low, high = sheet.band_hz("s11_band")
    inner, outer = (high, high + 100e6) if edge == "high" else (low, low - 100e6)
    i, o = (np.flatnonzero(np.abs(GRID - f) < 1)[0] for f in (inner, outer))
    for name, (row, column) in (("s11_band_db", (0, 0)), ("s12_band_db", (0, 1)),
                                ("s22_band_db", (1, 1))):
        assert figures[name] == pytest.approx(network.s_db[i, row, column], abs=DB_CLOSE)
        assert network.s_db[o, row, column] > network.s_db[i, row, column] + 2 * DB_CLOSE
    # K and delta are worst at an end of the sweep: 60 GHz itself, or 1 GHz
    k = network.stability
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    end = len(GRID) - 1 if edge == "high" else 0
    assert k.argmin() == end and delta.argmax() == end
    assert figures["k_min"] == pytest.approx(k[end], rel=1e-4)
    assert figures["delta_max"] == pytest.approx(delta[end], rel=1e-4)


def test_a_two_port_without_a_reverse_path_fails_and_never_reads_as_stable(rendered, tmp_path):
    # S12 = 0, so K divides by zero
    case = dict(r_in=60, gm=0.1, r_out=70, r_fb=0)
    with pytest.raises(ngspice.NgspiceError, match="error line"):
        run_case(rendered, tmp_path, case)


def test_bench_on_a_missing_cell_fails(rendered, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        run_bench(rendered / "benches" / "sp.sp", tmp_path / "no_such.spice", tmp_path / "sp")


def test_bench_on_a_garbled_cell_fails(rendered, tmp_path):
    cell = write_two_port(tmp_path / "two_port.spice", RISING)
    cell.write_text(cell.read_text().replace("GM RFOUT VSS RFIN VSS", "GM RFOUT VSS RFIN nokit"))
    with pytest.raises(ngspice.NgspiceError):
        run_bench(rendered / "benches" / "sp.sp", cell, tmp_path / "sp")


# ---- K BETWEEN GRID POINTS (DR-10, DR-17) ----
# The stand-in always; the LNA's schematic as soon as its template is there.

@pytest.fixture(scope="module", params=["stand-in", "lna"])
def dut(request, rendered):
    if request.param == "stand-in":
        return [RF_CASES / "lna_standin.spice"]
    if not (BLOCK / "templates" / "lna.spice.j2").is_file():
        pytest.skip("the LNA's schematic template blocks/lna/templates/lna.spice.j2 is not there yet")
    return sorted((rendered / "netlists").glob("*.spice"))


def k_grid_close(bench, fine):
    return fine - 1e-6 <= bench <= fine + K_GRID


@pytest.mark.parametrize("bench, fine, inside", [(1.0099, 1.0, True), (1.0101, 1.0, False),
                                                 (0.9999, 1.0, False), (1.0, 1.0, True)])
def test_grid_limit_just_inside_and_just_past(bench, fine, inside):
    assert k_grid_close(bench, fine) is inside


def test_the_dip_stand_in_has_a_q_20_dip_at_58_ghz():
    fine = np.arange(100, 6001) * 1e7
    k = two_port_network(fine, DIP).stability
    assert fine[k.argmin()] == pytest.approx(DIP_HZ)
    assert k.min() < 0.9
    below = fine[k < 1]
    assert below.min() > 56.5e9 and below.max() < 59.5e9
    assert DIP_L * 2 * math.pi * DIP_HZ / DIP_R == pytest.approx(DIP_Q)


def test_a_log_sweep_misses_the_dip(rendered, tmp_path):
    figures = run_case(rendered, tmp_path, DIP, replace=("sp lin 591 1e+09 6e+10",
                                                         "sp dec 20 1e+09 6e+10"))
    assert figures["k_min"] > 1


def test_bench_reports_the_dip_at_58_ghz(rendered, tmp_path):
    figures = run_case(rendered, tmp_path, DIP)
    fine = np.arange(100, 6001) * 1e7
    true_min = two_port_network(fine, DIP).stability.min()
    assert figures["k_min"] < 1
    assert k_grid_close(figures["k_min"], true_min)


def check_deck(rendered, tmp_path, cell_files):
    context = sizing.load(BLOCK / "sizing.yaml")
    context["spec"] = limits()
    context["dut"] = [str(path) for path in cell_files]
    deck = tmp_path / "k_grid_check.sp"
    deck.write_text(netlist.environment(BLOCK / "hand").get_template("k_grid_check.sp.j2")
                    .render(**context))
    return ngspice.run_deck(deck, tmp_path / "k_grid_check",
                            FIGURES + [f"fine_{name}" for name in FIGURES])


def test_check_deck_finds_the_dip_on_both_grids(rendered, tmp_path):
    cell = write_two_port(tmp_path / "two_port.spice", DIP)
    figures = check_deck(rendered, tmp_path, [cell])
    assert figures["k_min"] < 1
    assert k_grid_close(figures["k_min"], figures["fine_k_min"])


def test_k_min_on_the_bench_grid_against_a_10_mhz_grid(rendered, tmp_path, dut):
    figures = check_deck(rendered, tmp_path, dut)
    assert k_grid_close(figures["k_min"], figures["fine_k_min"])
