"""haven-sizer BLOCK COMMAND: the engine's command line.

  haven-sizer lna netlist    render the block's cell and bench templates into build/
  haven-sizer lna layout     draw the block's cells (blocks/BLOCK/layout.py in KLayout) into build/gds/
  haven-sizer lna hand       the block's hand sizes (blocks/BLOCK/design.py) into build/hand/
"""

import argparse
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import netlist
from .equations import EquationError
from .errors import InputError
from .ngspice import NgspiceError

ROOT = Path.cwd()


def block_dir(block):
    folder = ROOT / "blocks" / block
    if not folder.is_dir():
        raise SystemExit(f"haven-sizer: no block folder blocks/{block}")
    return folder


def cmd_netlist(block, args):
    for path in netlist.render_block(block_dir(block), ROOT / "build"):
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def cmd_layout(block, args):
    script = block_dir(block) / "layout.py"
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("haven-sizer: klayout is not on PATH; the layout can't be drawn")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("haven-sizer: PDK_ROOT is not set; the kit's PCells can't be loaded")
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")
    cmd = [klayout, "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"out={out}"]
    result = subprocess.run(cmd, env=env, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    # KLayout's -zz can exit 0 after a Python error in the script; its traceback is the tell.
    if result.returncode != 0 or "Traceback" in result.stderr or "ERROR" in result.stderr:
        raise SystemExit(f"haven-sizer: layout script {script.relative_to(ROOT)} failed")
    return 0


def cmd_hand(block, args):
    script = block_dir(block) / "design.py"
    if not script.is_file():
        raise SystemExit(f"haven-sizer: blocks/{block} has no design.py")
    spec = importlib.util.spec_from_file_location(f"{block}_design", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.main(ROOT)


COMMANDS = {"netlist": cmd_netlist, "layout": cmd_layout, "hand": cmd_hand}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haven-sizer")
    parser.add_argument("block")
    parser.add_argument("command", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        return COMMANDS[args.command](args.block, args)
    except (InputError, EquationError, NgspiceError) as exc:
        raise SystemExit(f"haven-sizer: {exc}")


if __name__ == "__main__":
    sys.exit(main())
