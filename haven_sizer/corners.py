import math

from .errors import InputError


class CornerError(InputError):
    """A corner of the specification that can't be simulated; key is the corner's name."""

    def __init__(self, path, corner, message):
        super().__init__(path, corner, message, label="corner ")
        self.corner = corner


# ---- THE KIT'S CORNER SECTIONS ----
# (key in [[corner]], library, section of each value, value where the key is absent)
LIBRARIES = (
    ("process", "cornerMOSlv.lib",
     {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}, None),
    ("res", "cornerRES.lib", {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}, "typ"),
    ("cap", "cornerCAP.lib", {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}, "typ"),
    ("hbt", "cornerHBT.lib", {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}, "typ"),
)
KNOWN_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}


def corner(spec, name):
    if name not in spec.corners:
        raise CornerError(spec.path, name, "no such corner")
    entry = spec.corners[name]
    unknown = sorted(set(entry) - KNOWN_KEYS)
    if unknown:
        raise CornerError(spec.path, name, f"unknown key(s) {', '.join(unknown)}")
    return entry


def lib_lines(spec, name):
    """The .lib lines of the corner's models, one for each of the kit's corner libraries."""
    entry = corner(spec, name)
    lines = []
    for key, library, sections, absent in LIBRARIES:
        value = entry.get(key, absent)
        if value is None:
            raise CornerError(spec.path, name, f"has no {key}")
        if not isinstance(value, str) or value not in sections:
            raise CornerError(spec.path, name, f"{key} = {value!r} is not one of "
                                               f"{', '.join(sections)}")
        lines.append(f".lib {library} {sections[value]}")
    return lines


def number(spec, name, key):
    value = corner(spec, name).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(spec.path, name, f"has no numeric {key}")
    return float(value)


def header(spec, name, temp=None):
    """Models, temperature and rail of a corner, for a deck of our own: the .lib lines, .temp
    (the corner's own unless temp is given) and .param vdd, with the corner's params."""
    lines = lib_lines(spec, name)
    temp = number(spec, name, "temp") if temp is None else float(temp)
    lines.append(f".temp {temp:g}")
    lines.append(f".param vdd = {number(spec, name, 'vdd'):g}")
    params = corner(spec, name).get("params", {})
    if not isinstance(params, dict):
        raise CornerError(spec.path, name, "params is not a table")
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(spec.path, name, f"params.{key} is not a number")
        lines.append(f".param {key} = {value:g}")
    return lines
