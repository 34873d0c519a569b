from pathlib import Path

import pytest

from haven_sizer import netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["ripple_db", "tran_ripple_db", "carrier_v", "slope_base_db_per_v", "replica_col_mv"]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    netlist.render_block(ROOT / "blocks" / "lna", build)
    return ngspice.run_deck(build / "hand" / "ripple_lna_check.sp",
                            build / "hand" / "ripple_lna_check", FIGURES)


def test_replica_sits_at_the_lna_point(figures):
    assert abs(figures["replica_col_mv"]) < 0.1
    assert figures["slope_base_db_per_v"] > 10  # a path this check can see


def test_transient_sees_a_ripple(figures):
    # 1 mV of source EMF and 12 to 15 dB of S21: the carrier is 2 to 2.8 mV
    assert 1.5e-3 < figures["carrier_v"] < 3.5e-3
    assert figures["tran_ripple_db"] > 0.01


def test_ac_figure_is_not_below_the_transient(figures):
    assert figures["ripple_db"] >= figures["tran_ripple_db"]


def test_ac_figure_within_10_percent_of_the_transient(figures):
    assert figures["ripple_db"] == pytest.approx(figures["tran_ripple_db"], rel=0.10)
