import concurrent.futures
import copy
import hashlib
import json
import math
import re
import shutil
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import optuna
from scipy import optimize as scipy_optimize

from . import block as block_mod
from . import report, runner, spiral_scale
from . import spec as spec_mod
from .errors import InputError

GENERATOR = "haven-sizer BLOCK size (haven_sizer.optimise)"


class SearchError(ValueError):
    """The search can't go on: a garbled candidate, storage URL, study or evaluator answer."""


class CandidateFailure(Exception):
    """A candidate the benches or the block's rules could not measure; a failed trial, never a
    score."""

    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason


# ---- ROWS ----

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    cell: str
    limits: tuple       # ("min" or "max", limit, scale) for each side the row bounds
    temps: tuple

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"

    def margin(self, value):
        """The least normalised margin of value over the row's sides; below 0 is a miss."""
        found = []
        for side, limit, scale in self.limits:
            found.append((value - limit) / scale if side == "min" else (limit - value) / scale)
        return min(found)


def _row(table, name, scales):
    # a row of mismatch samples has no temperatures and is never asked for here
    bench, figure = table.figure(name)
    limits = []
    for side in ("min", "max"):
        if side not in table.row(name):
            continue
        limit = table.limit(name, side)
        scale = abs(limit) if limit != 0 else scales.get(name)
        if scale is None:
            raise SearchError(f"{table.path}: row {name}: its limit is 0 and it has no scale "
                              f"of its own")
        limits.append((side, limit, float(scale)))
    if not limits:
        raise SearchError(f"{table.path}: row {name}: has neither min nor max")
    return Row(name, bench, figure, table.row(name).get("cell", ""), tuple(limits),
               tuple(table.temperatures_c(name)))


def rows_of(table, scales=None):
    """Every binding row of a specification: no stretch and no mismatch samples."""
    rows = [_row(table, name, scales or {}) for name in table.rows if table.binding(name)]
    if not rows:
        raise SearchError(f"{table.path}: no binding rows")
    return rows


def stretch_rows(table, names, scales=None):
    """The stretch rows named, in the order given; each must be a stretch row of the table."""
    found = []
    for name in names:
        if name not in table.rows:
            raise SearchError(f"{table.path}: no row {name} to rank as a stretch row")
        if table.binding(name):
            raise SearchError(f"{table.path}: row {name} is binding, not a stretch row")
        found.append(_row(table, name, scales or {}))
    return found


def points_of(table, rows):
    temps = sorted({temp for row in rows for temp in row.temps})
    return [(corner, temp) for corner in table.corners for temp in temps]


def parse_points(text, table):
    """Points from 'corner:temp,...'; every corner must be the table's."""
    points = []
    for item in text.split(","):
        corner, _, temp = item.strip().partition(":")
        if corner not in table.corners:
            raise SearchError(f"point {item.strip()!r}: {corner!r} is no corner of {table.path}")
        try:
            points.append((corner, float(temp)))
        except ValueError:
            raise SearchError(f"point {item.strip()!r}: expected corner:temperature") from None
    return points


def point_name(point):
    return f"{point[0]}/{point[1]:g}"


# ---- MARGINS ----

@dataclass(frozen=True)
class Margin:
    margin: float
    row: str
    corner: str
    temp: float
    value: float

    def where(self):
        return f"{self.row} at {self.corner} {self.temp:g} C"

    @property
    def point(self):
        return (self.corner, self.temp)


