import math
from pathlib import Path

import pytest

from haven_sizer import equations, netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "lna"
SERIES_50 = ROOT / "tests" / "cases" / "rf" / "series_50.spice"
NF_CLOSE = 0.05  # dB, the bench against F = 1 + (R/Rs)(T/290) (DR-4)
SOURCE_CLOSE = 0.01  # K
FIGURES = ["nf_f0_db", "source_k"]


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    build = tmp_path_factory.mktemp("lna")
    netlist.render_block(BLOCK, build)
    return build


def shared():
    return netlist.environment(BLOCK / "benches").get_template("rf.jinja").module


def run_bench(bench, cell_file, run_dir, temp, options=(), replace=None):
    """The bench as signoff runs it: its title line swapped for the temperature, rail and cell."""
    run_dir.mkdir(parents=True, exist_ok=True)
    body = "\n".join(Path(bench).read_text().splitlines()[1:])
    for old, new in replace or []:
        assert body.count(old) == 1
        body = body.replace(old, new)
    deck = run_dir / "run.sp"
    deck.write_text("\n".join(["* run", f".temp {temp}", *options, ".param vdd = 1.2",
                               f".include {cell_file}", body, ""]))
    return ngspice.run_deck(deck, run_dir, FIGURES)


def hand_nf_db(temp_c):
    return 10 * math.log10(equations.noise_factor_resistor(50.0, 50.0, equations.kelvin(temp_c)))


def nf_close(figure, hand):
    return abs(figure - hand) <= NF_CLOSE


# ---- THE BENCH ----

def test_bench_holds_a_50_ohm_source_and_a_noiseless_load(rendered):
    lines = (rendered / "benches" / "noise.sp").read_text().splitlines()
    assert lines[0].startswith("* ") and not lines[1].startswith("*")
    assert "RSRC src rfin 50" in lines
    assert "RLOAD rfout 0 50 noisy=0" in lines
    assert "noise v(rfout) VSRC lin 1 2.06e+10 2.06e+10 1" in lines


def test_bench_runs_the_shared_macros(rendered):
    bench = (rendered / "benches" / "noise.sp").read_text()
    macros = shared()
    parts = (macros.noise_ports("lna", 50.0), macros.source_at_t0(),
             macros.noise_figure("nf_f0_db", 20.6e9, 50.0))
    for part in parts:
        assert str(part).strip() in bench
    printed = [line for line in bench.splitlines() if line.startswith("echo")]
    assert printed == [f'echo "{name} = $&{name}"' for name in FIGURES]


@pytest.mark.parametrize("figure, inside", [(2.88 + 0.049, True), (2.88 + 0.051, False),
                                            (2.88 - 0.049, True), (2.88 - 0.051, False)])
def test_nf_limit_just_inside_and_just_past(figure, inside):
    assert nf_close(figure, 2.88) is inside


# ---- RESISTOR ONLY, SOURCE AT 290 K (DR-4) ----

@pytest.mark.parametrize("temp_c, hand", [(0, 2.88), (27, 3.09), (85, 3.49)])
def test_series_50_ohm_reads_one_plus_r_over_rs_t_over_290(rendered, tmp_path, temp_c, hand):
    figures = run_bench(rendered / "benches" / "noise.sp", SERIES_50, tmp_path, temp_c)
    assert hand_nf_db(temp_c) == pytest.approx(hand, abs=0.005)
    assert figures["source_k"] == pytest.approx(290.0, abs=SOURCE_CLOSE)
    assert nf_close(figures["nf_f0_db"], hand_nf_db(temp_c))


@pytest.mark.parametrize("temp_c", [0, 85])
def test_a_source_at_circuit_temperature_is_caught(rendered, tmp_path, temp_c):
    # without the dtemp step the source sits at the circuit temperature, so F reads 2 (3.01 dB)
    held = str(shared().source_at_t0()).strip()
    figures = run_bench(rendered / "benches" / "noise.sp", SERIES_50, tmp_path, temp_c,
                        replace=[(held, "")])
    assert figures["source_k"] == pytest.approx(equations.kelvin(temp_c), abs=SOURCE_CLOSE)
    assert figures["nf_f0_db"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert not nf_close(figures["nf_f0_db"], hand_nf_db(temp_c))


# An instance temp on the source resistor is read in .noise as an offset from TNOM, whatever the
# circuit temperature: the bench's own read-back of RSRC with each setting in place of its step.
@pytest.mark.parametrize("setting, temp_c, options, source_k", [
    ("temp=16.85", 27, (), 317.0),
    ("temp=-10.15", 0, (), 290.0),
    ("temp=-10.15", 85, (), 290.0),
    ("temp=-10.15", 85, (".options tnom=50",), 313.0),
    ("dtemp=-10.15", 85, (), 348.0),
])
def test_instance_settings_of_the_source_as_measured(rendered, tmp_path, setting, temp_c,
                                                     options, source_k):
    held = str(shared().source_at_t0()).strip()
    figures = run_bench(rendered / "benches" / "noise.sp", SERIES_50, tmp_path, temp_c,
                        options=options,
                        replace=[(held, ""), ("RSRC src rfin 50", f"RSRC src rfin 50 {setting}")])
    assert figures["source_k"] == pytest.approx(source_k, abs=SOURCE_CLOSE)


# ---- FAULTS ----

def test_bench_on_a_missing_cell_fails(rendered, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        run_bench(rendered / "benches" / "noise.sp", tmp_path / "no_such.spice", tmp_path, 27)


def test_bench_on_a_garbled_cell_fails(rendered, tmp_path):
    cell = tmp_path / "garbled.spice"
    cell.write_text(SERIES_50.read_text().replace("RSERIES RFIN RFOUT 50",
                                                  "XSERIES RFIN RFOUT nokit_res"))
    with pytest.raises(ngspice.NgspiceError):
        run_bench(rendered / "benches" / "noise.sp", cell, tmp_path / "run", 27)
