import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

# PyYAML only, like sizing.py
import yaml

from . import sizing
from .errors import InputError

SEARCH_FILE = "search.yaml"
RULES_FILE = "search.py"
TOP_KEYS = {"cells", "spiral_f0_row", "places", "parasitics", "tunables", "follows",
            "own_layout_benches", "scales", "designer", "screen", "stretch", "late", "both_l"}
TUNABLE_KEYS = {"low", "high", "step", "whole", "continuous", "cells", "start"}
SCREEN_KEYS = {"points", "reach"}
LATE_KEYS = {"benches", "points"}


class SearchFileError(InputError):
    """A block's search file or rules module; key is the dotted key (tunables.devices.q1.nx)."""


@dataclass(frozen=True)
class Tunable:
    key: str
    low: float
    high: float
    step: float
    whole: bool = False         # an integer (emitters, fingers)
    continuous: bool = True     # polished by scipy
    cells: tuple = ()           # the cells whose netlist the value reaches
    start: float = None         # a designer's coordinate that no sizing holds: its first value

    def snap(self, value):
        if self.whole:
            return int(round(value))
        steps = round((min(max(value, self.low), self.high) - self.low) / self.step)
        return round(self.low + steps * self.step, 6)

    def check(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"{where}: {self.key} = {value!r} is not a finite number")
        if self.whole and value != int(value):
            raise ValueError(f"{where}: {self.key} = {value!r} is not a whole number")
        if not self.low - 1e-9 <= value <= self.high + 1e-9:
            raise ValueError(f"{where}: {self.key} = {value!r} is outside {self.low:g} to "
                             f"{self.high:g}")
        steps = (value - self.low) / self.step
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{where}: {self.key} = {value!r} is off its {self.step:g} grid")


@dataclass(frozen=True)
class Block:
    name: str
    root: Path
    path: Path                  # the search file
    cells: tuple
    tunables: tuple             # Tunable, the sizing's own keys
    follows: tuple              # keys whose values follow the tunables (ngspice parameters too)
    spiral_f0_row: str
    places: Path
    parasitics: Path            # the search's parasitic file unless one is given
    own_layout_benches: tuple   # benches run without the parasitic file
    scales: dict                # scale of each row whose limit is 0
    designer: tuple             # Tunable, the designer's coordinates; () when there are none
    screen_points: int
    screen_reach: float
    stretch: tuple
    late_benches: tuple
    late_points: tuple
    rules: object               # the block's rules module (search.py) or None
    both_l: tuple = ()          # benches run at the spirals' sheet L and Greenhouse sum

    @property
    def folder(self):
        return self.root / "blocks" / self.name

    @property
    def keys(self):
        return tuple(tunable.key for tunable in self.tunables)

    @property
    def config(self):
        return self.root / "signoff" / f"{self.name}.toml"

    @property
    def limits(self):
        return self.root / "signoff" / f"{self.name}.limits.toml"

    def sizing(self):
        return sizing.load(self.folder / "sizing.yaml")

    def follow(self, base, data):
        """The values that follow the tunables, by the block's rule (search.py follow)."""
        rule = getattr(self.rules, "follow", None)
        if rule is not None:
            rule(base, data)
        return data

    def rule(self, name):
        found = getattr(self.rules, name, None)
        if not callable(found):
            raise SearchFileError(self.folder / RULES_FILE, name,
                                  f"the block's rules define no {name}()")
        return found

    def reaching(self, cell):
        """The tunables whose value reaches cell's netlist."""
        return tuple(tunable.key for tunable in self.tunables if cell in tunable.cells)


# ---- READING ----