def margins(rows, figures, points):
    """The margin of every row at every point it names. figures: {(corner, temp): {key: value}}.
    A figure that is missing or not a finite number stops the search."""
    found = []
    for corner, temp in points:
        at = figures.get((corner, temp))
        if not isinstance(at, dict):
            raise SearchError(f"no figures at {corner} {temp:g} C")
        for row in rows:
            if temp not in row.temps:
                continue
            if row.key not in at:
                raise SearchError(f"row {row.name}: {row.key} missing at {corner} {temp:g} C")
            value = at[row.key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise SearchError(f"row {row.name}: {row.key} = {value!r} at {corner} {temp:g} C "
                                  f"is not a finite number")
            found.append(Margin(row.margin(value), row.name, corner, temp, float(value)))
    return found


def worst(found):
    """The least margin (the first of equals)."""
    if not found:
        raise SearchError("no margins to pick the worst of")
    return min(found, key=lambda item: item.margin)


# The search ranks by the worst margin plus a hundredth of the next row's, held at most 0.5.
# Trials that a row no tunable moves holds to one worst margin still rank apart, and a worst
# margin wider by more than 0.005 always ranks higher.
TIE_WEIGHT = 0.01
TIE_HELD = 0.5


def score(found):
    least = worst(found)
    others = [item.margin for item in found if item.row != least.row]
    return least.margin + (TIE_WEIGHT * min(min(others), TIE_HELD) if others else 0.0)


# A trial that meets every binding row scores STRETCH_TIER plus the score of its stretch rows,
# held at STRETCH_FLOOR or above, so it always ranks above a trial that misses one (whose score
# lies below TIE_WEIGHT * TIE_HELD).
STRETCH_TIER = 1.0
STRETCH_FLOOR = -0.99


@dataclass(frozen=True)
class Outcome:
    binding: tuple      # Margin of every binding row at every point measured
    stretch: tuple      # Margin of every stretch row measured, when every binding row is met
    figures: dict       # {"corner/temp": {key: value}}, the figures of the rows
    late: bool = False  # the late benches ran

    @property
    def least(self):
        return worst(self.binding)

    @property
    def met(self):
        return self.least.margin >= 0

    @property
    def score(self):
        if not self.met:
            return score(self.binding)
        return STRETCH_TIER + max(score(self.stretch or self.binding), STRETCH_FLOOR)

    def limits(self):
        """Point names from the thinnest margin of the rows that set the score upwards."""
        counted = self.stretch if self.met and self.stretch else self.binding
        least = {}
        for item in counted:
            name = point_name(item.point)
            least[name] = min(least.get(name, math.inf), item.margin)
        return sorted(least, key=lambda name: (least[name], name))


def outcome_of(rows, stretch, figures, points, late_rows=(), late_stretch=(), late_points=(),
               late=False):
    """An Outcome from the figures: rows and stretch at points, and, when late, late_rows and
    late_stretch at late_points. Stretch rows count only when every binding row is met."""
    binding = margins(rows, figures, points)
    if late:
        binding += margins(late_rows, figures, late_points)
    if not binding:
        raise SearchError("no row is measured at any point given")
    found = []
    if worst(binding).margin >= 0:
        found = margins(stretch, figures, points)
        if late:
            found += margins(late_stretch, figures, late_points)
    kept = {}
    for where in list(points) + (list(late_points) if late else []):
        at = figures.get(where, {})
        for row in [*rows, *stretch, *late_rows, *late_stretch]:
            if row.key in at:
                kept.setdefault(point_name(where), {})[row.key] = at[row.key]
    return Outcome(tuple(binding), tuple(found), kept, late)


# ---- SEARCH SPACE ----

def _get(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SearchError(f"sizing has no {key}")
        node = node[part]
    return node


def check_values(values, space, where="candidate"):
    if not isinstance(values, dict):
        raise SearchError(f"{where}: {values!r} is no mapping of tunables")
    keys = [tunable.key for tunable in space]
    unknown = sorted(set(values) - set(keys), key=str)
    if unknown:
        raise SearchError(f"{where}: unknown tunable(s) {', '.join(map(str, unknown))}")
    for tunable in space:
        if tunable.key not in values:
            raise SearchError(f"{where}: {tunable.key} missing")
        try:
            tunable.check(values[tunable.key], where)
        except ValueError as exc:
            raise SearchError(str(exc)) from None
    return values


def values_of(sized, space, snap=False):
    """The sizing's values of a search space (snapped to its grids when snap); a designer's
    coordinate that the sizing does not hold takes its start."""
    values = {}
    for tunable in space:
        try:
            value = _get(sized, tunable.key)
        except SearchError:
            if tunable.start is None:
                raise
            value = tunable.start
        values[tunable.key] = tunable.snap(value) if snap else value
    return check_values(values, space, "sizing")


def distributions(space):
    found = {}
    for tunable in space:
        if tunable.whole:
            found[tunable.key] = optuna.distributions.IntDistribution(
                int(tunable.low), int(tunable.high), step=int(tunable.step))
        else:
            found[tunable.key] = optuna.distributions.FloatDistribution(
                tunable.low, tunable.high, step=tunable.step)
    return found


def memo_of(values, space):
    by_key = {tunable.key: tunable for tunable in space}
    return tuple(sorted((key, by_key[key].snap(value)) for key, value in values.items()))


# ---- START ----

def start_values(search, path):
    """Values to start from, in the search's coordinates: a mapping of them, a sizing file, or
    the hand step's file (build/hand/BLOCK.yaml), which the block's start() reads."""
    import yaml
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: start file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise SearchError(f"{path}: not valid YAML: {exc}") from exc
    space = search.space
    keys = {tunable.key for tunable in space}
    if isinstance(data, dict) and data and set(data) <= keys:
        return check_values(data, space, str(path))
    if isinstance(data, dict) and isinstance(data.get("sizes"), dict):
        rule = search.block.rule("start")
        try:
            values = rule(search.sized, data, values_of(search.sized, search.block.tunables),
                          search.designer)
        except ValueError as exc:
            raise SearchError(f"{path}: {exc}") from exc
        return check_values({t.key: t.snap(values[t.key]) for t in space}, space, str(path))
    if not isinstance(data, dict):
        raise SearchError(f"{path}: expected a mapping at the top level")
    from . import sizing
    sizing.check(data, path)
    return values_of(data, space, snap=search.designer)


# ---- EVALUATION ----

def default_evaluator():
    try:
        from . import runner
    except ImportError as exc:
        raise SearchError(f"the batch runner (haven_sizer.runner) can't be imported: "
                          f"{exc}") from exc
    return runner.evaluate


class Choice:
    """What the block's choose() is given: the block, its committed sizing, the parasitic file
    and a run folder of its own; it counts the simulations it starts."""

    def __init__(self, block, base, parasitics, run_dir, log):
        self.block = block
        self.base = base
        self.parasitics = parasitics
        self.run_dir = Path(run_dir)
        self.log = log
        self.simulations = 0

    def count(self, runs=1):
        self.simulations += runs


@dataclass
class Tally:
    simulations: int = 0
    points: int = 0
    calls: int = 0


@dataclass
class Result:
    kind: str                   # "done", "pruned" or "failed"
    tunables: dict = None
    outcome: Outcome = None
    reason: str = ""
    tally: Tally = field(default_factory=Tally)
    seconds: float = 0.0


def worse_sides(rows, benches):
    """{figure key: "low" or "high"} of every row measured by benches: the side on which its
    figure is worse. A figure that two rows read on opposite sides, or a row bounded on both
    sides, has no one worse value."""
    found = {}
    for row in rows:
        if row.bench not in benches:
            continue
        sides = {side for side, _, _ in row.limits}
        if len(sides) != 1:
            raise SearchError(f"row {row.name}: bounded on both sides, so the worse of two spiral "
                              f"L is not one value")
        side = "low" if sides == {"min"} else "high"
        if found.setdefault(row.key, side) != side:
            raise SearchError(f"{row.key} is read on both sides by the rows of {row.bench}")
    return found


def worse_figures(sheet, total, worse):
    """The figures at the spirals' sheet L with each key of worse at the worse of the two; a key
    missing from either set is left as the other set gives it, for margins() to refuse."""
    found = dict(sheet)
    for key, side in worse.items():
        if key in sheet and key in total:
            pick = min if side == "low" else max
            found[key] = pick(sheet[key], total[key])
        elif key in sheet:
            del found[key]
    return found


class Search:
    """What a trial needs: the block and its rows, points and benches, the evaluator and its
    caches."""

    def __init__(self, root, block, rows, stretch, points, benches, cells, evaluator=None,
                 run_root=None, parasitics=None, keep_runs=False, designer=False,
                 late_points=(), log=None):
        self.root = Path(root)
        self.block = block
        self.sized = block.sizing()
        self.points = [(corner, float(temp)) for corner, temp in points]
        self.benches = list(benches)
        self.rows = [row for row in rows if row.bench in self.benches]
        if not self.rows:
            raise SearchError(f"no binding row is measured by the benches {', '.join(benches)}")
        self.late_points = list(late_points)
        late_benches = [bench for bench in block.late_benches
                        if self.late_points and bench not in self.benches]
        self.late_benches = late_benches
        self.late_rows = [row for row in rows if row.bench in late_benches]
        self.left_out = [row.name for row in rows
                         if row.bench not in self.benches and row.bench not in late_benches]
        self.stretch = [row for row in stretch if row.bench in self.benches]
        self.late_stretch = [row for row in stretch if row.bench in late_benches]
        self.stretch_left_out = [row.name for row in stretch
                                 if row not in self.stretch and row not in self.late_stretch]
        self.cells = cells
        self.evaluator = evaluator
        self.run_root = Path(run_root) if run_root else self.root / "build" / "size" / "runs"
        self.parasitics = parasitics
        self.keep_runs = keep_runs
        self.designer = bool(designer and block.designer)
        self.space = block.designer if self.designer else block.tunables
        self.log = log or (lambda line: None)
        self.lock = threading.Lock()
        self.kept = {}          # {(bench, values of the tunables its cell reads): {point: figures}}
        self.chosen = {}        # {designer memo: tunables or the rule's reason}
        self.outcomes = {}      # {tunables memo: Outcome}, trials fully measured
        self.runs = 0
        self.cached = {}
        self.both_l = [bench for bench in block.both_l if bench in self.benches + late_benches]
        self.worse = worse_sides(self.rows + self.late_rows + self.stretch + self.late_stretch,
                                 self.both_l)
        for bench in self.benches + late_benches:
            cell = cells.get(bench, "")
            reading = block.reaching(cell) if cell in block.cells else block.keys
            if set(reading) != set(block.keys):
                self.cached[bench] = reading

    def setup(self, batch):
        """What a stored study must match to be resumed."""
        parasitics = None
        if self.parasitics:
            parasitics = hashlib.sha256(Path(self.parasitics).read_bytes()).hexdigest()[:16]
        fixed = copy.deepcopy(self.sized)
        for key in self.block.keys:
            *path, last = key.split(".")
            node = fixed
            for part in path:
                node = node[part]
            node.pop(last, None)
        fixed.pop("chosen_by", None)
        digest = hashlib.sha256(json.dumps(fixed, sort_keys=True).encode()).hexdigest()[:16]
        return {"points": [point_name(p) for p in self.points], "benches": self.benches,
                "late": [self.late_benches, [point_name(p) for p in self.late_points]],
                "coordinates": "designer" if self.designer else "raw",
                "space": [[t.key, t.low, t.high, t.step] for t in self.space],
                "tunables": [[t.key, t.low, t.high, t.step] for t in self.block.tunables],
                "screen": [self.block.screen_points, self.block.screen_reach],
                "stretch": [row.name for row in self.stretch + self.late_stretch],
                "batch": batch,
                "parasitics": parasitics, "sizing": digest}

    # ---- the block's rules

    def tunables_of(self, values, label, tally):
        """The raw tunables of a trial's values; a designer's choice goes through choose()."""
        if not self.designer:
            return dict(values)
        memo = memo_of(values, self.space)
        with self.lock:
            known = self.chosen.get(memo)
        if known is None:
            context = Choice(self.block, self.sized, self.parasitics,
                             self.run_root / label / "choose", self.log)
            try:
                known = self.block.rule("choose")(context, dict(values))
            except ValueError as exc:
                known = f"choose: {exc}"
            tally.simulations += context.simulations
            self._tidy(self.run_root / label)
            with self.lock:
                self.chosen[memo] = known
        if isinstance(known, str):
            raise CandidateFailure(known)
        return check_values(dict(known), self.block.tunables, f"{label}, chosen")

    # ---- the evaluator

    def _call(self, values, benches, points, folder, parasitics, tally, cell_filter=None):
        if self.evaluator is None:
            self.evaluator = default_evaluator()
        with self.lock:
            self.runs += 1
        extra = {"cell_filter": cell_filter} if cell_filter else {}
        results = self.evaluator(self.root, self.block, [dict(values)], points, benches, jobs=1,
                                 run_root=folder, parasitics=parasitics, **extra)
        tally.calls += 1
        tally.simulations += len(points)
        if not isinstance(results, list) or len(results) != 1:
            raise SearchError(f"the evaluator returned {type(results).__name__} for one candidate, "
                              f"not a list of one result")
        result = results[0]
        if isinstance(result, Exception):
            raise CandidateFailure(str(getattr(result, "reason", None) or result))
        if not isinstance(result, dict):
            raise SearchError(f"the evaluator returned {result!r} as a result")
        for point in points:
            if not isinstance(result.get(point), dict):
                raise SearchError(f"the evaluator returned no figures at {point_name(point)}")
        return result

    def measure(self, values, points, label, tally, benches=None):
        """The figures of every bench at the points; a bench whose cell reads only some
        tunables is run once for each set of their values and point."""
        benches = self.benches if benches is None else benches
        figures = {point: {} for point in points}
        live = []
        for bench in benches:
            reading = self.cached.get(bench)
            if reading is None:
                live.append(bench)
                continue
            memo = (bench,) + tuple(values[key] for key in reading)
            with self.lock:
                kept = dict(self.kept.get(memo, {}))
            missing = [point for point in points if point not in kept]
            if missing:
                folder = self.run_root / label / bench
                kept.update(self._call(values, [bench], missing, folder,
                                       self._parasitics_of(bench), tally))
                self._tidy(folder)
                with self.lock:
                    self.kept.setdefault(memo, {}).update(kept)
            for point in points:
                figures[point].update(kept[point])
        for group in ([b for b in live if b not in self.block.own_layout_benches],
                      [b for b in live if b in self.block.own_layout_benches]):
            if not group:
                continue
            folder = self.run_root / label / group[0]
            result = self._call(values, group, points, folder, self._parasitics_of(group[0]),
                                tally)
            self._tidy(folder)
            for point in points:
                figures[point].update(result[point])
            both = [bench for bench in group if bench in self.both_l]
            if both:
                total = self._call(values, both, points, self.run_root / label / "sum",
                                   self._parasitics_of(both[0]), tally, self._sum_filter(values))
                self._tidy(self.run_root / label / "sum")
                for point in points:
                    figures[point] = worse_figures(figures[point], total[point], self.worse)
        tally.points += len(points)
        return figures

    def _sum_filter(self, values):
        sized = runner.candidate_sizing(self.block, self.sized, dict(values))
        ratios = spiral_scale.sum_ratios(sized, self.block.name)
        return lambda text: spiral_scale.scale_spirals(text, ratios, every=True)

    def _parasitics_of(self, bench):
        return None if bench in self.block.own_layout_benches else self.parasitics

    def outcome(self, figures, points, late=False):
        return outcome_of(self.rows, self.stretch, figures, points, self.late_rows,
                          self.late_stretch, self.late_points, late)

    def _tidy(self, folder):
        if not self.keep_runs and Path(folder).is_dir():
            shutil.rmtree(folder, ignore_errors=True)

    # ---- a trial

    def run_trial(self, values, label, best, known):
        """A trial's Result: its tunables, then a screen at the best trial's thinnest points,
        then every point, then the late benches if every binding row is met. best is (score,
        limiting point names) of the best trial before this batch, or None; known holds the
        outcomes measured before it."""
        began = time.monotonic()
        tally = Tally()
        try:
            tunables = self.tunables_of(values, label, tally)
            memo = memo_of(tunables, self.block.tunables)
            if memo in known:
                return Result("done", tunables, known[memo], tally=tally,
                              seconds=time.monotonic() - began)
            figures = {}
            screen = []
            if best is not None:
                by_name = {point_name(p): p for p in self.points}
                screen = [by_name[name] for name in best[1] if name in by_name]
                screen = screen[:self.block.screen_points]
            if len(screen) == self.block.screen_points and len(screen) < len(self.points):
                figures.update(self.measure(tunables, screen, label, tally))
                screened = self.outcome(figures, screen)
                if screened.score < best[0] - self.block.screen_reach:
                    return Result("pruned", tunables, screened, tally=tally,
                                  seconds=time.monotonic() - began)
            rest = [point for point in self.points if point not in figures]
            figures.update(self.measure(tunables, rest, label, tally))
            found = self.outcome(figures, self.points)
            if found.met and self.late_benches:
                late = self.measure(tunables, self.late_points, label, tally, self.late_benches)
                for point, at in late.items():
                    figures.setdefault(point, {}).update(at)
                found = self.outcome(figures, self.points, late=True)
            with self.lock:
                self.outcomes[memo] = found
            return Result("done", tunables, found, tally=tally, seconds=time.monotonic() - began)
        except CandidateFailure as exc:
            return Result("failed", reason=exc.reason, tally=tally,
                          seconds=time.monotonic() - began)
        finally:
            self._tidy(self.run_root / label)


# ---- STORAGE ----

def shown_url(url, root=None):
    """The URL without its password, and an SQLite file under root as a path from root."""
    text = re.sub(r"(//[^:/@]*:)[^@/]*@", r"\1***@", str(url))
    if root is not None and text.startswith("sqlite:///"):
        path = Path(text[len("sqlite:///"):])
        if path.is_absolute() and path.is_relative_to(Path(root).resolve()):
            return "sqlite:///" + str(path.relative_to(Path(root).resolve()))
    return text


def default_storage(out_dir, block_name):
    return f"sqlite:///{(Path(out_dir) / f'{block_name}.db').resolve()}"


def open_storage(url):
    import sqlalchemy.engine
    try:
        parsed = sqlalchemy.engine.make_url(url)
    except Exception as exc:
        raise SearchError(f"storage URL {shown_url(url)!r} can't be parsed: expected an RDB URL "
                          f"such as sqlite:///build/size/lna.db or "
                          f"postgresql://user@host/db") from exc
    if parsed.get_backend_name() == "sqlite" and parsed.database not in (None, "", ":memory:"):
        Path(parsed.database).parent.mkdir(parents=True, exist_ok=True)
    try:
        return optuna.storages.RDBStorage(url)
    except Exception as exc:
        raise SearchError(f"storage URL {shown_url(url)!r}: {type(exc).__name__}: {exc}") from exc


def open_study(storage, name, setup, sampler):
    study = optuna.create_study(study_name=name, storage=storage, sampler=sampler,
                                direction="maximize", load_if_exists=True)
    stored = study.user_attrs.get("setup")
    if stored is None:
        study.set_user_attr("setup", setup)
    elif stored != setup:
        changed = sorted(key for key in set(stored) | set(setup)
                         if stored.get(key) != setup.get(key))
        raise SearchError(f"study {name} was run with other {', '.join(changed)}; "
                          f"resume it with the same set-up or name a new study")
    return study


ENDED = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.PRUNED,
         optuna.trial.TrialState.FAIL)


def finished(study, stage):
    return [trial for trial in study.get_trials(deepcopy=False)
            if trial.user_attrs.get("stage") == stage and trial.state in ENDED]


def completed(study):
    return [trial for trial in study.get_trials(deepcopy=False)
            if trial.state == optuna.trial.TrialState.COMPLETE and not failed(trial)]


# A trial whose rules or simulations fail is told to the sampler at this score, below any
# measured one, so that TPE learns the region as bad instead of drawing it again (a FAIL trial
# is left out of TPE's model). The trial keeps its reason and counts as failed in every report.
FAILED_SCORE = -10.0


def failed(trial):
    return trial.state == optuna.trial.TrialState.FAIL or bool(trial.user_attrs.get("failed"))


def best_of(trials):
    done = [trial for trial in trials
            if trial.state == optuna.trial.TrialState.COMPLETE and not failed(trial)]
    return max(done, key=lambda trial: (trial.value, -trial.number)) if done else None


# ---- PROGRESS ----

def trial_line(trial, best, done=None, total=None):
    stage = trial.user_attrs.get("stage", "search")
    head = f"trial {trial.number + 1} ({stage}" + (f", {done} of {total})" if total else ")")
    if failed(trial):
        now = f"failed: {trial.user_attrs.get('fail_reason', 'no reason stored')}"
    elif trial.state == optuna.trial.TrialState.PRUNED:
        now = (f"stopped after the screen, worst {trial.user_attrs['worst']:+.4f} "
               f"({trial.user_attrs['limiting']})")
    else:
        now = f"worst {trial.user_attrs['worst']:+.4f} ({trial.user_attrs['limiting']})"
    if best is None:
        return f"{head}: {now}; no trial measured yet"
    return (f"{head}: {now}; best {best.user_attrs['worst']:+.4f} "
            f"({best.user_attrs['limiting']}, trial {best.number + 1})")


# ---- THE STUDY ----

# A trial of every corner costs about a minute, so TPE's own model takes over after 5 random
# draws, not optuna's default of 10.
TPE_STARTUP = 5
# Trials are asked a batch at a time and told in their order, so the study is the same whatever
# the number of jobs.
BATCH = 4


def sampler_of(kind, seed):
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed, n_startup_trials=TPE_STARTUP)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SearchError(f"sampler {kind!r}: expected tpe or random")


