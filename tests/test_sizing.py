import copy

import pytest

from haven_sizer import sizing
from haven_sizer.errors import SizingError

SIZING = "sizing"


def load_case(cases, name):
    return sizing.load(cases / SIZING / f"{name}.yaml")


def test_good_case_loads(cases):
    data = load_case(cases, "good")
    assert data["devices"]["q1"]["nx"] == 4


def test_block_sizing_loads(root):
    data = sizing.load(root / "blocks" / "lna" / "sizing.yaml")
    assert data["kit"] == "ihp-sg13g2"


def test_missing_file_fails(cases):
    with pytest.raises(SizingError, match=r"no_such_file\.yaml.*not found"):
        load_case(cases, "no_such_file")


def test_garbled_file_fails(cases):
    with pytest.raises(SizingError, match=r"garbled\.yaml.*not valid YAML"):
        load_case(cases, "garbled")


@pytest.mark.parametrize("case, key", [
    ("nx_zero", "devices.q1.nx"),
    ("nx_eleven", "devices.q1.nx"),
    ("width_negative", "devices.m2.w_um"),
    ("finger_below_min", "devices.m2.w_um"),
    ("length_short", "devices.m2.l_um"),
    ("current_zero", "design.ic_q1_ma"),
    ("no_chosen_by", "chosen_by"),
])
def test_value_past_bound_fails_naming_file_and_key(cases, case, key):
    with pytest.raises(SizingError) as info:
        load_case(cases, case)
    assert f"{case}.yaml" in str(info.value)
    assert info.value.key == key


@pytest.mark.parametrize("case, key, words", [
    ("design_list", "design", "expected a mapping of named figures"),
    ("design_text", "design", "expected a mapping of named figures"),
    ("design_empty", "design", "expected a mapping of named figures"),
    ("devices_list", "devices", "expected a mapping of named devices"),
    ("devices_text", "devices", "expected a mapping of named devices"),
    ("devices_empty", "devices", "expected a mapping of named devices"),
])
def test_a_design_or_devices_section_that_is_no_mapping_fails(cases, case, key, words):
    with pytest.raises(SizingError, match=words) as info:
        load_case(cases, case)
    assert f"{case}.yaml" in str(info.value)
    assert info.value.key == key


def test_finger_at_its_least_width_loads(cases):
    data = load_case(cases, "finger_at_min")
    assert data["devices"]["m2"]["w_um"] == 3.6


def test_other_kit_refused(cases):
    with pytest.raises(SizingError, match=r"nokit\.yaml: kit: 'nokit' is not a kit"):
        load_case(cases, "nokit")


# ---- KIT BOUNDS, JUST INSIDE AND JUST PAST ----

def with_device(cases, name, device):
    data = copy.deepcopy(load_case(cases, "good"))
    data["devices"][name] = device
    return data


@pytest.mark.parametrize("model, w_low, l_low", [
    ("rppd", 0.5, 0.5),
    ("rsil", 0.5, 0.5),
    ("rhigh", 0.5, 0.96),
    ("cap_cmim", 1.14, 1.14),
])
def test_passive_bounds(cases, model, w_low, l_low):
    sizing.check(with_device(cases, "x", {"model": model, "w_um": w_low, "l_um": l_low}), "case")
    for w, l, key in ((w_low - 0.001, l_low, "w_um"), (w_low, l_low - 0.001, "l_um")):
        with pytest.raises(SizingError, match="past its bound") as info:
            sizing.check(with_device(cases, "x", {"model": model, "w_um": w, "l_um": l}), "case")
        assert info.value.key == f"devices.x.{key}"


# cap_rfcmim: the model's w and l from 7 to 75 um, its feed from 1 to 30 um and at most w - 1.2 um
@pytest.mark.parametrize("device, key", [
    ({"w_um": 6.999, "l_um": 7.0, "wfeed_um": 1.0}, "w_um"),
    ({"w_um": 7.0, "l_um": 75.001, "wfeed_um": 1.0}, "l_um"),
    ({"w_um": 20.0, "l_um": 20.0, "wfeed_um": 0.999}, "wfeed_um"),
    ({"w_um": 40.0, "l_um": 40.0, "wfeed_um": 30.001}, "wfeed_um"),
    ({"w_um": 10.0, "l_um": 10.0, "wfeed_um": 8.801}, "wfeed_um"),
])
def test_rfcmim_bounds_just_past(cases, device, key):
    with pytest.raises(SizingError, match="past its bound") as info:
        sizing.check(with_device(cases, "x", {"model": "cap_rfcmim", **device}), "case")
    assert info.value.key == f"devices.x.{key}"


