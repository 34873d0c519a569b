import importlib.util
import math
from pathlib import Path

import pytest

from haven_sizer import netlist, ngspice, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "lna"
PROBE = (1.5, 4)   # the candidate the second methods and the just-past cases run on


def load_design():
    module_spec = importlib.util.spec_from_file_location("lna_design", BLOCK / "design.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    module = load_design()
    build = tmp_path_factory.mktemp("build")
    result = module.hand_sizes(ROOT, build)
    rows = {(row["ic_q1_ma"], row["nx"]): row for row in result["candidates"]}
    return module, result, rows, build


def probe_context(module):
    table = spec.load(ROOT / "signoff" / "lna.limits.toml")
    sized = netlist.hand_context(sizing.load(BLOCK / "sizing.yaml"), table.frequency_hz("s21_f0"))
    return module.candidate_context(sized, table, *PROBE)


def probe_point(row, lg_factor=1.0):
    return {"ic_ma": row["ic_q1_ma"], "nx": row["nx"], "cex_um": row["cex_side_um"],
            "lg_nh": row["l_g_h"] * 1e9 * lg_factor}


def run_probe(hand, template, run, wanted, lg_factor=1.0, **values):
    module, _, rows, build = hand
    point = probe_point(rows[PROBE], lg_factor)
    return module.run_hand_deck(BLOCK, template, probe_context(module), build / "probe" / run,
                                wanted, point=point, **values)


# ---- MATCH AT EVERY CANDIDATE ----

@pytest.mark.parametrize("point", load_design().CANDIDATES, ids=lambda p: f"{p[0]}mA-nx{p[1]}")
def test_hand_sizes_give_s11_at_most_minus_15_db(hand, point):
    module, _, rows, _ = hand
    assert rows[point]["s11_db"] <= module.S11_LIMIT_DB


@pytest.mark.parametrize("point", load_design().CANDIDATES, ids=lambda p: f"{p[0]}mA-nx{p[1]}")
def test_device_zin_meets_the_port_at_the_held_current(hand, point):
    module, _, rows, _ = hand
    row = rows[point]
    assert row["zin_real_ohm"] == pytest.approx(50.0, abs=module.GRID_TOLERANCE_OHM)
    assert abs(row["zin_imag_ohm"]) < 0.05
    assert row["ic_device_ma"] == pytest.approx(point[0], rel=1e-3)
    assert row["search_passes"] <= module.SEARCH_PASSES


def test_every_candidate_is_in_the_table(hand):
    module, result, rows, _ = hand
    assert set(module.CANDIDATES) <= set(rows)
    assert len(module.candidate_table_text(result).splitlines()) == 2 + len(rows)
    least = min(rows.values(), key=lambda row: row["nf_db"] - row["nfmin_db"])
    assert result["least_nf_gap"] == least["name"]


# ---- JUST PAST AND JUST INSIDE ----
# At the probe point Lg off by 20% still reads below -15 dB, off by 25% above it.

@pytest.mark.parametrize("lg_factor", [0.75, 1.25])
def test_lg_off_by_a_quarter_reads_above_minus_15_db(hand, lg_factor):
    module = hand[0]
    figures = run_probe(hand, "sp_device.sp.j2", f"sp_lg{lg_factor}", module.SP_FIGURES,
                        lg_factor=lg_factor)
    assert figures["s11_db"] > module.S11_LIMIT_DB
    with pytest.raises(module.MatchError, match="above -15 dB"):
        module.worst_s11([dict(hand[2][PROBE], s11_db=figures["s11_db"])])


@pytest.mark.parametrize("lg_factor", [0.8, 1.2])
def test_lg_off_by_a_fifth_still_reads_below_minus_15_db(hand, lg_factor):
    module = hand[0]
    figures = run_probe(hand, "sp_device.sp.j2", f"sp_lg{lg_factor}", module.SP_FIGURES,
                        lg_factor=lg_factor)
    assert figures["s11_db"] <= module.S11_LIMIT_DB


# ---- SECOND METHODS ----

def test_ac_impedance_against_s11_of_the_sp_run(hand):
    # off the match, so the reactance and its sign take part
    module = hand[0]
    ac = run_probe(hand, "zin_device.sp.j2", "zin_lg1.25", module.ZIN_FIGURES, lg_factor=1.25)
    sp = run_probe(hand, "sp_device.sp.j2", "sp_lg1.25", module.SP_FIGURES, lg_factor=1.25)
    s11 = complex(sp["s11_real"], sp["s11_imag"])
    z = 50.0 * (1 + s11) / (1 - s11)
    assert ac["zin_imag_ohm"] > 10.0
    assert z.real == pytest.approx(ac["zin_real_ohm"], abs=0.01)
    assert z.imag == pytest.approx(ac["zin_imag_ohm"], abs=0.01)
    assert 20 * math.log10(abs(s11)) == pytest.approx(sp["s11_db"], abs=1e-3)


@pytest.fixture(scope="module")
def noise_runs(hand):
    row = hand[2][PROBE]
    sopt = complex(row["sopt_real"], row["sopt_imag"])
    z_opt = 50.0 * (1 + sopt) / (1 - sopt)
    wanted = ["nf_noise_db", "source_k"]
    at_port = run_probe(hand, "noise_device.sp.j2", "noise_50", wanted)
    at_opt = run_probe(hand, "noise_device.sp.j2", "noise_opt", wanted,
                       source={"r_ohm": z_opt.real, "x_ohm": z_opt.imag})
    return row, z_opt, at_port, at_opt


def test_nf_of_the_sp_run_against_noise_analysis(noise_runs):
    row, _, at_port, _ = noise_runs
    assert at_port["source_k"] == pytest.approx(290.0, abs=0.01)
    # the conversion from the circuit's 300.15 K to 290 K moves NF by about 0.07 dB here
    assert row["nf_db"] == pytest.approx(at_port["nf_noise_db"], abs=0.002)


def test_nfmin_of_the_sp_run_against_noise_analysis_at_sopt(noise_runs):
    row, _, at_port, at_opt = noise_runs
    assert at_opt["source_k"] == pytest.approx(290.0, abs=0.01)
    assert row["nfmin_db"] == pytest.approx(at_opt["nf_noise_db"], abs=0.002)
    assert at_opt["nf_noise_db"] < at_port["nf_noise_db"]


def test_rn_of_the_sp_run_against_noise_analysis(noise_runs):
    # F(Ys) = Fmin + (Rn / Gs) |Ys - Yopt|^2 at the 50 ohm source
    row, z_opt, at_port, at_opt = noise_runs
    f_port = 10 ** (at_port["nf_noise_db"] / 10)
    f_min = 10 ** (at_opt["nf_noise_db"] / 10)
    g_s = 1 / 50.0
    rn = (f_port - f_min) * g_s / abs(g_s - 1 / z_opt) ** 2
    assert row["rn_ohm"] == pytest.approx(rn, rel=0.005)


# ---- SP NOISE REFERENCE ----

PAD = """* pad: 50 ohm in series, 200 ohm to ground, between 50 ohm ports
.temp {temp}
V1 a 0 dc 0 ac 1 portnum 1 z0 50
R1 a b 50
R2 b 0 200
V2 b 0 dc 0 ac 1 portnum 2 z0 50
.control
sp lin 1 1e9 1e9 1
let nf_sp_db = real(nf)
echo "nf_sp_db = $&nf_sp_db"
.endc
.end
"""


@pytest.mark.parametrize("temp", [16.85, 27.0])
def test_sp_noise_is_referred_to_the_circuit_temperature(tmp_path, temp):
    # the pad's available loss is 3: F = 1 + 2 T / T_ref, 4.771 dB when T_ref is the pad's own T
    deck = tmp_path / "pad.sp"
    deck.write_text(PAD.format(temp=temp))
    figures = ngspice.run_deck(deck, tmp_path, ["nf_sp_db"])
    assert figures["nf_sp_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    at_t0 = load_design().nf_at_t0(figures["nf_sp_db"], temp + 273.15)
    assert at_t0 == pytest.approx(10 * math.log10(1 + 2 * (temp + 273.15) / 290), abs=1e-4)
