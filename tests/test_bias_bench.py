import math
import re
from pathlib import Path

import jinja2
import pytest

from haven_sizer import netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent
LOAD = re.compile(r"^(XDUT|VDDB|VDRN|XQ1|VSQ|XM2|\.nodeset)\b")
WAVEFORM = re.compile(r"pwl\(.*\)|sin\(.*\)")


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    build = tmp_path_factory.mktemp("lna")
    netlist.render_block(ROOT / "blocks" / "lna", build)
    return build


def lines(path, pattern):
    return [line for line in path.read_text().splitlines() if pattern.match(line)]


def ripple_section(path):
    text = path.read_text().splitlines()
    start = text.index("let ic_op = -i(VSQ)")
    end = text.index('echo "ripple_s21_db = $&ripple_s21_db"')
    return [line for line in text[start:end + 1] if not line.startswith("ac ")]


# ---- ONE LOAD, ONE RIPPLE FIGURE ----

def test_bench_and_checks_hold_the_same_load(rendered):
    bench = lines(rendered / "benches" / "bias.sp", LOAD)
    assert len(bench) == 7
    for deck in ("ripple_check.sp", "replica_check.sp"):
        check = lines(rendered / "hand" / deck, LOAD)
        assert ([WAVEFORM.sub("", line) for line in check]
                == [WAVEFORM.sub("", line) for line in bench])


def test_bench_prints_the_ripple_figure_as_the_check_does(rendered):
    deck = rendered / "benches" / "bias.sp"
    bench = ripple_section(deck)
    check = ripple_section(rendered / "hand" / "ripple_check.sp")
    assert bench == check
    assert any(line.startswith("let ripple_s21_db = 20*log10(") for line in bench)

    # no line outside the shared section may touch the figure
    touching = [line for line in deck.read_text().splitlines() if "ripple_s21_db" in line]
    assert touching == [line for line in bench if "ripple_s21_db" in line]


@pytest.mark.parametrize("path", ["capacitor", "inductor"])
def test_ripple_figure_takes_the_worst_of_the_sweep(cases, tmp_path, path):
    # a capacitor path is worst at the top of the sweep, an inductor path at the bottom
    vdd, r1_ohm, r2_ohm = 1.2, 1e3, 500.0
    c_f, l_h = (10e-12, 0) if path == "capacitor" else (0, 10e-6)
    points, f_low, f_high = 11, 1e6, 5e9
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(
        [str(cases / "ngspice"), str(ROOT / "blocks" / "lna" / "templates"),
         str(netlist.ENGINE_TEMPLATES)]), undefined=jinja2.StrictUndefined)
    env.globals["um"] = netlist.um
    deck = tmp_path / "ripple_sweep.sp"
    deck.write_text(env.get_template("ripple_sweep.sp.j2").render(
        vdd=vdd, r1_ohm=r1_ohm, r2_ohm=r2_ohm, c_f=c_f, l_h=l_h,
        sweep=f"lin {points} {f_low} {f_high}"))
    figures = ngspice.run_deck(deck, tmp_path, ["ripple_s21_db"])

    def admittance(f):
        omega = 2 * math.pi * f
        branch = r2_ohm + (1 / (1j * omega * c_f) if c_f else 1j * omega * l_h)
        return abs(1 / r1_ohm + 1 / branch)

    freqs = [f_low + k * (f_high - f_low) / (points - 1) for k in range(points)]
    per_volt = [admittance(f) for f in freqs]
    worst = max(per_volt)
    assert per_volt.index(worst) == (points - 1 if path == "capacitor" else 0)
    current = vdd * (1 / r1_ohm + (0 if c_f else 1 / r2_ohm))
    expected = 20 * math.log10(1 + worst * 0.06 / current)
    assert figures["ripple_s21_db"] == pytest.approx(expected, rel=1e-3)


# ---- SATURATION REPLICAS ----

@pytest.fixture(scope="module")
def replica(rendered):
    return ngspice.run_deck(rendered / "hand" / "replica_check.sp",
                            rendered / "hand" / "replica_check",
                            ["sat_min_mv"] + [f"{kind}_{device}_{tag}_mv"
                                              for kind in ("own", "sat")
                                              for device in ("mn2", "mp1")
                                              for tag in ("rail", "114")])


@pytest.mark.parametrize("device", ["mn2", "mp1"])
@pytest.mark.parametrize("tag", ["rail", "114"])
def test_replica_margin_is_the_device_own(replica, device, tag):
    own = replica[f"own_{device}_{tag}_mv"]
    assert own > 5  # well clear of zero, so a sign or a factor of 2 shows
    assert replica[f"sat_{device}_{tag}_mv"] == pytest.approx(own, abs=0.5)


def test_least_margin_is_the_least_printed(replica):
    margins = [value for name, value in replica.items()
               if name.startswith("sat_") and name != "sat_min_mv"]
    assert len(margins) == 26
    assert replica["sat_min_mv"] == min(margins)