@pytest.mark.parametrize("device", [
    {"w_um": 7.0, "l_um": 75.0, "wfeed_um": 1.0},
    {"w_um": 10.0, "l_um": 10.0, "wfeed_um": 8.8},
    {"w_um": 75.0, "l_um": 7.0, "wfeed_um": 30.0},
])
def test_rfcmim_bounds_just_inside(cases, device):
    sizing.check(with_device(cases, "x", {"model": "cap_rfcmim", **device}), "case")


def test_rfcmim_without_its_feed_fails(cases):
    with pytest.raises(SizingError, match="missing") as info:
        sizing.check(with_device(cases, "x", {"model": "cap_rfcmim", "w_um": 20.0,
                                              "l_um": 20.0}), "case")
    assert info.value.key == "devices.x.wfeed_um"


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mos_length_bound(cases, model):
    good = {"model": model, "w_um": 2.0, "l_um": 0.13, "ng": 1}
    sizing.check(with_device(cases, "x", good), "case")
    with pytest.raises(SizingError, match="0.129 is past its bound") as info:
        sizing.check(with_device(cases, "x", dict(good, l_um=0.129)), "case")
    assert info.value.key == "devices.x.l_um"


@pytest.mark.parametrize("w_um, ng, words", [
    (2.005, 1, "off the 0.01 um grid"),
    (4.01, 2, "off the 0.01 um grid"),
    (0.149, 1, "past its bound"),
    (-0.001, 1, "past its bound"),
])
def test_finger_grid_and_width_just_past(cases, w_um, ng, words):
    device = {"model": "sg13_lv_nmos", "w_um": w_um, "l_um": 0.13, "ng": ng}
    with pytest.raises(SizingError, match=words) as info:
        sizing.check(with_device(cases, "x", device), "case")
    assert info.value.key == "devices.x.w_um"


@pytest.mark.parametrize("w_um, ng", [(2.01, 1), (4.02, 2), (0.15, 1)])
def test_finger_on_the_grid_loads(cases, w_um, ng):
    device = {"model": "sg13_lv_nmos", "w_um": w_um, "l_um": 0.13, "ng": ng}
    sizing.check(with_device(cases, "x", device), "case")


# ---- INDUCTORS ----

@pytest.mark.parametrize("inductor, key, words", [
    ({"w_um": 1.99, "s_um": 2.0, "d_um": 30.0, "nr_r": 3}, "inductors.ls.w_um", "past its bound"),
    ({"w_um": 2.0, "s_um": 1.99, "d_um": 30.0, "nr_r": 3}, "inductors.ls.s_um", "past its bound"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": 7.64, "nr_r": 3}, "inductors.ls.d_um", "at least 7.65"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": 200.01, "nr_r": 3}, "inductors.ls.d_um", "at most 200"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": 30.005, "nr_r": 3}, "inductors.ls.d_um", "0.01 um grid"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": 30.0, "nr_r": 0}, "inductors.ls.nr_r", "at least 1"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": 30.0, "nr_r": 9}, "inductors.ls.nr_r", "at most 8"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": 30.0, "nr_r": 3.0}, "inductors.ls.nr_r", "whole number"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": "30u", "nr_r": 3}, "inductors.ls.d_um", "not a number"),
    ({"w_um": 2.0, "s_um": 2.0, "nr_r": 3}, "inductors.ls.d_um", "missing"),
    ({"w_um": 2.0, "s_um": 2.0, "d_um": 30.0, "nr_r": 3, "l_nh": 0.15}, "inductors.ls.l_nh",
     "unknown parameter"),
    ("0.15 nH", "inductors.ls", "expected a mapping"),
])
def test_garbled_inductor_fails(cases, inductor, key, words):
    data = copy.deepcopy(load_case(cases, "good"))
    data["inductors"] = {"ls": inductor}
    with pytest.raises(SizingError, match=words) as info:
        sizing.check(data, "case")
    assert info.value.key == key


@pytest.mark.parametrize("inductor", [
    {"w_um": 2.0, "s_um": 2.0, "d_um": 7.65, "nr_r": 3},
    {"w_um": 2.0, "s_um": 2.0, "d_um": 200.0, "nr_r": 8},
    {"w_um": 5.0, "s_um": 2.0, "d_um": 11.87, "nr_r": 3},
])
def test_inductor_at_its_bounds_loads(cases, inductor):
    data = copy.deepcopy(load_case(cases, "good"))
    data["inductors"] = {"ls": inductor}
    sizing.check(data, "case")
