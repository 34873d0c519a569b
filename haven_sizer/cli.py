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


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def cmd_netlist(block, args):
    for path in netlist.render_block(block_dir(block), args.build):
        print(f"wrote {shown(path)}")
    return 0


def cmd_layout(block, args):
    script = block_dir(block) / "layout.py"
    netlists = args.build / "netlists"
    if not netlists.is_dir():
        raise SystemExit(f"haven-sizer: {shown(netlists)} is missing; render the netlists first "
                         f"(haven-sizer {block} netlist)")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("haven-sizer: klayout is not on PATH; the layout can't be drawn")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("haven-sizer: PDK_ROOT is not set; the kit's PCells can't be loaded")
    out = args.build / "gds"
    out.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")
    cmd = [klayout, "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"out={out}",
           "-rd", f"netlists={netlists}"]
    result = subprocess.run(cmd, env=env, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    # KLayout's -zz can exit 0 after a Python error in the script; its traceback is the tell.
    if result.returncode != 0 or "Traceback" in result.stderr or "ERROR" in result.stderr:
        raise SystemExit(f"haven-sizer: layout script {shown(script)} failed")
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
    parser.add_argument("--build", type=Path, default=ROOT / "build",
                        help="folder for rendered netlists and layouts (default: build)")
    args = parser.parse_args(argv)
    args.build = args.build.resolve()
    try:
        return COMMANDS[args.command](args.block, args)
    except (InputError, EquationError, NgspiceError) as exc:
        raise SystemExit(f"haven-sizer: {exc}")


if __name__ == "__main__":
    sys.exit(main())
