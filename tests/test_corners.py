import os
import re
from pathlib import Path

import pytest

from haven_sizer import corners, ngspice, spec
from haven_sizer.kit import KIT

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
LOCKED = {
    "typ": ["mos_tt", "res_typ", "cap_typ", "hbt_typ"],
    "worst": ["mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"],
    "best": ["mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"],
    "slow_lowr": ["mos_ss", "res_bcs", "cap_bcs", "hbt_bcs"],
    "fast_highr": ["mos_ff", "res_wcs", "cap_wcs", "hbt_wcs"],
}
LIBRARIES = ["cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib"]


def limits():
    return spec.load(ROOT / "signoff" / "lna.limits.toml")


def kit_sections(library):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set: the kit's corner libraries can't be read"
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models" / library
    assert path.is_file(), f"{path} is missing"
    return set(re.findall(r"^\.lib\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE))


# ---- THE LOCKED CORNERS ----

@pytest.mark.parametrize("name", list(LOCKED))
def test_locked_corner_lines(name):
    lines = corners.lib_lines(limits(), name)
    assert lines == [f".lib {library} {section}"
                     for library, section in zip(LIBRARIES, LOCKED[name])]


def test_every_locked_corner_is_listed():
    assert sorted(limits().corners) == sorted(LOCKED)


@pytest.mark.parametrize("key, library", list(zip(["process", "res", "cap", "hbt"], LIBRARIES)))
def test_every_section_named_is_in_the_kit(key, library):
    entry = next(entry for entry in corners.LIBRARIES if entry[0] == key)
    assert entry[1] == library
    assert set(entry[2].values()) <= kit_sections(library)


@pytest.mark.parametrize("name", list(LOCKED))
def test_header_holds_the_corners_own_temperature_and_rail(name):
    sheet = limits()
    entry = sheet.corners[name]
    lines = corners.header(sheet, name)
    assert lines[-2:] == [f".temp {entry['temp']:g}", f".param vdd = {entry['vdd']:g}"]
    assert corners.header(sheet, name, temp=85)[-2] == ".temp 85"


def test_params_and_an_absent_res_and_hbt():
    lines = corners.header(spec.load(CASES / "with_params.limits.toml"), "odd")
    assert lines == [".lib cornerMOSlv.lib mos_fs", ".lib cornerRES.lib res_typ",
                     ".lib cornerCAP.lib cap_bcs", ".lib cornerHBT.lib hbt_typ",
                     ".temp -40", ".param vdd = 1.2", ".param vddio = 3.3"]


# ---- CORNERS THAT MUST FAIL ----

@pytest.mark.parametrize("case, message", [
    ("unknown_process", "process = 'nokit' is not one of"),
    ("unknown_res", "res = 'high' is not one of"),
    ("no_process", "has no process"),
    ("garbled_hbt", "hbt = 3 is not one of"),
    ("unknown_key", "unknown key"),
])
def test_a_bad_corner_fails_naming_it(case, message):
    sheet = spec.load(CASES / f"{case}.limits.toml")
    with pytest.raises(corners.CornerError, match=f"corner odd: {message}"):
        corners.lib_lines(sheet, "odd")


@pytest.mark.parametrize("case, message", [("text_vdd", "has no numeric vdd"),
                                           ("no_temp", "has no numeric temp")])
def test_a_corner_without_a_number_fails_naming_it(case, message):
    sheet = spec.load(CASES / f"{case}.limits.toml")
    with pytest.raises(corners.CornerError, match=f"corner odd: {message}"):
        corners.header(sheet, "odd")


def test_an_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="corner nokit: no such corner"):
        corners.lib_lines(limits(), "nokit")


def test_a_good_corner_beside_a_bad_one_still_reads():
    sheet = spec.load(CASES / "unknown_process.limits.toml")
    assert corners.lib_lines(sheet, "typ")[0] == ".lib cornerMOSlv.lib mos_tt"


# ---- THE LINES LOAD WHAT THEY NAME ----

def probe(tmp_path, name):
    deck = tmp_path / name / "probe.sp"
    deck.parent.mkdir()
    deck.write_text("\n".join([
        f"* corner probe at {name}",
        *corners.header(limits(), name, temp=27),
        "VD d 0 {vdd}",
        "VG g 0 0.8",
        "XM d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "VR r 0 1",
        "XR r 0 0 rppd w=1u l=10u",
        ".control",
        "op",
        "let id_ua = -i(VD)*1e6",
        "let ir_ua = -i(VR)*1e6",
        'echo "id_ua = $&id_ua"',
        'echo "ir_ua = $&ir_ua"',
        ".endc",
        ".end",
        "",
    ]))
    return ngspice.run_deck(deck, deck.parent, ["id_ua", "ir_ua"])


def test_corners_move_the_kit_devices_both_ways(tmp_path):
    typ, worst, best = (probe(tmp_path, name) for name in ("typ", "worst", "best"))
    # vdd differs too (1.14, 1.2, 1.26 V), and moves the drain current the same way as ss/ff
    assert worst["id_ua"] < typ["id_ua"] < best["id_ua"]
    assert (worst["ir_ua"] - typ["ir_ua"]) * (best["ir_ua"] - typ["ir_ua"]) < 0
    assert abs(worst["ir_ua"] / typ["ir_ua"] - 1) > 0.02
