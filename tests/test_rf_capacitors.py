import pytest

from haven_sizer import block as block_mod
from haven_sizer import sizing

from conftest import ROOT, block_script

currents = block_script("blocks/lna/studies/mim_currents.py")
models = block_script("blocks/lna/studies/mim_models.py")

# a tenth of Ld's current at f0: the MIMs above it are the kit's RF model
# (docs/lna_rf_capacitors.md)
RF_SHARE = 0.1


def test_probes_go_in_series_with_each_top_plate():
    text = "\n".join([".subckt c A B VSS", "XC1 A B VSS VSS cap_rfcmim w=10u l=10u wfeed=2u",
                      "XC2 B VSS cap_cmim w=5u l=5u", "XR1 A B VSS rppd w=1u l=1u", ".ends c", ""])
    probed, found = currents.probed(text)
    assert found == [("c", "XC1", "cap_rfcmim", ["A", "B", "VSS", "VSS"]),
                     ("c", "XC2", "cap_cmim", ["B", "VSS"])]
    lines = probed.splitlines()
    assert lines[1:6] == ["VI_XC1 A A_XC1 0", "XC1 A_XC1 B VSS VSS cap_rfcmim w=10u l=10u wfeed=2u",
                          "VI_XC2 B B_XC2 0", "XC2 B_XC2 VSS cap_cmim w=5u l=5u",
                          "XR1 A B VSS rppd w=1u l=1u"]


def test_a_flipped_mim_takes_the_other_model():
    sized = sizing.load(ROOT / "blocks" / "lna" / "sizing.yaml")
    plain = currents.flipped(sized, "csup")["devices"]["csup"]
    assert plain == dict(sized["devices"]["csup"], model="cap_rfcmim",
                         wfeed_um=currents.FLIP_FEED_UM)
    back = currents.flipped(sized, "cdl")["devices"]["cdl"]
    assert back == {"model": "cap_cmim", "w_um": 36.5, "l_um": 36.5}
    with pytest.raises(currents.StudyError, match="devices.rdl is not a MIM"):
        currents.flipped(sized, "rdl")


# The decision of DR-28 at typ 27 C and at the corners where the shares were largest: XCDL and
# XCG carry more than a tenth of Ld's RF current at f0, every MIM kept as cap_cmim that is not a
# series capacitor of the RF path under a tenth.
def test_the_rf_models_go_where_the_rf_current_is(tmp_path):
    sized = block_mod.of(ROOT, "lna").sizing()
    points = [("typ", 27.0), ("fast_highr", 85.0), ("worst", 0.0)]
    found, mims = currents.measure(sized, tmp_path, points=points)
    for cell, name, model, _ in mims:
        if name[1:].lower() in currents.SERIES:
            continue
        share = currents.shares(found, name)
        if model == "cap_rfcmim":
            assert min(share.values()) > RF_SHARE, (name, share)
        else:
            assert max(share.values()) < RF_SHARE, (name, share)
    assert sorted(name for _, name, model, _ in mims if model == "cap_rfcmim") == ["XCDL", "XCG"]


# The review's case (DR-28): XCDL as cap_rfcmim took the worst S21 from 8.12 to 7.28 dB at worst
# 85 C and from 7.96 to 7.15 dB at fast_highr 85 C, 0.81 to 0.84 dB, in its own decks. With
# today's budget the fall at either point must be of that order and of that sign.
@pytest.mark.parametrize("point", [("worst", 85.0), ("fast_highr", 85.0)])
def test_xcdl_as_rfcmim_lowers_s21_as_the_review_found(tmp_path, point):
    sized = block_mod.of(ROOT, "lna").sizing()
    found = {}
    for model in models.MODELS:
        data = models.with_models(sized, (model, sized["devices"]["cg"]["model"]))
        tree = models.tree_copy(tmp_path / model, data)
        worst = models.worst_rows(tree, 1, tmp_path / f"runs_{model}", names=("s21_f0",),
                                  points=[point])
        found[model] = worst["s21_f0"].value
    fall = found["cap_cmim"] - found["cap_rfcmim"]
    assert 0.5 < fall < 1.2, found
