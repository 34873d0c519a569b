import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .kit import KIT

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR)\b|\berror:|Fatal|doAnalyses: TRAN:  Timestep too small|"
                    r"could not find a valid modelname|no such vector|Unknown|singular matrix|"
                    r"\bfailed!|not available or has zero length",
                    re.IGNORECASE)
# Lines the kit's models print on every run that hold a word the error pattern would catch.
_BENIGN = ("Note: No compatibility mode selected",)
# A singular matrix met on a Newton step that ngspice's own continuation then carries through:
# the next line after the warning is a stepping note, or the warning falls inside a stepping
# already begun, and the stepping reaches its completed note with no error line and no figure
# between. The kit's models may print their own notes there (npn13G2's self-heating meets a NaN
# on a step, the rppd model's vmax notes). A stepping that fails prints its own line ("gmin
# stepping failed", "Error: ...").
_SINGULAR = re.compile(r"^\s*Warning: singular matrix", re.IGNORECASE)
_STEP_NOTE = re.compile(r"^\s*(Note:.*(stepping|gmin|Transient op)|Trying gmin)", re.IGNORECASE)
_STEP_DONE = re.compile(r"stepping completed|op finished successfully", re.IGNORECASE)


class NgspiceError(RuntimeError):
    """An ngspice run failed or did not print what it was asked for."""


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set: the kit's models can't be found")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise NgspiceError(f"{path}: the kit's .spiceinit is missing")
    return path


def parse_figures(text, source="ngspice output"):
    """Every "name = number" line of text, as a dict; a value that is no number is an error."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as exc:
            raise NgspiceError(f"{source}: '{line.strip()}' is not a number") from exc
        if math.isnan(value) or math.isinf(value):
            raise NgspiceError(f"{source}: '{line.strip()}' is not a finite number")
        figures[name] = value
    return figures


def error_lines(text, recovered=False):
    """The lines that mark a failed run. With recovered, a singular-matrix warning that the
    stepping after it carried through to its completed note is left out."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if not _ERROR.search(line) or any(b in line for b in _BENIGN):
            continue
        if recovered and _SINGULAR.search(line) and _stepped_through(lines, number + 1):
            continue
        found.append(line)
    return found


def _stepped_through(lines, start):
    rest = [line for line in lines[start:] if line.strip()]
    if not rest or not (_STEP_NOTE.search(rest[0]) or _inside_stepping(lines[:start - 1])):
        return False
    for line in rest:
        if _STEP_NOTE.search(line) and _STEP_DONE.search(line):
            return True
        if _SINGULAR.search(line) or _STEP_NOTE.search(line):
            continue
        if _ERROR.search(line) or _FIGURE.match(line) or "failed" in line.lower():
            return False
    return False


def _inside_stepping(before):
    """Whether the last stepping note before is one that begins a stepping, with no error line,
    figure or failure after it."""
    for line in reversed(before):
        if _STEP_NOTE.search(line):
            return "starting" in line.lower() and not _STEP_DONE.search(line)
        if _ERROR.search(line) or _FIGURE.match(line) or "failed" in line.lower():
            return False
    return False


def run_deck(deck, run_dir, wanted, timeout_s=600, recovered=False):
    """Run deck (a path) in run_dir; return the figures, which must hold every name in wanted.
    recovered is error_lines'."""
    deck = Path(deck)
    run_dir = Path(run_dir)
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    if not deck.is_file():
        raise NgspiceError(f"{deck}: deck not found")
    run_dir.mkdir(parents=True, exist_ok=True)
    if deck.parent.resolve() != run_dir.resolve():
        shutil.copy(deck, run_dir / deck.name)
    init = kit_spiceinit().read_text() + "\nset num_threads=1\n"
    (run_dir / ".spiceinit").write_text(init)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([exe, "-b", deck.name], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise NgspiceError(f"{deck.name}: ngspice timed out after {timeout_s} s") from exc
    output = result.stdout + result.stderr
    (run_dir / (deck.stem + ".out")).write_text(output)
    errors = error_lines(output, recovered)
    shown = "; ".join(line.strip() for line in errors[:3])
    if result.returncode != 0:
        raise NgspiceError(f"{deck.name}: ngspice exited {result.returncode}"
                           + (f": {shown}" if errors else ""))
    if errors:
        raise NgspiceError(f"{deck.name}: {len(errors)} error line(s): {shown}")
    figures = parse_figures(output, deck.name)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise NgspiceError(f"{deck.name}: printed no {', '.join(missing)}")
    return figures


def main(argv=None):
    """python -m haven_sizer.ngspice DECK RUN_DIR: run one deck as run_deck does (the kit's
    .spiceinit, one thread) and print its figures; a run that prints none fails."""
    import sys
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        raise SystemExit("usage: python -m haven_sizer.ngspice DECK RUN_DIR")
    try:
        figures = run_deck(args[0], args[1], [])
    except NgspiceError as exc:
        raise SystemExit(f"ngspice: {exc}")
    if not figures:
        raise SystemExit(f"ngspice: {args[0]} printed no figure")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    main()
