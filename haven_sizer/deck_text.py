import re

from .errors import RunnerError

_ECHOED = re.compile(r'^\s*echo\s+"?\s*([A-Za-z_][A-Za-z0-9_]*)\s*=', re.M)


def split_control(deck, name):
    """A standalone bench deck as (circuit lines with no .end, control lines)."""
    lines = deck.splitlines()
    marks = [i for i, line in enumerate(lines) if line.strip().lower() in (".control", ".endc")]
    if len(marks) != 2 or lines[marks[0]].strip().lower() != ".control":
        raise RunnerError(f"bench {name}: expected one .control ... .endc section")
    start, stop = marks
    circuit = [line for line in lines[:start] + lines[stop + 1:]
               if line.strip().lower() != ".end"]
    return circuit, lines[start + 1:stop]


def echoed_figures(control):
    """The figure names a bench's control lines echo ("name = ...")."""
    return sorted(set(_ECHOED.findall("\n".join(control))))
