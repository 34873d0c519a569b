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


def cmd_size(block, args):
    from . import optimise
    block_dir(block)
    if args.parasitics and args.no_parasitics:
        raise SystemExit("haven-sizer: --parasitics and --no-parasitics exclude each other")
    parasitics = None if args.no_parasitics else (args.parasitics or "block")
    try:
        table = optimise.spec_mod.load_config(ROOT / "signoff" / f"{block}.toml", ROOT)
        points = optimise.parse_points(args.points, table) if args.points else None
        benches = [b.strip() for b in args.benches.split(",")] if args.benches else None
        best, study, written = optimise.size(
            ROOT, block, args.trials, args.seed, storage=args.storage, study_name=args.study,
            sampler=args.sampler, polish_count=args.polish, points=points, benches=benches,
            parasitics=parasitics, start=args.start,
            out_dir=(args.out or args.build / "size").resolve(), jobs=args.jobs,
            batch=args.batch, stop_when_met=args.stop_when_met, coordinates=args.coordinates,
            progress=lambda line: print(line, flush=True))
    except optimise.SearchError as exc:
        raise SystemExit(f"haven-sizer: {exc}")
    print(f"best: trial {best.number + 1}, worst margin {best.user_attrs['worst']:+.4f} "
          f"({best.user_attrs['limiting']})")
    met = optimise.first_met(study)
    print(f"first trial to meet every binding row at every point: {met}" if met else
          f"no trial met every binding row at every point in {len(study.trials)}")
    for path in written:
        print(f"wrote {shown(path)}")
    return 0


def cmd_budget(block, args):
    from . import budget, optimise, runner, spiral_scale
    block_dir(block)
    if args.parasitics is None:
        raise SystemExit("haven-sizer: budget needs --parasitics (the layout budget's file)")
    try:
        budget.main(ROOT, block, args.parasitics, args.jobs,
                                   (args.out or args.build / "budget").resolve(), args.spiral_l,
                                   progress=lambda line: print(line, flush=True))
    except (budget.BudgetError, spiral_scale.ScaleError, optimise.SearchError,
            runner.RunnerError) as exc:
        raise SystemExit(f"haven-sizer: {exc}")
    return 0


COMMANDS = {"netlist": cmd_netlist, "layout": cmd_layout, "hand": cmd_hand, "size": cmd_size,
            "budget": cmd_budget}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haven-sizer")
    parser.add_argument("block")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--build", type=Path, default=ROOT / "build",
                        help="folder for rendered netlists and layouts (default: build)")
    search = parser.add_argument_group("size")
    search.add_argument("--trials", type=int, default=40, help="search trials in the study")
    search.add_argument("--seed", type=int, default=1)
    search.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    search.add_argument("--polish", type=int, default=20,
                        help="Nelder-Mead evaluations after the search (0: none)")
    search.add_argument("--storage", help="optuna RDB URL (default: SQLite in build/size)")
    search.add_argument("--study",
                        help="study name (default: BLOCK-COORDINATES-SAMPLER-seedSEED)")
    search.add_argument("--start", default="sizing",
                        help="first trial: sizing (blocks/BLOCK/sizing.yaml), none, or a sizing "
                             "or hand-step YAML file")
    search.add_argument("--coordinates", choices=("designer", "raw"), default="designer",
                        help="search the designer's coordinates of blocks/BLOCK/search.yaml, or "
                             "its raw tunables")
    search.add_argument("--points", help="corner:temp,... (default: every corner and "
                                         "temperature of the binding rows)")
    search.add_argument("--benches", help="bench,... (default: every bench of a binding row "
                                          "but p1db)")
    search.add_argument("--parasitics", type=Path,
                        help="parasitic file of the drawn circuit (default: the block's own, "
                             "blocks/BLOCK/search.yaml)")
    search.add_argument("--no-parasitics", action="store_true",
                        help="run the benches without any parasitic file")
    search.add_argument("--out", type=Path, help="folder of the results (default: build/size)")
    search.add_argument("--jobs", type=int, default=1, help="trials run at once")
    search.add_argument("--batch", type=int, default=4,
                        help="trials asked of the sampler at a time (the study is the same "
                             "whatever --jobs)")
    search.add_argument("--stop-when-met", action="store_true",
                        help="stop at the first trial that meets every binding row (no polish)")
    rows = parser.add_argument_group("budget")
    rows.add_argument("--spiral-l", choices=("sheet", "sum"), default="sheet",
                      help="spirals at the current-sheet L or at the partial-inductance sum")
    args = parser.parse_args(argv)
    args.build = args.build.resolve()
    try:
        return COMMANDS[args.command](args.block, args)
    except (InputError, EquationError, NgspiceError) as exc:
        raise SystemExit(f"haven-sizer: {exc}")


if __name__ == "__main__":
    sys.exit(main())
