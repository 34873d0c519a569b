import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from haven_sizer import block as block_mod  # noqa: E402
from haven_sizer import report, runner  # noqa: E402

BLOCK = "lna"
BENCHES = ("op", "sp", "noise")
POINT = ("typ", 27.0)
COUNT = 20
SEED = 1
# the matching capacitors of the top cell: kit cap_cmim instances whose C1 takes w and l in um
PASSIVE = ("devices.cex.w_um", "devices.c2.w_um", "devices.cin.w_um")
TOP_CELL = "lna"
SAME = 1e-6


class StudyError(RuntimeError):
    """A run whose figures can't be compared."""


def candidates(block):
    """COUNT candidates that differ from the committed sizing in the matching capacitors only."""
    base = runner.tunables(block, block.sizing())
    found = []
    for drawn in runner.sample_candidates(block, block.sizing(), COUNT, SEED):
        found.append(dict(base, **{key: drawn[key] for key in PASSIVE}))
    return found


def dut_path(circuit):
    """The bench's instance of the top cell, lower case, as ngspice names it when expanded."""
    for line in circuit:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == TOP_CELL:
            return words[0].lower()
    raise StudyError(f"no instance of {TOP_CELL} in the bench")


# ---- ALTER WITHOUT RESET ----

def alter_script(self):
    """The first candidate of a circuit is applied with alterparam and reset; each later one
    only by alter on the expanded capacitors, with no reset."""
    lines = []
    dut = dut_path(self.circuit)
    variables = runner._shell_variables(self.control)
    for number, index in enumerate(self.members):
        lines.append(f'echo "{runner._MARK} begin {index} {self.bench}"')
        lines.append("destroy all")
        if variables:
            lines.append("unset " + " ".join(variables))
        if number == 0:
            for name, value in self.params[index].items():
                lines.append(f"alterparam {name} = {runner._number_text(value)}")
            lines.append("reset")
        else:
            for key in PASSIVE:
                value = self.params[index][runner.netlist.param_name(key)]
                device = key.split(".")[1]
                lines.append(f"alter c.{dut}.x{device}.c1 w = {value!r} l = {value!r}")
        lines += self.control
        lines.append(f'echo "{runner._MARK} end {index} {self.bench}"')
    return lines


def without_reload_check(reader):
    def read(lines, block, figures):
        if not any(line.strip().startswith(runner._RELOADED) for line in lines):
            lines = [f"{runner._RELOADED} {block.title}"] + lines
        return reader(lines, block, figures)
    return read


def run_alter(root, block, found, run_root):
    script, reader = runner.Circuit.script, runner._read_segment
    runner.Circuit.script = alter_script
    runner._read_segment = without_reload_check(reader)
    try:
        return runner._timed(runner.evaluate, root, block, found, [POINT], list(BENCHES),
                             run_root=run_root)
    finally:
        runner.Circuit.script, runner._read_segment = script, reader


def study(root, out):
    block = block_mod.load(root, BLOCK)
    found = candidates(block)
    runs = {}
    runs["fresh"] = runner._timed(runner.evaluate_fresh, root, block, found, [POINT],
                                  list(BENCHES), run_root=out / "fresh")
    runs["reset"] = runner._timed(runner.evaluate, root, block, found, [POINT], list(BENCHES),
                                  run_root=out / "reset")
    runs["alter"] = run_alter(root, block, found, out / "alter")
    summary = {"block": BLOCK, "candidates": COUNT, "seed": SEED, "benches": list(BENCHES),
               "point": [POINT[0], POINT[1]], "passive": list(PASSIVE)}
    for name, (results, cost) in runs.items():
        lost = [r for r in results if isinstance(r, runner.CandidateFailed)]
        summary[name] = dict(cost, failed=len(lost),
                             per_cpu_s=COUNT / cost["ngspice_cpu_s"],
                             first_failure=str(lost[0]) if lost else "")
    fresh = runs["fresh"][0]
    for name in ("reset", "alter"):
        summary[name]["largest_relative_difference"] = \
            runner._largest_difference(fresh, runs[name][0])
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alter_passive.py")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    summary = study(ROOT, out)
    print(f"{COUNT} candidates (seed {SEED}) differing in {', '.join(PASSIVE)}, at "
          f"{POINT[0]} {POINT[1]:g} C, benches {', '.join(BENCHES)}")
    for name in ("fresh", "reset", "alter"):
        found = summary[name]
        extra = (f", largest relative difference from fresh "
                 f"{found['largest_relative_difference']:.2g}" if name != "fresh" else "")
        print(f"  {name}: {found['per_cpu_s']:.3f} evaluations per ngspice CPU-second "
              f"({found['ngspice_cpu_s']:.2f} s ngspice CPU, {found['wall_s']:.2f} s wall, "
              f"{found['failed']} failed{extra})")
        if found["failed"]:
            print(f"    first failure: {found['first_failure']}")
    report.write_generated_yaml(out / "alter_passive.yaml",
                                "blocks/lna/studies/alter_passive.py", summary)
    if summary["fresh"]["failed"]:
        raise SystemExit("alter_passive: a fresh run failed, so nothing can be compared")
    return 0


if __name__ == "__main__":
    sys.exit(main())
