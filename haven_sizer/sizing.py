from pathlib import Path

# PyYAML only: the layout scripts import this module inside KLayout's own Python
import yaml

from .errors import SizingError
from .kit import (DEVICE_PARAMETERS, KIT, MOS_FINGER_GRID_UM, MOS_FINGER_MIN_UM,
                  RFCMIM_FEED_MARGIN_UM)
from .spiral_drawing import D_GRID_NM, D_MAX_UM, MAX_TURNS, S_MIN_UM, W_MIN_UM, least_d_um

# an inductor is a spiral for haven_sizer.spiral's model; w and s at least TM2.a and TM2.b
INDUCTOR_PARAMETERS = {
    "w_um": ("float", W_MIN_UM, None),
    "s_um": ("float", S_MIN_UM, None),
    "d_um": ("float", 0.0, D_MAX_UM),
    "nr_r": ("int", 1, MAX_TURNS),
}


def load(path):
    """Return the sizing as a dict after checking every value; raise SizingError otherwise."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(path, None, "sizing file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise SizingError(path, None, f"not valid YAML: {exc}") from exc
    if not isinstance(data, dict):
        raise SizingError(path, None, "expected a mapping at the top level")
    check(data, path)
    return data


def check(data, path):
    """Check a parsed sizing mapping; raise SizingError at the first fault."""
    for key in ("kit", "block", "chosen_by", "design", "devices"):
        if key not in data:
            raise SizingError(path, key, "missing")
    if data["kit"] != KIT:
        raise SizingError(path, "kit", f"{data['kit']!r} is not a kit this tool serves (only {KIT})")
    design = data["design"]
    if not isinstance(design, dict) or not design:
        raise SizingError(path, "design", "expected a mapping of named figures")
    for name, value in design.items():
        _number(path, f"design.{name}", value, "float", 0.0, None, strict_low=True)
    devices = data["devices"]
    if not isinstance(devices, dict) or not devices:
        raise SizingError(path, "devices", "expected a mapping of named devices")
    for name, device in devices.items():
        _check_device(path, name, device)
    inductors = data.get("inductors", {})
    if not isinstance(inductors, dict):
        raise SizingError(path, "inductors", "expected a mapping of named inductors")
    for name, inductor in inductors.items():
        _check_inductor(path, name, inductor)


def _check_inductor(path, name, inductor):
    key = f"inductors.{name}"
    if not isinstance(inductor, dict):
        raise SizingError(path, key, "expected a mapping")
    for param in inductor:
        if param not in INDUCTOR_PARAMETERS:
            raise SizingError(path, f"{key}.{param}", "unknown parameter of an inductor")
    for param, (kind, low, high) in INDUCTOR_PARAMETERS.items():
        if param not in inductor:
            raise SizingError(path, f"{key}.{param}", "missing")
        _number(path, f"{key}.{param}", inductor[param], kind, low, high,
                strict_low=param == "d_um")
    # the grid, and the least d at which the crossings and landings can be drawn
    for param in ("w_um", "s_um", "d_um"):
        steps = inductor[param] / (D_GRID_NM / 1000)
        if abs(steps - round(steps)) > 1e-6:
            raise SizingError(path, f"{key}.{param}",
                              f"{inductor[param]:g} is off the {D_GRID_NM / 1000:g} um grid")
    least = least_d_um(inductor["w_um"], inductor["s_um"], inductor["nr_r"])
    if inductor["d_um"] < least - 1e-9:
        raise SizingError(path, f"{key}.d_um",
                          f"{inductor['d_um']:g} is past its bound: must be at least {least:g} "
                          f"at w {inductor['w_um']:g} um, s {inductor['s_um']:g} um and "
                          f"{inductor['nr_r']} turns")


def _check_device(path, name, device):
    key = f"devices.{name}"
    if not isinstance(device, dict):
        raise SizingError(path, key, "expected a mapping")
    model = device.get("model")
    if model not in DEVICE_PARAMETERS:
        raise SizingError(path, f"{key}.model", f"{model!r} is not a device of {KIT}")
    bounds = DEVICE_PARAMETERS[model]
    for param in device:
        if param != "model" and param not in bounds:
            raise SizingError(path, f"{key}.{param}", f"unknown parameter of {model}")
    for param, (kind, low, high) in bounds.items():
        if param not in device:
            raise SizingError(path, f"{key}.{param}", "missing")
        _number(path, f"{key}.{param}", device[param], kind, low, high)
    if "wfeed_um" in bounds:
        widest = device["w_um"] - RFCMIM_FEED_MARGIN_UM
        if device["wfeed_um"] > widest + 1e-9:
            raise SizingError(path, f"{key}.wfeed_um",
                              f"{device['wfeed_um']:g} is past its bound: must be at most "
                              f"{widest:g}, w less {RFCMIM_FEED_MARGIN_UM:g} um")
    if "ng" in bounds:
        finger_um = device["w_um"] / device["ng"]
        if finger_um < MOS_FINGER_MIN_UM:
            raise SizingError(path, f"{key}.w_um",
                              f"finger width {finger_um:.4g} um is below {MOS_FINGER_MIN_UM} um")
        steps = finger_um / MOS_FINGER_GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise SizingError(path, f"{key}.w_um",
                              f"finger width {finger_um:.6g} um is off the {MOS_FINGER_GRID_UM} um grid")


def _number(path, key, value, kind, low, high, strict_low=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(path, key, f"{value!r} is not a number")
    if kind == "int" and not isinstance(value, int):
        raise SizingError(path, key, f"{value!r} is not a whole number")
    if value != value:  # NaN
        raise SizingError(path, key, "is NaN")
    if low is not None and (value <= low if strict_low else value < low):
        bound = "above" if strict_low else "at least"
        raise SizingError(path, key, f"{value} is past its bound: must be {bound} {low}")
    if high is not None and value > high:
        raise SizingError(path, key, f"{value} is past its bound: must be at most {high}")