def tell(study, trial, result, stage):
    """Store a trial's Result in the study: a score, a stop after the screen, or a failure."""
    trial.set_user_attr("stage", stage)
    trial.set_user_attr("simulations", result.tally.simulations)
    trial.set_user_attr("points_run", result.tally.points)
    trial.set_user_attr("seconds", round(result.seconds, 3))
    if result.kind == "failed":
        trial.set_user_attr("fail_reason", result.reason)
        trial.set_user_attr("failed", True)
        study.tell(trial, FAILED_SCORE)
        return
    outcome = result.outcome
    least = outcome.least
    trial.set_user_attr("tunables", result.tunables)
    trial.set_user_attr("worst", least.margin)
    trial.set_user_attr("limiting", least.where())
    trial.set_user_attr("met", outcome.met)
    trial.set_user_attr("figures", outcome.figures)
    trial.set_user_attr("limits", outcome.limits())
    if outcome.met and outcome.stretch:
        trial.set_user_attr("stretch_worst", worst(outcome.stretch).margin)
        trial.set_user_attr("stretch_limiting", worst(outcome.stretch).where())
    if result.kind == "pruned":
        trial.set_user_attr("screened", True)
        trial.report(outcome.score, 0)
        study.tell(trial, state=optuna.trial.TrialState.PRUNED)
        return
    study.tell(trial, outcome.score)


