"""A second simulation of the ripple figure: AC small signal against a transient at one frequency."""

from pathlib import Path

import pytest

from haven_sizer import netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent


def test_ac_ripple_matches_a_transient_at_200_mhz(tmp_path):
    netlist.render_block(ROOT / "blocks" / "lna", tmp_path)
    figures = ngspice.run_deck(tmp_path / "hand" / "ripple_check.sp",
                               tmp_path / "hand" / "ripple_check",
                               ["ac_rel_per_v", "tran_rel_per_v"])
    assert figures["ac_rel_per_v"] > 0.05  # a ripple this test can see
    assert figures["tran_rel_per_v"] == pytest.approx(figures["ac_rel_per_v"], rel=0.10)