def _number(path, key, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchFileError(path, key, f"{value!r} is not a finite number")
    if whole and value != int(value):
        raise SearchFileError(path, key, f"{value!r} is not a whole number")
    return value


def _flag(path, key, value):
    if not isinstance(value, bool):
        raise SearchFileError(path, key, f"{value!r} is not true or false")
    return value


def _names(path, key, value, empty=False):
    if not isinstance(value, list) or (not value and not empty) \
            or not all(isinstance(item, str) and item and not any(c.isspace() for c in item)
                       for item in value):
        raise SearchFileError(path, key, f"{value!r} is not a list of names")
    if len(set(value)) != len(value):
        raise SearchFileError(path, key, "a name is given twice")
    return tuple(value)


def _tunable(path, section, key, given, cells):
    where = f"{section}.{key}"
    if not isinstance(given, dict):
        raise SearchFileError(path, where, "expected a mapping of low, high, step")
    unknown = sorted(set(given) - TUNABLE_KEYS)
    if unknown:
        raise SearchFileError(path, f"{where}.{unknown[0]}",
                              f"unknown key (only {', '.join(sorted(TUNABLE_KEYS))})")
    for field in ("low", "high", "step"):
        if field not in given:
            raise SearchFileError(path, f"{where}.{field}", "missing")
    whole = _flag(path, f"{where}.whole", given.get("whole", False))
    low = _number(path, f"{where}.low", given["low"], whole)
    high = _number(path, f"{where}.high", given["high"], whole)
    step = _number(path, f"{where}.step", given["step"], whole)
    if low > high:
        raise SearchFileError(path, f"{where}.low", f"{low:g} is above high {high:g}")
    if step <= 0:
        raise SearchFileError(path, f"{where}.step", f"{step:g}: a grid step must be above 0")
    continuous = _flag(path, f"{where}.continuous", given.get("continuous", not whole))
    reached = ()
    if cells is not None:
        reached = _names(path, f"{where}.cells", given.get("cells", []), empty=True)
        if not reached or not set(reached) <= set(cells):
            raise SearchFileError(path, f"{where}.cells",
                                  f"{list(reached)} reaches no cell of the block "
                                  f"({', '.join(cells)})")
    elif "cells" in given:
        raise SearchFileError(path, f"{where}.cells", "a designer's coordinate names no cells: "
                                                      "the block's choose() sets the tunables")
    start = None
    if "start" in given:
        if cells is not None:
            raise SearchFileError(path, f"{where}.start", "only a designer's coordinate takes a "
                                                          "start; a tunable's is the sizing's")
        start = _number(path, f"{where}.start", given["start"], whole)
        if not low <= start <= high:
            raise SearchFileError(path, f"{where}.start", f"{start:g} is outside {low:g} to "
                                                          f"{high:g}")
    if whole:
        low, high, step = int(low), int(high), int(step)
    return Tunable(key, float(low) if not whole else low, float(high) if not whole else high,
                   float(step) if not whole else step, whole, continuous, reached, start)


def _tunables(path, section, given, cells):
    if not isinstance(given, dict) or not given:
        raise SearchFileError(path, section, "expected a mapping of dotted keys to ranges")
    found = []
    for key, entry in given.items():
        parts = str(key).split(".")
        if len(parts) < 2 or not all(part.isidentifier() for part in parts):
            raise SearchFileError(path, f"{section}.{key}", "is not a dotted sizing key")
        found.append(_tunable(path, section, key, entry, cells))
    return tuple(found)


def _rules(folder):
    path = Path(folder) / RULES_FILE
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"{Path(folder).name}_search_rules", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load(root, name):
    """The block blocks/NAME of the project at root, with its search file read and checked."""
    root = Path(root).resolve()
    folder = root / "blocks" / name
    if not folder.is_dir():
        raise SearchFileError(folder, None, "no such block folder")
    path = folder / SEARCH_FILE
    if not path.is_file():
        raise SearchFileError(path, None, "search file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise SearchFileError(path, None, f"not valid YAML: {exc}") from exc
    if not isinstance(data, dict):
        raise SearchFileError(path, None, "expected a mapping at the top level")
    unknown = sorted(set(data) - TOP_KEYS, key=str)
    if unknown:
        raise SearchFileError(path, unknown[0], f"unknown key (only {', '.join(sorted(TOP_KEYS))})")
    for key in ("cells", "tunables"):
        if key not in data:
            raise SearchFileError(path, key, "missing")

    cells = _names(path, "cells", data["cells"])
    tunables = _tunables(path, "tunables", data["tunables"], cells)
    follows = _names(path, "follows", data.get("follows", []), empty=True)
    twice = set(follows) & {tunable.key for tunable in tunables}
    if twice:
        raise SearchFileError(path, f"follows.{sorted(twice)[0]}", "is a tunable as well")

    def file(key):
        value = data.get(key)
        if value is None:
            return None
        if not isinstance(value, str) or not value:
            raise SearchFileError(path, key, f"{value!r} is not a file name")
        if not (folder / value).is_file():
            raise SearchFileError(path, key, f"{value}: no such file in {folder}")
        return folder / value

    places, parasitics = file("places"), file("parasitics")
    if parasitics is not None and places is None:
        raise SearchFileError(path, "places", "missing: a parasitic file needs the places file")

    scales = data.get("scales", {})
    if not isinstance(scales, dict):
        raise SearchFileError(path, "scales", "expected a mapping of row names to scales")
    for row, scale in scales.items():
        if _number(path, f"scales.{row}", scale) <= 0:
            raise SearchFileError(path, f"scales.{row}", f"{scale:g}: must be above 0")

    designer = ()
    if "designer" in data:
        designer = _tunables(path, "designer", data["designer"], None)

    screen = data.get("screen", {"points": 3, "reach": 0.05})
    if not isinstance(screen, dict) or set(screen) != SCREEN_KEYS:
        raise SearchFileError(path, "screen", "expected exactly points and reach")
    screen_points = _number(path, "screen.points", screen["points"], whole=True)
    if screen_points < 3:
        raise SearchFileError(path, "screen.points", f"{screen_points}: at least 3")
    reach = _number(path, "screen.reach", screen["reach"])
    if reach < 0:
        raise SearchFileError(path, "screen.reach", f"{reach:g}: at least 0")

    late = data.get("late", {"benches": [], "points": []})
    if not isinstance(late, dict) or set(late) != LATE_KEYS:
        raise SearchFileError(path, "late", "expected exactly benches and points")
    late_benches = _names(path, "late.benches", late["benches"], empty=True)
    late_points = []
    for item in _names(path, "late.points", late["points"], empty=True):
        corner, _, temp = item.partition("/")
        try:
            late_points.append((corner, float(temp)))
        except ValueError:
            raise SearchFileError(path, "late.points", f"{item!r} is not CORNER/TEMP") from None
    if bool(late_benches) != bool(late_points):
        raise SearchFileError(path, "late", "late benches need points, and points need benches")

    rules = _rules(folder)
    found = Block(
        name=name, root=root, path=path, cells=cells, tunables=tunables, follows=follows,
        spiral_f0_row=data.get("spiral_f0_row"), places=places, parasitics=parasitics,
        own_layout_benches=_names(path, "own_layout_benches",
                                  data.get("own_layout_benches", []), empty=True),
        scales={str(k): float(v) for k, v in scales.items()}, designer=designer,
        screen_points=int(screen_points), screen_reach=float(reach),
        stretch=_names(path, "stretch", data.get("stretch", []), empty=True),
        late_benches=late_benches, late_points=tuple(late_points), rules=rules,
        both_l=_names(path, "both_l", data.get("both_l", []), empty=True))
    if designer:
        found.rule("choose")
    if found.spiral_f0_row is not None and not isinstance(found.spiral_f0_row, str):
        raise SearchFileError(path, "spiral_f0_row", "is not a row name")
    return found


def of(root, block):
    """A Block as given, or the one named."""
    return block if isinstance(block, Block) else load(root, block)
