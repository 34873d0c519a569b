import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import spiral as model
from .spice_reader import SpiceError, number
from .layers import LAYERS
from .spiral import GROUND, RECOGNITION

KIT_SECONDS = 600
READ_KEYS = ("w", "s", "d", "nr_r")


class KitRunError(RuntimeError):
    """The kit's LVS can't be run, or its output can't be read."""


# ---- THE KIT'S LVS ----
def kit_script(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitRunError("PDK_ROOT is not set: the kit's DRC and LVS can't be found")
    path = Path(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", *parts)
    if not path.is_file():
        raise KitRunError(f"the kit's runner is missing: {path}")
    return path


# The kit's runners append to the logs of a reused run folder, and the LVS summary then reports
# a pass if any run in the log passed, so every run starts from an empty folder.
def run_tool(command, folder, log_name, run_dir):
    shutil.rmtree(Path(folder) / run_dir, ignore_errors=True)
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=KIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise KitRunError(f"{command[1]} timed out after {KIT_SECONDS} s") from error
    except OSError as error:
        raise KitRunError(f"{command[0]} can't be started: {error}") from error
    (Path(folder) / log_name).write_text(done.stdout + done.stderr)
    return done, time.monotonic() - started


def parse_extracted(text):
    """The one inductor of a netlist the kit's LVS wrote: its nodes and w, s, d (um), nr_r."""
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[0][:1] in ("*", "."):
            continue
        if "inductor" in (item.lower() for item in fields):
            devices.append(fields)
    if len(devices) != 1:
        raise KitRunError(f"the extracted netlist holds {len(devices)} inductor devices, not one")
    fields = devices[0]
    params = {}
    for item in fields:
        if "=" in item:
            key, value = item.split("=", 1)
            params[key.lower()] = value
    missing = [key for key in READ_KEYS if key not in params]
    if missing:
        raise KitRunError(f"the extracted inductor has no {', '.join(missing)}: {' '.join(fields)}")
    try:
        read = {key: number(params[key]) * 1e6 for key in ("w", "s", "d")}
        read["nr_r"] = number(params["nr_r"])
    except SpiceError as error:
        raise KitRunError(f"the extracted inductor can't be read: {error}") from error
    if read["nr_r"] != int(read["nr_r"]):
        raise KitRunError(f"the extracted nr_r is not whole: {params['nr_r']}")
    read["nr_r"] = int(read["nr_r"])
    read["nodes"] = fields[1:4]
    return read


def lvs_outcome(log_text):
    matched = "Congratulations! Netlists match." in log_text
    failed = "Netlists don't match" in log_text
    if matched == failed:
        raise KitRunError("the LVS log does not state exactly one outcome")
    return matched


def run_lvs(folder, cell, netlist=None):
    """The kit's LVS on folder/CELL.gds: against netlist when given, else extraction alone.
    Returns the inductor as read, and "match" (True, False, or None for extraction alone)."""
    folder = Path(folder)
    command = [sys.executable, str(kit_script("lvs", "run_lvs.py")), f"--layout={cell}.gds",
               "--run_dir=lvs", f"--topcell={cell}"]
    command.append(f"--netlist={netlist}" if netlist else "--net_only")
    done, seconds = run_tool(command, folder, "lvs_run.txt", "lvs")
    if done.returncode != 0:
        raise KitRunError(f"the kit's LVS exited {done.returncode} (see {folder / 'lvs_run.txt'})")
    log = folder / "lvs" / f"{cell}.log"
    extracted = folder / "lvs" / f"{cell}_extracted.cir"
    for path in (log, extracted):
        if not path.is_file():
            raise KitRunError(f"the kit's LVS wrote no {path.name}")
    result = {"match": lvs_outcome(log.read_text()) if netlist else None, "seconds": seconds}
    try:
        result.update(parse_extracted(extracted.read_text()))
    except KitRunError as error:
        result["unread"] = str(error)
    return result


# ---- OWN EXTRACTED NETLIST ----
def holds_spiral(path):
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as error:
        raise KitRunError(f"{path} can't be read: {error}") from error
    marker = ly.find_layer(*LAYERS["IND"])
    return marker is not None and any(not cell.shapes(marker).is_empty() for cell in ly.each_cell())


def schematic_spiral(path, cell):
    """Ports of .subckt CELL in the schematic at path, and the nodes of its one inductor2."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            break
        else:
            body.append(words)
    if ports is None:
        raise KitRunError(f"{path}: no .subckt {cell}")
    plain = [[word for word in words if "=" not in word] for words in body]
    if len(body) != 1 or len(plain[0]) != 5 or plain[0][-1] != RECOGNITION:
        raise KitRunError(f"{path}: {cell} must hold exactly one {RECOGNITION} instance of "
                          f"three nodes")
    return ports, plain[0][1:4]


# The extracted inductor's nodes must be the labelled ports, in the order of the schematic's
# inductor2 nodes.
def extracted_netlist(cell, schematic, read):
    ports, nodes = schematic_spiral(schematic, cell)
    drawn = [nodes[0], nodes[1], GROUND]
    if read["nodes"] != drawn:
        raise KitRunError(f"{cell}: the kit's deck finds the inductor on "
                          f"{' '.join(read['nodes'])}, not on {' '.join(drawn)}")
    geometry = model.Geometry(read["w"], read["s"], read["d"], read["nr_r"])
    half_ff = model.oxide_capacitance_f(geometry) / 2 * 1e15
    lines = [f"* {cell}: own extraction by haven_sizer.layout.spiral_extract, {RECOGNITION} "
             f"as the kit's LVS deck reads it, its oxide C as capacitors",
             f".subckt {cell} {' '.join(ports)}",
             f"X1 {' '.join(nodes)} {RECOGNITION} w={read['w']:g}u s={read['s']:g}u "
             f"d={read['d']:g}u nr_r={read['nr_r']} oxide=0",
             f"C1 {nodes[0]} {nodes[2]} {half_ff:.6g}f",
             f"C2 {nodes[1]} {nodes[2]} {half_ff:.6g}f",
             f".ends {cell}"]
    return "\n".join(lines) + "\n"


def extract(gds, schematics, out, work):
    cell = Path(gds).stem
    folder = Path(work) / cell
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(gds, folder / f"{cell}.gds")
    read = run_lvs(folder, cell)
    if "unread" in read:
        raise KitRunError(f"{cell}: {read['unread']}")
    schematic = Path(schematics) / f"{cell}.spice"
    if not schematic.is_file():
        raise KitRunError(f"{schematic} is missing: render the netlists first")
    text = extracted_netlist(cell, schematic, read)
    Path(out).mkdir(parents=True, exist_ok=True)
    path = Path(out) / f"{cell}.spice"
    path.write_text(text)
    return path, read


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m haven_sizer.layout.spiral_extract",
        description="Own extracted netlists of the spiral cells, as the kit's LVS deck reads them")
    parser.add_argument("gds", nargs="+", help="layouts; those with no IND marker are passed over")
    parser.add_argument("--schematics", default="build/netlists")
    parser.add_argument("--out", default="build/extracted")
    parser.add_argument("--work", default="build/spiral_extract")
    args = parser.parse_args(argv)
    try:
        for gds in args.gds:
            # a netlist of an earlier build must not stand in for one that fails now
            (Path(args.out) / f"{Path(gds).stem}.spice").unlink(missing_ok=True)
            if not Path(gds).is_file():
                raise KitRunError(f"{gds} is missing")
            if not holds_spiral(gds):
                continue
            path, read = extract(gds, args.schematics, args.out, args.work)
            print(f"wrote {path}: w={read['w']:g} s={read['s']:g} d={read['d']:g} um, "
                  f"nr_r={read['nr_r']} ({read['seconds']:.1f} s)")
    except (KitRunError, SpiceError, model.SpiralError) as error:
        print(f"spiral_extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