def run_batch(search, study, batch_values, stage, jobs, progress, total=None):
    """Ask a trial for each entry of batch_values (None: the sampler draws it), run them on jobs
    workers, tell them in order. Returns the trials told."""
    space = distributions(search.space)
    asked = []
    for values in batch_values:
        if values is not None:
            study.enqueue_trial(values, skip_if_exists=False)
        trial = study.ask(space)
        asked.append((trial, {key: trial.params[key] for key in space}))
    best = best_of(study.get_trials(deepcopy=False))
    snapshot = (best.value, best.user_attrs.get("limits", [])) if best is not None else None
    known = dict(search.outcomes)
    began = time.monotonic()

    def work(item):
        trial, values = item
        values = {t.key: t.snap(values[t.key]) for t in search.space}
        return search.run_trial(values, f"trial_{trial.number:04d}", snapshot, known)

    if jobs == 1 or len(asked) == 1:
        results = [work(item) for item in asked]
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(asked))) as pool:
            results = list(pool.map(work, asked))
    wall = (time.monotonic() - began) / len(asked)
    told = []
    for (trial, _), result in zip(asked, results):
        trial.set_user_attr("wall_s", round(wall, 3))
        tell(study, trial, result, stage)
        frozen = study.get_trials(deepcopy=False)[trial.number]
        told.append(frozen)
        done = len(finished(study, "search")) if stage == "search" else None
        progress(trial_line(frozen, best_of(study.get_trials(deepcopy=False)), done, total))
    return told


