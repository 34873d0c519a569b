import math
import re
from pathlib import Path

import pytest

from haven_sizer import netlist, ngspice, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
RIPPLE_V = 0.06  # row bias_ripple's +-60 mV


def ripple_figures(tmp_path, f_ripple):
    netlist.render_block(ROOT / "blocks" / "lna", tmp_path)
    context = sizing.load(ROOT / "blocks" / "lna" / "sizing.yaml")
    context["spec"] = spec.load(ROOT / "signoff" / "lna.limits.toml")
    context["f_ripple"] = f_ripple
    env = netlist.environment(ROOT / "blocks" / "lna" / "hand")
    deck = tmp_path / "hand" / f"ripple_check_{f_ripple:g}.sp"
    deck.write_text(env.get_template("ripple_check.sp.j2").render(**context))
    amplitudes = re.findall(r"sin\(\{vdd\} (\S+) " + re.escape(f"{f_ripple:g}") + r"\)", deck.read_text())
    assert [float(a) for a in amplitudes] == [RIPPLE_V, RIPPLE_V]
    figures = ngspice.run_deck(deck, tmp_path / "hand" / "ripple_check",
                               ["ripple_s21_db", "ic_op_a", "ripple_pp_a"])
    # the transient's figure by its definition, apart from the bench's macro
    amplitude = figures["ripple_pp_a"] / 2
    return figures["ripple_s21_db"], 20 * math.log10(1 + amplitude / figures["ic_op_a"])


def test_ripple_figure_in_db_matches_a_transient_at_200_mhz(tmp_path):
    ac_db, tran_db = ripple_figures(tmp_path, 200e6)
    assert tran_db > 0.1  # a ripple this test can see
    assert ac_db == pytest.approx(tran_db, rel=0.02)


@pytest.mark.xfail(strict=True, reason=(
    "miss:bias_ripple_thermal: at 10 MHz, typ, 27 C the AC figure reads 0.112 dB and a transient "
    "0.179 dB; ngspice's AC of the npn13G2's self-heating node moves Ic the wrong way below about "
    "30 MHz (docs/lna_bias.md)"))
def test_ripple_figure_in_db_matches_a_transient_at_10_mhz(tmp_path):
    ac_db, tran_db = ripple_figures(tmp_path, 10e6)
    assert tran_db > 0.1
    assert ac_db == pytest.approx(tran_db, rel=0.02)
