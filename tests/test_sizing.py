"""The sizing file: bad files and values just past their bounds fail, naming the file and key."""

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


def test_finger_at_its_least_width_loads(cases):
    data = load_case(cases, "finger_at_min")
    assert data["devices"]["m2"]["w_um"] == 3.6


def test_other_kit_refused(cases):
    with pytest.raises(SizingError, match=r"nokit\.yaml: kit: 'nokit' is not a kit"):
        load_case(cases, "nokit")