def run_search(search, study, trials, start=None, stop_when_met=False, jobs=1, batch=BATCH,
               progress=print):
    """Trials until the study holds `trials` finished search trials, asked batch at a time;
    the start values go in first. Returns the study."""
    if start is not None and not study.get_trials(deepcopy=False):
        check_values(dict(start), search.space, "start")
    else:
        start = None
    while True:
        if stop_when_met and first_met(study) is not None:
            return study
        done = len(finished(study, "search"))
        if done >= trials:
            return study
        count = min(batch, trials - done)
        entries = [dict(start)] + [None] * (count - 1) if start is not None else [None] * count
        start = None
        run_batch(search, study, entries, "search", jobs, progress, trials)


def polish(search, study, count, progress=print):
    """Nelder-Mead on the continuous coordinates from the best search trial, at most count
    evaluations. Each new point is a trial of stage polish; a point the study already holds is
    not run again, so a resumed polish replays its path without simulating."""
    start = best_of(finished(study, "search"))
    moving = [t for t in search.space if t.continuous]
    if start is None or count <= 0 or not moving:
        return None
    keys = {t.key for t in search.space}
    fixed = {t.key: start.params[t.key] for t in search.space if not t.continuous}
    known = {}
    for trial in study.get_trials(deepcopy=False):
        if trial.state in ENDED and set(trial.params) == keys:
            known[memo_of(trial.params, search.space)] = trial
    spans = np.array([t.high - t.low for t in moving])
    lows = np.array([t.low for t in moving])

    def values_at(x):
        point = np.clip(np.asarray(x), 0.0, 1.0)
        values = dict(fixed)
        for tunable, unit in zip(moving, point):
            values[tunable.key] = tunable.snap(tunable.low + unit * (tunable.high - tunable.low))
        return values

    def cost(x):
        values = values_at(x)
        memo = memo_of(values, search.space)
        if memo not in known:
            known[memo] = run_batch(search, study, [values], "polish", 1, progress)[0]
        trial = known[memo]
        # a failed point is no score: the simplex is only pushed away from it
        if trial.state == optuna.trial.TrialState.COMPLETE and not failed(trial):
            return -trial.value
        if trial.state == optuna.trial.TrialState.PRUNED:
            return -trial.intermediate_values[0]
        return 1e3

    x0 = (np.array([start.params[t.key] for t in moving]) - lows) / spans
    step = 0.05
    simplex = [x0]
    for i in range(len(moving)):
        vertex = x0.copy()
        vertex[i] = vertex[i] + step if vertex[i] + step <= 1.0 else vertex[i] - step
        simplex.append(vertex)
    scipy_optimize.minimize(cost, x0, method="Nelder-Mead",
                            options={"maxfev": count, "initial_simplex": np.array(simplex),
                                     "xatol": 1e-3, "fatol": 1e-5})
    return start


