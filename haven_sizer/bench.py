from pathlib import Path

from . import corners


class BenchError(ValueError):
    """A bench deck can't be made to run on its own."""


def standalone(bench_text, spec, corner, includes, temp=None, extra=()):
    """A signoff bench deck made to run in plain ngspice: the corner's models, temperature and
    rail, the cells' netlists and any extra lines, put after the deck's title line."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a bench deck must begin with its title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise BenchError("the bench deck has no .end line")
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise BenchError(f"netlist not found: {', '.join(missing)}")
    head = corners.header(spec, corner, temp)
    head += [f".include {Path(path).resolve()}" for path in includes]
    head += list(extra)
    return "\n".join([lines[0]] + head + lines[1:]) + "\n"
