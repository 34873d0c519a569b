import argparse
import copy
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from haven_sizer import bench, block as block_mod, netlist, ngspice, runner, sizing  # noqa: E402
from haven_sizer import spec as spec_mod  # noqa: E402

BLOCK = "lna"
BUDGET = ROOT / "blocks" / BLOCK / "layout_budget.yaml"
MODELS = ("cap_cmim", "cap_rfcmim")
ROW = "s21_f0"      # the frequency, port impedance and temperatures of this row
GENERATOR = "blocks/lna/studies/mim_currents.py (make mim-currents)"
# the RF path's series capacitors keep their model here; a later issue sets theirs
SERIES = ("cin", "cex", "c2")
# the feed a MIM takes when the study makes it a cap_rfcmim: XCDL's, as wide as Ld's track
FLIP_FEED_UM = 5.0
# the current every MIM's is compared with: Ld's series inductor, the drain tank's
REFERENCE = "ld"
REFERENCE_VECTOR = "l.xdut.xld.x1.l1#branch"
PATHS = {"lna": "xdut", "lna_core": "xdut.xcore", "lna_bias": "xdut.xbias"}


class StudyError(RuntimeError):
    """A cell the probes can't be put into, or a MIM the study can't turn into the other
    model."""


# ---- PROBES ----
# A 0 V source in series with each MIM's top plate reads its current in AC: ngspice's
# savecurrents leaves a capacitor's and a resistor's current empty there.

def probed(text):
    """The cell text with a probe VI_NAME at the top plate of every MIM, and the MIMs found as
    (subcircuit, instance, model, nodes)."""
    out, found, cell = [], [], None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1]
        elif head == ".ends":
            cell = None
        nodes = [word for word in words[1:] if "=" not in word]
        if cell and head.startswith("x") and nodes and nodes[-1] in MODELS:
            name, plus = words[0], words[1]
            if not re.fullmatch(r"[A-Za-z0-9_]+", name):
                raise StudyError(f"{cell}: instance {name} can't name a probe")
            out.append(f"VI_{name} {plus} {plus}_{name} 0")
            out.append(" ".join([name, f"{plus}_{name}"] + words[2:]))
            found.append((cell, name, nodes[-1], nodes[:-1]))
            continue
        out.append(line)
    return "\n".join(out) + "\n", found


def vector_of(cell, instance):
    if cell not in PATHS:
        raise StudyError(f"{cell}: no instance path from the deck's top")
    return f"v.{PATHS[cell]}.vi_{instance.lower()}#branch"


# ---- SIZINGS ----

def flipped(sized, key):
    """The sizing with MIM key under the other model; a cap_rfcmim gets FLIP_FEED_UM."""
    data = copy.deepcopy(sized)
    device = data["devices"].get(key)
    if device is None or device.get("model") not in MODELS:
        raise StudyError(f"devices.{key} is not a MIM of the sizing")
    if device["model"] == "cap_cmim":
        device.update(model="cap_rfcmim", wfeed_um=FLIP_FEED_UM)
    else:
        device["model"] = "cap_cmim"
        device.pop("wfeed_um")
    sizing.check(data, f"the sizing with {key} flipped")
    return data


# ---- DECK ----

def nodeset():
    env = netlist.environment(ROOT / "blocks" / BLOCK / "templates")
    return env.from_string('{% from "lna_bench.jinja" import lna_nodeset %}'
                           '{{ lna_nodeset() }}').render().strip().splitlines()