def first_met(study):
    """The number (from 1) of the first trial that meets every binding row at every point, or
    None."""
    for trial in sorted(completed(study), key=lambda trial: trial.number):
        if trial.user_attrs.get("met"):
            return trial.number + 1
    return None


# ---- OUTPUT ----

def history_svg(study, path, width=640, height=320):
    """Worst binding margin of each trial and the best so far; a trial stopped after its screen
    is a hollow mark, a failed trial a cross at the foot."""
    trials = sorted(study.get_trials(deepcopy=False), key=lambda trial: trial.number)
    marks = [(t.number + 1, t.user_attrs.get("worst"), "failed" if failed(t) else t.state,
              t.user_attrs.get("stage"))
             for t in trials if t.state in ENDED]
    values = [m[1] for m in marks if m[1] is not None]
    if not marks:
        raise SearchError("no finished trial to plot")
    low = min(values + [0.0]) if values else -1.0
    high = max(values + [0.0]) if values else 1.0
    if high - low < 1e-9:
        high = low + 1.0
    pad = 0.05 * (high - low)
    low, high = low - pad, high + pad
    left, right, top, bottom = 60, 15, 15, 40
    last = max(m[0] for m in marks)

    def x(n):
        return left + (width - left - right) * (n - 1) / max(last - 1, 1)

    def y(v):
        return top + (height - top - bottom) * (high - v) / (high - low)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{left}" y1="{y(0):.1f}" x2="{width - right}" y2="{y(0):.1f}" '
             f'stroke="#999" stroke-dasharray="4 3"/>',
             f'<text x="{left - 5}" y="{y(0) + 4:.1f}" text-anchor="end">0</text>',
             f'<text x="{left - 5}" y="{y(high) + 10:.1f}" text-anchor="end">{high:.3g}</text>',
             f'<text x="{left - 5}" y="{y(low):.1f}" text-anchor="end">{low:.3g}</text>',
             f'<text x="{(left + width - right) / 2:.0f}" y="{height - 8}" '
             f'text-anchor="middle">trial</text>',
             f'<text x="{left}" y="{height - 8}">1</text>',
             f'<text x="{width - right}" y="{height - 8}" text-anchor="end">{last}</text>',
             f'<text x="14" y="{(top + height - bottom) / 2:.0f}" text-anchor="middle" '
             f'transform="rotate(-90 14 {(top + height - bottom) / 2:.0f})">worst margin</text>']
    best, line = None, []
    for number, value, state, stage in marks:
        if state == "failed" or value is None:
            cx, cy = x(number), y(low) - 4
            parts.append(f'<path d="M{cx - 3:.1f},{cy - 3:.1f}l6,6m0,-6l-6,6" stroke="#c00"/>')
            continue
        colour = "#1f5fbf" if stage == "search" else "#e08000"
        if state == optuna.trial.TrialState.PRUNED:
            parts.append(f'<circle cx="{x(number):.1f}" cy="{y(value):.1f}" r="2.5" '
                         f'fill="none" stroke="{colour}"/>')
            continue
        parts.append(f'<circle cx="{x(number):.1f}" cy="{y(value):.1f}" r="2.5" '
                     f'fill="{colour}"/>')
        best = value if best is None else max(best, value)
        line.append(f"{x(number):.1f},{y(best):.1f}")
    if line:
        parts.append(f'<polyline points="{" ".join(line)}" fill="none" stroke="#222"/>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")
    return path


RULE_TEXT = (
    "Trials are ranked in two tiers. A trial that misses a binding row (the specification's or "
    "our own) scores its worst normalised margin over every such row, corner and temperature, "
    "plus a hundredth of the least margin of any other row (that term held at most 0.5). A "
    "trial that meets every binding row scores {tier:g} plus the same figure over {over}, held "
    "at {floor:g} or above, so it always ranks above one that misses. A trial whose rules or "
    "simulations fail is told to the sampler at {failed:g}, below every measured trial, and "
    "counts as failed.")


def report_text(search, study, best, run):
    block = search.block.name
    least = best.user_attrs["limiting"]
    start = min((t for t in study.get_trials(deepcopy=False) if t.state in ENDED),
                key=lambda trial: trial.number)
    trials = study.get_trials(deepcopy=False)
    lines = [f"# {block} sizing search ({run})", "",
             f"Best trial {best.number + 1} of {len(trials)}, worst margin "
             f"{best.user_attrs['worst']:+.4f}, limited by {least}."]
    if "worst" in start.user_attrs:
        lines += [f"The first trial (trial {start.number + 1}) had "
                  f"{start.user_attrs['worst']:+.4f}, limited by "
                  f"{start.user_attrs['limiting']}."]
    stretch = [row.name for row in search.stretch + search.late_stretch]
    over = (f"the stretch rows ({', '.join(stretch)})" if stretch
            else "the binding rows again, since no stretch row is measured")
    lines += ["", RULE_TEXT.format(tier=STRETCH_TIER, floor=STRETCH_FLOOR, over=over,
                                       failed=FAILED_SCORE), ""]
    if best.user_attrs.get("stretch_limiting"):
        lines += [f"The best trial's thinnest stretch row: {best.user_attrs['stretch_limiting']}"
                  f" ({best.user_attrs['stretch_worst']:+.4f}).", ""]
    coordinates = "the designer's coordinates" if search.designer else "the raw tunables"
    lines += [f"The search drew {', '.join(t.key for t in search.space)} ({coordinates}).", ""]
    if search.left_out:
        lines += [f"Binding rows not measured in this search: {', '.join(search.left_out)}.", ""]
    if search.late_benches:
        late = [row.name for row in search.late_rows + search.late_stretch]
        lines += [f"Rows measured only on trials that meet every other binding row, at "
                  f"{', '.join(point_name(p) for p in search.late_points)}: "
                  f"{', '.join(late)}.", ""]
    if search.stretch_left_out:
        lines += [f"Stretch rows not measured: {', '.join(search.stretch_left_out)}.", ""]
    temps = sorted({temp for _, temp in search.points})
    head = "| row | limit | corner | " + " | ".join(f"{t:g} C" for t in temps) + " |"
    lines += ["Value (margin) of every row at every point of the search:", "", head,
              "|" + "---|" * (3 + len(temps))]
    figures = best.user_attrs["figures"]
    for row in search.rows + search.late_rows + search.stretch + search.late_stretch:
        limit = ", ".join(f"{'>=' if side == 'min' else '<='} {value:g}"
                          for side, value, _ in row.limits)
        for corner in dict.fromkeys(corner for corner, _ in search.points):
            cells = []
            for temp in temps:
                at = figures.get(point_name((corner, temp)), {})
                if temp not in row.temps or row.key not in at:
                    cells.append("")
                    continue
                cells.append(f"{at[row.key]:.4g} ({row.margin(at[row.key]):+.3f})")
            lines.append(f"| {row.name} | {limit} | {corner} | " + " | ".join(cells) + " |")
    lost = [t for t in trials if failed(t)]
    pruned = [t for t in trials if t.state == optuna.trial.TrialState.PRUNED]
    running = [t for t in trials if t.state == optuna.trial.TrialState.RUNNING]
    ended = [t for t in trials if t.state in ENDED]
    searched = best_of(finished(study, "search"))
    lines += ["", f"Trials: {len(finished(study, 'search'))} search and "
                  f"{len(finished(study, 'polish'))} polish finished, {len(lost)} of them "
                  f"failed, {len(pruned)} stopped after the screen of "
                  f"{search.block.screen_points} points, {len(running)} still marked running "
                  f"(a run killed or still going)."]
    if ended:
        found = figures_per_trial(ended)
        lines += [f"Simulations per trial: {found['simulations']:.1f} ngspice runs; "
                  f"{found['seconds']:.1f} s of a worker and {found['wall_s']:.1f} s of wall "
                  f"time per trial."]
    met = first_met(study)
    lines += [f"First trial to meet every binding row at every point: "
              f"{met if met else 'none'}."]
    if searched is not None and finished(study, "polish"):
        lines += [f"The best search trial (trial {searched.number + 1}) had "
                  f"{searched.user_attrs['worst']:+.4f}, and the polish ended at "
                  f"{best.user_attrs['worst']:+.4f}."]
    lines += ["", "![trial history](history.svg)", ""]
    return "\n".join(lines)


def figures_per_trial(trials):
    """Mean simulations, worker seconds and wall seconds of the trials given."""
    count = max(len(trials), 1)
    return {name: sum(t.user_attrs.get(name, 0) for t in trials) / count
            for name in ("simulations", "seconds", "wall_s")}


def bench_table(storage, names):
    """A Markdown table of studies: trials to the first trial that meets every binding row, the
    best worst margin, trials run, and simulations and wall time per trial."""
    lines = ["| study | first trial to meet every row | best worst margin | trials | stopped "
             "after the screen | failed | simulations per trial | wall time per trial |",
             "|---|---|---|---|---|---|---|---|"]
    for name in names:
        try:
            study = optuna.load_study(study_name=name, storage=storage)
        except KeyError:
            raise SearchError(f"no study {name} in {shown_url(storage)}") from None
        trials = [t for t in study.get_trials(deepcopy=False) if t.state in ENDED]
        if not trials:
            raise SearchError(f"study {name}: no finished trial")
        best = best_of(trials)
        met = first_met(study)
        found = figures_per_trial(trials)
        best_text = (f"{best.user_attrs['worst']:+.3f} ({best.user_attrs['limiting']}, trial "
                     f"{best.number + 1})" if best else "none measured")
        states = [t.state for t in trials]
        lines.append(f"| {name} | {met if met else f'none in {len(trials)}'} | {best_text} | "
                     f"{len(trials)} | {states.count(optuna.trial.TrialState.PRUNED)} | "
                     f"{sum(failed(t) for t in trials)} | "
                     f"{found['simulations']:.1f} | {found['wall_s']:.1f} s |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python -m haven_sizer.optimise")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="Markdown table of studies in one storage")
    table.add_argument("--storage", required=True)
    table.add_argument("--out", help="file to write the table into as well")
    table.add_argument("studies", nargs="+")
    args = parser.parse_args(argv)
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    try:
        text = bench_table(args.storage, args.studies)
    except SearchError as exc:
        print(f"optimise: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if args.out:
        Path(args.out).write_text(f"<!-- Generated by python -m haven_sizer.optimise table; do "
                                  f"not edit. -->\n" + text)
    return 0


def write_outputs(search, study, out_dir, run):
    from . import runner
    out_dir = Path(out_dir)
    best = best_of(study.get_trials(deepcopy=False))
    if best is None:
        raise SearchError(f"study {study.study_name}: no trial was measured")
    values = best.user_attrs["tunables"]
    data = runner.candidate_sizing(search.block, search.sized, values, f"trial {best.number + 1}")
    data["chosen_by"] = f"{run}, trial {best.number + 1}"
    data["search"] = {
        "run": run,
        "trial": best.number + 1,
        "worst_margin": best.user_attrs["worst"],
        "limiting": best.user_attrs["limiting"],
        "met": best.user_attrs["met"],
        "coordinates": "designer" if search.designer else "raw",
        "drawn": dict(best.params),
        "tunables": values,
        "points": [point_name(p) for p in search.points],
        "benches": search.benches,
        "rows_left_out": search.left_out,
        "figures": best.user_attrs["figures"],
    }
    generator = GENERATOR.replace("BLOCK", search.block.name)
    sizing_path = report.write_generated_yaml(out_dir / f"{search.block.name}.yaml", generator,
                                              data)
    history_svg(study, out_dir / "history.svg")
    text = report_text(search, study, best, run)
    report_path = out_dir / "report.md"
    report_path.write_text(f"<!-- Generated by {generator}; do not edit. -->\n" + text)
    return sizing_path, report_path, best


# ---- COMMAND ----

def size(root, block, trials, seed, storage=None, study_name=None, sampler="tpe",
         polish_count=20, points=None, benches=None, parasitics="block", start="sizing",
         out_dir=None, evaluator=None, jobs=1, batch=BATCH, stop_when_met=False,
         keep_runs=False, coordinates="designer", progress=print):
    """The search from the command line's arguments; returns (best trial, study, written).
    parasitics "block" takes the block's own parasitic file, None none."""
    root = Path(root)
    for name, value in (("--trials", trials), ("--jobs", jobs), ("--batch", batch)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SearchError(f"{name} {value!r}: expected a whole number of at least 1")
    if coordinates not in ("designer", "raw"):
        raise SearchError(f"coordinates {coordinates!r}: designer or raw")
    try:
        block = block_mod.of(root, block)
        table = spec_mod.load_config(block.config, root)
    except InputError as exc:
        raise SearchError(str(exc)) from exc
    if coordinates == "designer" and not block.designer:
        raise SearchError(f"{block.path}: has no designer section, so only raw coordinates")
    rows = rows_of(table, block.scales)
    stretch = stretch_rows(table, block.stretch, block.scales)
    points = points or points_of(table, rows)
    cells = {name: bench.get("cell", "") for name, bench in table.benches().items()}
    if benches is None:
        benches = list(dict.fromkeys(row.bench for row in rows
                                     if row.bench not in block.late_benches))
        late_points = block.late_points
    else:
        late_points = ()
    unknown = [bench for bench in benches if bench not in cells]
    if unknown:
        raise SearchError(f"bench(es) {', '.join(unknown)}: not in {table.path}")
    if parasitics == "block":
        parasitics = block.parasitics
    out_dir = Path(out_dir) if out_dir else root / "build" / "size"
    url = storage or default_storage(out_dir, block.name)
    name = study_name or f"{block.name}-{coordinates}-{sampler}-seed{seed}"
    search = Search(root, block, rows, stretch, points, benches, cells, evaluator,
                    out_dir / "runs" / name, parasitics, keep_runs, coordinates == "designer",
                    late_points)
    if start == "sizing":
        first = values_of(search.sized, search.space, snap=search.designer)
    elif start in (None, "none"):
        first = None
    else:
        first = start_values(search, start)
    began = time.monotonic()
    # each trial's own line names a failure's reason; optuna's would add a traceback
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    study = open_study(open_storage(url), name, search.setup(batch), sampler_of(sampler, seed))
    # a resumed run draws afresh, so it must not repeat the first run's draws
    study.sampler = sampler_of(sampler, seed + len(finished(study, "search")))
    run_search(search, study, trials, first, stop_when_met, jobs, batch, progress)
    if not stop_when_met:
        polish(search, study, polish_count, progress)
    run = f"study {name} in {shown_url(url, root)}, {sampler} seed {seed}, {trials} trials"
    written = write_outputs(search, study, out_dir, run)
    progress(f"{len(study.trials)} trials in {time.monotonic() - began:.0f} s; "
             f"{search.runs} evaluator calls")
    return written[2], study, written[:2]


if __name__ == "__main__":
    raise SystemExit(main())
