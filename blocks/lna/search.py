import importlib.util
from pathlib import Path

import numpy as np

from haven_sizer import block as block_mod
from haven_sizer import corners, netlist, runner, sparams, spiral
from haven_sizer import spec as spec_mod
from haven_sizer.ngspice import NgspiceError

FOLDER = Path(__file__).resolve().parent
TANK_POINT = ("typ", 27.0)
TANK_SWEEP_HZ = (15e9, 26e9, 25e6)
TANK_TOLERANCE = 0.002
TANK_PASSES = 6


class RuleError(ValueError):
    """A candidate the LNA's rules can't complete: no match on the device, or a tank outside
    Ld's range."""


def _design():
    spec = importlib.util.spec_from_file_location("lna_design", FOLDER / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- VALUES THAT FOLLOW ----

def per_emitter_finger_ma(base):
    """Q1's current for each emitter and each MPO finger: Q1 carries Nx / QR's Nx times MPO's
    share of the reference."""
    devices = base["devices"]
    return base["design"]["ic_q1_ma"] / (devices["q1"]["nx"] * devices["mpo"]["ng"])


def follow(base, data):
    """The caps stay square, MPO keeps its finger width, Q1's current follows Nx times MPO's
    fingers, and QR's base resistors stay N times RF and RB in squares
    (blocks/lna/studies/operating_point.py)."""
    devices = data["devices"]
    for name in ("cex", "c2", "cin"):
        devices[name]["l_um"] = devices[name]["w_um"]
    nx, fingers = devices["q1"]["nx"], devices["mpo"]["ng"]
    if not (isinstance(nx, int) and isinstance(fingers, int)):
        return data
    finger_um = base["devices"]["mpo"]["w_um"] / base["devices"]["mpo"]["ng"]
    devices["mpo"]["w_um"] = round(fingers * finger_um, 3)
    data["design"]["ic_q1_ma"] = round(per_emitter_finger_ma(base) * nx * fingers, 6)
    ratio = nx / devices["qr"]["nx"]
    for resistor, source in (("rqbf", "rf"), ("rqbb", "rb")):
        squares = ratio * devices[source]["l_um"] / devices[source]["w_um"]
        devices[resistor]["l_um"] = round(squares * devices[resistor]["w_um"], 2)
    return data


# ---- START FROM THE HAND STEP ----

def start(base, hand, tunables, designer):
    """The first trial from the hand step's file (build/hand/lna.yaml): Q1's emitters and
    current, matched to the port, in the designer's coordinates; its Cex side and Lg on the
    committed sizing in the raw tunables."""
    sizes = hand.get("sizes") if isinstance(hand, dict) else None
    if not isinstance(sizes, dict):
        raise RuleError("the hand step's file has no sizes")
    try:
        if designer:
            return {"devices.q1.nx": int(sizes["nx"]),
                    "design.ic_q1_ma": float(sizes["ic_q1_ma"]),
                    "devices.cin.w_um": base["devices"]["cin"]["w_um"],
                    "devices.c2.w_um": base["devices"]["c2"]["w_um"],
                    "design.match_ohm": float(hand["spec"]["port_ohm"])}
        lg = base["inductors"]["lg"]
        values = dict(tunables)
        values["devices.cex.w_um"] = round(float(sizes["cex_side_um"]), 2)
        values["inductors.lg.d_um"] = spiral.solve_d(float(sizes["l_g_h"]), lg["w_um"],
                                                     lg["s_um"], lg["nr_r"])
        return values
    except (KeyError, TypeError, ValueError) as exc:
        raise RuleError(f"the hand step's sizes lack a usable value: {exc}") from exc


# ---- THE DESIGNER'S CHOICE ----

def fingers_for(base, nx, ic_ma, low, high):
    """MPO's fingers nearest to Q1's current ic_ma at Nx emitters, held to low and high."""
    return int(min(max(round(ic_ma / (per_emitter_finger_ma(base) * nx)), low), high))


def choose(context, choice):
    """The raw tunables of a designer's choice: MPO's fingers for the current, Cex and Lg from
    the device's AC run with the parasitic file's input leads, matched to the choice's
    design.match_ohm (the port's resistance without it), then Ld on the S21 peak."""
    block, base = context.block, context.base
    space = {tunable.key: tunable for tunable in block.tunables}
    nx = int(choice["devices.q1.nx"])
    fingers_range = space["devices.mpo.ng"]
    fingers = fingers_for(base, nx, choice["design.ic_q1_ma"], fingers_range.low,
                          fingers_range.high)
    values = runner.tunables(block, base)
    values.update({"devices.q1.nx": nx, "devices.mpo.ng": fingers,
                   "devices.cin.w_um": choice["devices.cin.w_um"],
                   "devices.c2.w_um": choice["devices.c2.w_um"]})
    ic_ma = per_emitter_finger_ma(base) * nx * fingers

    # input match on the device
    design = _design()
    table = spec_mod.load(block.limits)
    f0 = table.frequency_hz("s21_f0")
    sized = runner.candidate_sizing(block, base, values, "choice")
    hand = netlist.hand_context(sized, f0)
    loaded = runner.load_parasitics(context.parasitics, block) if context.parasitics else None
    try:
        found, _, _, runs = design.device_match(block.folder, hand, table, ic_ma, nx,
                                                context.run_dir / "match", loaded,
                                                choice.get("design.match_ohm"))
    except design.eq.EquationError as exc:
        raise RuleError(str(exc)) from exc
    context.count(1 + len(runs))
    lg = base["inductors"]["lg"]
    try:
        d_um = spiral.solve_d(found["l_g"], lg["w_um"], lg["s_um"], lg["nr_r"])
    except spiral.SpiralError as exc:
        raise RuleError(f"Lg {found['l_g'] * 1e9:.3f} nH: {exc}") from exc
    for key, value in (("inductors.lg.d_um", d_um), ("devices.cex.w_um", found["side_um"])):
        tunable = space[key]
        if not tunable.low <= value <= tunable.high:
            raise RuleError(f"the match needs {key} {value:g}, outside {tunable.low:g} to "
                            f"{tunable.high:g}")
        values[key] = tunable.snap(value)

    # drain tank
    values, _ = recentre_tank(context, values)
    return values


# ---- TANK ON THE DRAWN CIRCUIT (DR-16) ----

def tank_hz(root, block, values, run_dir, parasitics=None, point=TANK_POINT, edge=False):
    """Where the LNA's S21 peaks: the drain tank's centre, the input match being broader. The
    cells are the runner's, with the parasitic file's elements in them. With edge, a peak on the
    sweep's edge gives that edge's frequency instead of an error."""
    run_dir = Path(run_dir)
    cells = runner.candidate_cells(root, block, values, run_dir, parasitics)
    table = spec_mod.load(block_mod.of(root, block).limits)
    network = sparams.run_sp(cells, corners.header(table, *point), run_dir / "sp",
                             TANK_SWEEP_HZ, cell="lna", z0=table.port_ohm("s21_f0"),
                             title="lna tank")
    freqs = network.frequency.f
    gain = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    if edge and int(np.argmax(gain)) in (0, len(gain) - 1):
        return float(freqs[int(np.argmax(gain))])
    return sparams.peak_hz(freqs, gain)


def recentre_tank(context, values, tolerance=TANK_TOLERANCE, passes=TANK_PASSES):
    """Ld's current-sheet L scaled by (f / f0)^2, at its sizing's w, s and turns, until S21
    peaks within tolerance of f0 with the parasitic file's elements in place. Returns (values,
    peak in Hz)."""
    block = context.block
    f0 = spec_mod.load(block.limits).frequency_hz("s21_f0")
    ld = next(tunable for tunable in block.tunables if tunable.key == "inductors.ld.d_um")
    shape = context.base["inductors"]["ld"]
    values = dict(values)
    for number in range(1, passes + 1):
        # a peak on the sweep's edge still tells which way Ld must go, and the next pass
        # sweeps again
        try:
            found = tank_hz(block.root, block, values, context.run_dir / f"tank{number}",
                            context.parasitics, edge=True)
        except (NgspiceError, ValueError) as exc:
            raise RuleError(str(exc)) from exc
        context.count(1)
        geometry = spiral.of_sizing(dict(shape, d_um=values[ld.key]))
        l_nh = spiral.sheet_inductance_h(geometry) * 1e9
        context.log(f"tank pass {number}: S21 peaks at {found / 1e9:.4f} GHz with Ld "
                    f"{l_nh:.3f} nH (d {values[ld.key]:g} um)")
        if abs(found / f0 - 1) <= tolerance:
            return values, found
        scaled = l_nh * (found / f0) ** 2
        try:
            d_um = spiral.solve_d(scaled * 1e-9, shape["w_um"], shape["s_um"], shape["nr_r"])
        except spiral.SpiralError as exc:
            raise RuleError(f"the tank needs Ld {scaled:.3f} nH: {exc}") from exc
        if not ld.low <= d_um <= ld.high:
            raise RuleError(f"the tank needs Ld {scaled:.3f} nH, d {d_um:g} um, outside "
                            f"{ld.low:g} to {ld.high:g} um")
        values[ld.key] = ld.snap(d_um)
    raise RuleError(f"S21 still peaks at {found / 1e9:.4f} GHz after {passes} passes, off f0 "
                    f"by more than {tolerance:.1%}")