def deck_text(mims, f0_hz, port_ohm):
    lines = ["* mim_currents: every MIM's RF current at f0, the input driven from its port",
             "XDUT rfin rfout vdd 0 lna",
             "VDD vdd 0 {vdd}",
             "VS source 0 dc 0 ac 1",
             f"RS source rfin {port_ohm:g}",
             f"RL rfout 0 {port_ohm:g}"]
    lines += nodeset()
    lines += [".control", f"ac lin 1 {f0_hz:g} {f0_hz:g}",
              "let s21_db = db(2 * mag(v(rfout)))", 'echo "s21_db = $&s21_db"',
              f"let i_{REFERENCE} = mag({REFERENCE_VECTOR})",
              f'echo "i_{REFERENCE} = $&i_{REFERENCE}"']
    for cell, name, _, _ in mims:
        lines.append(f"let i_{name.lower()} = mag({vector_of(cell, name)})")
        lines.append(f'echo "i_{name.lower()} = $&i_{name.lower()}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(data, out, budget=BUDGET, points=None):
    """{(corner, temp): figures} of a sizing at the points given or else every corner of the
    table and every temperature of ROW, with the budget, and the MIMs as found."""
    block = block_mod.of(ROOT, BLOCK)
    table = spec_mod.load(block.limits)
    env = netlist.environment(block.folder / "templates", runner.load_parasitics(budget, block))
    out = Path(out)
    cells = runner.render_cells(block, table, data, out / "netlists",
                                lambda _, name: env.get_template(name))
    mims = []
    for path in cells:
        if path.name == netlist.SPIRAL_MODEL:
            continue
        text, found = probed(path.read_text())
        path.write_text(text)
        mims += found
    if not any(name == "XCDL" for _, name, _, _ in mims):
        raise StudyError("no XCDL among the MIMs: the cells are not the LNA's")
    text = deck_text(mims, table.frequency_hz(ROW), table.port_ohm(ROW))
    wanted = ["s21_db", f"i_{REFERENCE}"] + [f"i_{name.lower()}" for _, name, _, _ in mims]
    found = {}
    points = points or [(corner, temp) for corner in table.corners
                        for temp in table.temperatures_c(ROW)]
    for corner, temp in points:
        run_dir = out / runner.point_tag((corner, temp))
        run_dir.mkdir(parents=True, exist_ok=True)
        deck = run_dir / "mim_currents.sp"
        deck.write_text(bench.standalone(text, table, corner, cells, temp))
        found[(corner, temp)] = ngspice.run_deck(deck, run_dir, wanted)
    return found, mims


# ---- TABLE ----

def shares(found, name):
    """A MIM's current over Ld's at every point."""
    return {point: figures[f"i_{name.lower()}"] / figures[f"i_{REFERENCE}"]
            for point, figures in found.items()}


def s21_moves(found, other):
    """S21 with one MIM under the other model less S21 as committed, at every point (dB)."""
    return {point: other[point]["s21_db"] - figures["s21_db"] for point, figures in found.items()}


def table_text(found, mims, moves):
    lines = ["| MIM | cell | nodes | model | of Ld's current, typ 27 C | most, at | "
             "S21 as the other model: largest change, at |",
             "|---|---|---|---|---|---|---|"]
    order = sorted(mims, key=lambda mim: -max(shares(found, mim[1]).values()))
    for cell, name, model, nodes in order:
        share = shares(found, name)
        (corner, temp), most = max(share.items(), key=lambda item: item[1])
        typical = share.get(("typ", 27.0))
        moved = "series capacitor, not flipped"
        if name in moves:
            (at_corner, at_temp), step = max(moves[name].items(), key=lambda item: abs(item[1]))
            moved = f"{step:+.3f} dB, {at_corner} {at_temp:g} C"
        lines.append(f"| {name} | {cell} | {' '.join(nodes[:2])} | {model} | "
                     f"{'' if typical is None else f'{100 * typical:.3g} %'} | "
                     f"{100 * most:.3g} %, {corner} {temp:g} C | {moved} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="every MIM's RF current at f0 against Ld's, "
                                                 "and S21 with each under the other model, "
                                                 "the layout budget in place")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mim_currents")
    parser.add_argument("--budget", type=Path, default=BUDGET)
    args = parser.parse_args(argv)
    sized = block_mod.of(ROOT, BLOCK).sizing()
    found, mims = measure(sized, args.out / "committed", args.budget)
    moves = {}
    for _, name, _, _ in mims:
        key = name[1:].lower()
        if key in SERIES:
            continue
        other, _ = measure(flipped(sized, key), args.out / f"{key}_flipped", args.budget)
        moves[name] = s21_moves(found, other)
        print(f"{name}: done", flush=True)
    text = table_text(found, mims, moves)
    (args.out / "mim_currents.md").write_text(f"<!-- Generated by {GENERATOR}; do not edit. -->\n"
                                              + text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
