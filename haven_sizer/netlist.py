import copy
import re
from pathlib import Path

import jinja2

from . import block as block_mod
from . import sizing as sizing_mod
from . import spec as spec_mod
from . import spiral


def um(value):
    """Print a length in um on the 1 nm grid, without trailing zeros (48.0 -> '48', 0.13 -> '0.13')."""
    text = f"{round(float(value), 3):.3f}".rstrip("0").rstrip(".")
    return text


# ---- PARAMETER MODE ----
# SI suffixes that value() may print after a plain number
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_UNSIGNED = re.compile(r"\d+(\.\d*)?([eE][-+]?\d+)?")


class Expression:
    """A sizing value printed as an ngspice parameter expression. It has no float value on
    purpose: a template that formats it as a number fails instead of printing a frozen value."""

    def __init__(self, text, value):
        self.text = text
        self.value = value

    def __repr__(self):
        return f"Expression({self.text!r}, {self.value!r})"

    def __str__(self):
        return "{" + self.text + "}"

    def _operand(self):
        if self.text.isidentifier() or _UNSIGNED.fullmatch(self.text):
            return self.text
        return f"({self.text})"

    @staticmethod
    def _wrap(other):
        if isinstance(other, Expression):
            return other
        if isinstance(other, bool) or not isinstance(other, (int, float)):
            return NotImplemented
        return Expression(repr(other), other)

    def _combine(self, other, symbol, function, reflected=False):
        other = self._wrap(other)
        if other is NotImplemented:
            return NotImplemented
        left, right = (other, self) if reflected else (self, other)
        return Expression(f"{left._operand()}{symbol}{right._operand()}",
                          function(left.value, right.value))

    def __add__(self, other):
        return self._combine(other, "+", lambda a, b: a + b)

    def __radd__(self, other):
        return self._combine(other, "+", lambda a, b: a + b, reflected=True)

    def __sub__(self, other):
        return self._combine(other, "-", lambda a, b: a - b)

    def __rsub__(self, other):
        return self._combine(other, "-", lambda a, b: a - b, reflected=True)

    def __mul__(self, other):
        return self._combine(other, "*", lambda a, b: a * b)

    def __rmul__(self, other):
        return self._combine(other, "*", lambda a, b: a * b, reflected=True)

    def __truediv__(self, other):
        return self._combine(other, "/", lambda a, b: a / b)

    def __rtruediv__(self, other):
        return self._combine(other, "/", lambda a, b: a / b, reflected=True)


def value(number, fmt=None, unit=""):
    """A number as the netlist prints it (fmt, else str, then the SI suffix unit), or the
    expression of a parameter scaled by the suffix."""
    if unit not in SUFFIXES:
        raise ValueError(f"unit {unit!r} is not one of the SI suffixes {', '.join(SUFFIXES)}")
    if isinstance(number, Expression):
        return str(number * SUFFIXES[unit] if unit else number)
    return (fmt % number if fmt else str(number)) + unit


def length(number):
    """A length given in um: on the 1 nm grid with the suffix u, or a parameter's expression."""
    if isinstance(number, Expression):
        return value(number, unit="u")
    return um(number) + "u"


def param_name(key):
    """The ngspice parameter of a dotted sizing key: devices.cex.w_um -> cex_w_um."""
    parts = key.split(".")
    if len(parts) < 2 or not all(part.isidentifier() for part in parts):
        raise ValueError(f"{key!r} is not a dotted sizing key")
    return "_".join(parts[1:])


def with_params(data, keys):
    """A copy of the sizing data with the value at each dotted key replaced by its parameter,
    and the parameters' values by name."""
    data = copy.deepcopy(data)
    params = {}
    for key in keys:
        *path, last = key.split(".")
        node = data
        for part in path:
            if not isinstance(node, dict) or part not in node:
                raise KeyError(f"sizing has no {key}")
            node = node[part]
        if not isinstance(node, dict) or last not in node:
            raise KeyError(f"sizing has no {key}")
        name = param_name(key)
        if name in params:
            raise ValueError(f"{key}: parameter {name} is named twice")
        params[name] = node[last]
        node[last] = Expression(name, node[last])
    return data, params


# The engine's own Jinja2 helpers (measure.jinja), imported by any block's benches.
ENGINE_TEMPLATES = Path(__file__).resolve().parent / "templates"
SPIRAL_MODEL = "spiral_model.spice"


class RenderError(ValueError):
    """A template stopped on a rule of its own (the fail() global)."""


def fail(message):
    raise RenderError(message)


# ---- GROUND NET ----
# ngspice reads a net named gnd, in any case, as node 0 inside every subcircuit, so whatever
# stands between a cell's ground and the level above is shorted (DR-26).
_INLINE_COMMENT = re.compile(r"(?:^|\s)[$;]")


def refuse_gnd(text, source):
    """Raise RenderError at the first element or .subckt line of text (from source, a file's
    name) that names a net gnd, naming the subcircuit and the line."""
    lines = text.splitlines()
    logical = []
    for index, line in enumerate(lines):
        line = _INLINE_COMMENT.split(line)[0]
        if line.startswith("+") and logical:
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((index, line))

    cell = None
    in_control = False
    for index, line in logical:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".control":
            in_control = True
        elif head == ".endc":
            in_control = False
        elif head == ".subckt" and len(words) > 1:
            cell = words[1]
        elif head == ".ends":
            cell = None
        if in_control or (head.startswith(".") and head != ".subckt"):
            continue
        nets = words[2:] if head == ".subckt" else words[1:]
        for word in nets:
            if "=" in word:
                break
            if word.lower() == "gnd":
                where = f"{source}, line {index + 1}" + (f", cell {cell}" if cell else "")
                raise RenderError(f"{where}: net {word} is ngspice's node 0 inside every "
                                  f"subcircuit, so the ground is named VSS: {lines[index]}")


def environment(folder, parasitics=None):
    """A Jinja2 environment on folder; the block's templates/ folder is searched too, so a bench
    imports the lists a cell template keeps there (files not ending in .j2 are not rendered).
    parasitics, when given, is seen by every template, imported macros included."""
    folder = Path(folder)
    search = [str(folder)]
    shared = folder.parent / "templates"
    if shared.is_dir() and shared.resolve() != folder.resolve():
        search.append(str(shared))
    search.append(str(ENGINE_TEMPLATES))
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(search),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.globals.update(um=um, length=length, value=value, parasitics=parasitics, fail=fail)
    return env


def render_spiral_model(path, f0_hz):
    """The inductor2 subcircuit (haven_sizer/templates/spiral_model.jinja) into path, its R at
    f0_hz unless an instance gives f0."""
    if isinstance(f0_hz, bool) or not isinstance(f0_hz, (int, float)) or not f0_hz > 0:
        raise ValueError(f"f0 = {f0_hz!r} Hz: must be a number above 0")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ENGINE_TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = env.get_template("spiral_model.jinja").render(c=spiral.spice_constants(),
                                                          f0=f"{f0_hz:.9g}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def hand_context(context, f0_hz):
    """The context of the hand step's decks: each spiral as its model's L and series Q at f0,
    because the hand step moves Lg as a number."""
    context = dict(context)
    context["inductors"] = {name: spiral.as_ideal(inductor, f0_hz)
                            for name, inductor in context["inductors"].items()}
    return context


def render_folder(folder, context, out_dir, parasitics=None):
    """Render every *.j2 in folder into out_dir; return the written paths."""
    folder = Path(folder)
    out_dir = Path(out_dir)
    templates = sorted(folder.glob("*.j2"))
    if not templates:
        raise FileNotFoundError(f"{folder}: no Jinja2 templates (*.j2)")
    out_dir.mkdir(parents=True, exist_ok=True)
    env = environment(folder, parasitics)
    written = []
    for template in templates:
        text = env.get_template(template.name).render(**context)
        target = out_dir / template.name[: -len(".j2")]
        refuse_gnd(text, target.name)
        target.write_text(text)
        written.append(target)
    return written


def project_root(block_dir):
    """The project's root: blocks/BLOCK lies two folders below it."""
    return Path(block_dir).resolve().parent.parent


def render_block(block_dir, build_dir):
    """Render a block's templates/, benches/ and hand/ (*.j2) into build_dir's netlists/,
    benches/ and hand/, with the sizing as context and `spec`, the block's specification, so a
    template takes a frequency or a port impedance from the table and never retypes it. The
    spiral model goes beside the cells, its R at the table's f0."""
    block_dir = Path(block_dir)
    build_dir = Path(build_dir)
    context = sizing_mod.load(block_dir / "sizing.yaml")
    context["spec"] = spec_mod.load(project_root(block_dir) / "signoff"
                                    / f"{context['block']}.limits.toml")
    written = render_folder(block_dir / "templates", context, build_dir / "netlists")
    row = block_mod.load(project_root(block_dir), block_dir.name).spiral_f0_row
    f0_hz = context["spec"].frequency_hz(row) if row else None
    if f0_hz:
        written.append(render_spiral_model(build_dir / "netlists" / SPIRAL_MODEL, f0_hz))
    if any((block_dir / "benches").glob("*.j2")):
        written += render_folder(block_dir / "benches", context, build_dir / "benches")
    if any((block_dir / "hand").glob("*.j2")):
        written += render_folder(block_dir / "hand", hand_context(context, f0_hz),
                                 build_dir / "hand")
    return written
