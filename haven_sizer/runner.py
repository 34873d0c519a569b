import argparse
import concurrent.futures
import copy
import json
import math
import os
import random
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import yaml

from . import bench as bench_mod
from . import block as block_mod
from . import corners, netlist, ngspice, parasitics, report, sizing
from . import spec as spec_mod
from .deck_text import echoed_figures, split_control
from .errors import InputError, RunnerError, SizingError


# ngspice time allowed: a bench's load, and each candidate's run of one bench
LOAD_TIMEOUT_S = 600
SEGMENT_TIMEOUT_S = 600

_MARK = "@@runner"
_MARK_LINE = re.compile(rf"^{_MARK} (begin|end) (\d+) ([A-Za-z_][A-Za-z0-9_]*)$")
_DONE = f"{_MARK} done"
_SET = re.compile(r"^\s*(?:set|foreach)\s+([A-Za-z_][A-Za-z0-9_]*)", re.M)
_RELOADED = "Reset re-loads circuit"


class CandidateFailed(Exception):
    """A candidate that was not measured; reason says why, candidate is its index in the call."""

    def __init__(self, candidate, reason):
        super().__init__(f"candidate {candidate}: {reason}")
        self.candidate = candidate
        self.reason = reason


# ---- CANDIDATES ----

def _node(data, key):
    *path, last = key.split(".")
    node = data
    for part in path:
        if not isinstance(node, dict) or part not in node:
            raise KeyError(key)
        node = node[part]
    if not isinstance(node, dict) or last not in node:
        raise KeyError(key)
    return node, last


def _get(data, key):
    node, last = _node(data, key)
    return node[last]


def tunables(block, sized):
    """The sizing's tunable values by dotted key."""
    found = {}
    for key in block.keys:
        try:
            found[key] = _get(sized, key)
        except KeyError:
            raise SizingError("sizing", key, "missing") from None
    return found


def _as_printed(key, value):
    # the netlist prints lengths on the 1 nm grid; the runner takes a candidate as printed, so
    # that a fresh deck and the reused one hold the same circuit
    if key.endswith("_um"):
        return float(netlist.um(value))
    return value


def candidate_sizing(block, sized, candidate, label="candidate"):
    """The whole sizing of a candidate (tunable overrides by dotted key, or a whole sizing whose
    other values follow its tunables by the block's rule); raises SizingError at a garbled key
    or value."""
    if not isinstance(candidate, dict):
        raise SizingError(label, None, f"{candidate!r} is not a mapping of tunables")
    whole = "devices" in candidate
    overrides = tunables(block, candidate) if whole else candidate
    data = copy.deepcopy(sized)
    for key, value in overrides.items():
        if key not in block.keys:
            raise SizingError(label, key, "is not a tunable")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(label, key, f"{value!r} is not a number")
        if not math.isfinite(value):
            raise SizingError(label, key, f"{value!r} is not a finite number")
        node, last = _node(data, key)
        node[last] = _as_printed(key, value)
    block.follow(sized, data)
    sizing.check(data, label)

    if whole:
        given = {k: v for k, v in candidate.items() if k != "chosen_by"}
        made = {k: v for k, v in data.items() if k != "chosen_by"}
        differs = _first_difference(made, given)
        if differs:
            raise SizingError(label, differs, "differs from what the candidate's tunables give; "
                                              "the runner changes tunables only")
    return data


def _first_difference(made, given, prefix=""):
    if isinstance(made, dict) and isinstance(given, dict):
        for key in sorted(set(made) | set(given), key=str):
            where = f"{prefix}{key}"
            if key not in made or key not in given:
                return where
            found = _first_difference(made[key], given[key], where + ".")
            if found:
                return found
        return None
    if isinstance(made, (int, float)) and isinstance(given, (int, float)) \
            and not isinstance(given, bool):
        return None if math.isclose(made, given, rel_tol=1e-9, abs_tol=1e-12) else prefix[:-1]
    return None if made == given else prefix[:-1]


# ---- PARASITIC FILE ----

def load_parasitics(path, block):
    """A parasitic file, its names those of the block's places file."""
    if block.places is None:
        raise RunnerError(f"{block.path}: names no places file, so no parasitic file can be "
                          f"placed")
    return parasitics.load(path, parasitics.load_places(block.places))


# ---- RENDERING ----

class _Call:
    """What every run of one call shares: the project's files, the points and the benches."""

    def __init__(self, root, block, points, benches, jobs, parasitics, cell_filter=None):
        self.root = Path(root)
        self.block = block_mod.of(root, block)
        self.spec = spec_mod.load(self.block.limits)
        self.sized = self.block.sizing()
        self.params = self.block.keys + self.block.follows
        self.points = self._points(points)
        self.benches = self._benches(benches)
        if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
            raise RunnerError(f"jobs = {jobs!r}: must be a whole number, at least 1")
        self.jobs = jobs
        self.parasitics = None if parasitics is None else load_parasitics(parasitics,
                                                                               self.block)
        self.cell_filter = cell_filter
        self.environments = {}
        for tool in ("ngspice", "stdbuf"):
            if shutil.which(tool) is None:
                raise ngspice.NgspiceError(f"{tool} is not on PATH: no candidate can be run")
        ngspice.kit_spiceinit()

    def _points(self, points):
        points = list(points)
        if not points:
            raise RunnerError("no points to run")
        for point in points:
            if not isinstance(point, (tuple, list)) or len(point) != 2:
                raise RunnerError(f"point {point!r} is not (corner, temperature)")
            corner, temp = point
            if isinstance(temp, bool) or not isinstance(temp, (int, float)) \
                    or not math.isfinite(temp):
                raise RunnerError(f"point {point!r}: the temperature is not a number")
            corners.header(self.spec, corner, temp)
        if len(set(map(tuple, points))) != len(points):
            raise RunnerError("a point is named twice")
        return [tuple(point) for point in points]

    def _benches(self, benches):
        benches = list(benches)
        if not benches:
            raise RunnerError("no benches to run")
        if len(set(benches)) != len(benches):
            raise RunnerError("a bench is named twice")
        for name in benches:
            if not isinstance(name, str) \
                    or not (self.block.folder / "benches" / f"{name}.sp.j2").is_file():
                raise RunnerError(f"{name!r} is not a bench of blocks/{self.block.name}/benches")
        return benches

    def sizings(self, candidates):
        """Each candidate's sizing, or the reason it is garbled."""
        found = []
        for index, candidate in enumerate(candidates):
            try:
                found.append(candidate_sizing(self.block, self.sized, candidate, "tunables"))
            except SizingError as exc:
                found.append(str(exc))
        return found

    def render(self, data, folder):
        """The spiral model and the block's cells into folder and the benches' text, from a
        sizing (plain numbers) or a sizing with_params gave."""
        cells = render_cells(self.block, self.spec, data, folder, self._template,
                             self.cell_filter)
        context = dict(data, spec=self.spec)
        texts = {name: self._template("benches", f"{name}.sp.j2").render(**context)
                 for name in self.benches}
        return cells, texts

    def _template(self, folder, name):
        # one environment per folder, so each template compiles once a call
        if folder not in self.environments:
            self.environments[folder] = netlist.environment(self.block.folder / folder,
                                                            self.parasitics)
        return self.environments[folder].get_template(name)

    def deck(self, text, point, cells, extra=()):
        corner, temp = point
        return bench_mod.standalone(text, self.spec, corner, cells, temp, list(extra))


def render_cells(block, table, data, folder, template, cell_filter=None):
    """The spiral model (if the block has spirals) and each of the block's cells into folder;
    template(folder, name) gives a compiled template."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    context = dict(data, spec=table)
    cells = []
    if block.spiral_f0_row:
        cells.append(netlist.render_spiral_model(folder / netlist.SPIRAL_MODEL,
                                                 table.frequency_hz(block.spiral_f0_row)))
    for cell in block.cells:
        path = folder / f"{cell}.spice"
        text = template("templates", f"{cell}.spice.j2").render(**context)
        if cell_filter:
            text = cell_filter(text)
        netlist.refuse_gnd(text, path.name)
        path.write_text(text)
        cells.append(path)
    return cells


def candidate_cells(root, block, candidate, folder, parasitic_file=None):
    """A candidate's cells as plain netlists (no parameters) with the parasitic file's elements,
    for a run of the block's own."""
    block = block_mod.of(root, block)
    table = spec_mod.load(block.limits)
    data = candidate_sizing(block, block.sizing(), dict(candidate), "candidate")
    loaded = load_parasitics(parasitic_file, block) if parasitic_file else None
    env = netlist.environment(block.folder / "templates", loaded)
    return render_cells(block, table, data, folder, lambda _, name: env.get_template(name))


def point_tag(point):
    corner, temp = point
    return f"{corner}_{temp:g}".replace("-", "m").replace(".", "p")


def _shell_variables(control):
    return sorted(set(_SET.findall("\n".join(control))))


def _number_text(value):
    return str(value) if isinstance(value, int) else repr(float(value))


# ---- NGSPICE ----

def _spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = ngspice.kit_spiceinit().read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def _run_ngspice(deck, timeout_s):
    """Run a deck in its folder with stdout and stderr in one stream, each line-buffered so an
    error line lands inside the candidate's markers; return (output, exit code or None)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise ngspice.NgspiceError("ngspice is not on PATH")
    # ngspice writes errors to stderr unbuffered and echo lines to a block-buffered stdout;
    # stdbuf makes both line-buffered so the order in the pipe is the order they were written
    stdbuf = shutil.which("stdbuf")
    if stdbuf is None:
        raise ngspice.NgspiceError("stdbuf is not on PATH: the output can't be split per candidate")
    env = dict(os.environ, PDK=ngspice.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([stdbuf, "-oL", "-eL", exe, "-b", deck.name], cwd=deck.parent,
                                env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout_s)
        output, code = result.stdout, result.returncode
    except subprocess.TimeoutExpired as exc:
        output = exc.stdout.decode(errors="replace") if isinstance(exc.stdout, bytes) \
            else (exc.stdout or "")
        output += f"\n{_MARK} timed out after {timeout_s} s\n"
        code = None
    deck.with_suffix(".out").write_text(output)
    return output, code


# ---- BATCH DECK ----

class Circuit:
    """One bench circuit in the batch deck and the candidates run on it."""

    def __init__(self, bench, members, circuit, control, params):
        self.bench = bench
        self.members = members
        self.circuit = circuit
        self.control = control
        self.params = params            # {index: {name: value}}
        self.title = circuit[0]
        self.expected = echoed_figures(control)

    def script(self):
        lines = []
        variables = _shell_variables(self.control)
        for index in self.members:
            lines.append(f'echo "{_MARK} begin {index} {self.bench}"')
            lines.append("destroy all")
            if variables:
                lines.append("unset " + " ".join(variables))
            for name, value in self.params[index].items():
                lines.append(f"alterparam {name} = {_number_text(value)}")
            lines.append("reset")
            lines += self.control
            lines.append(f'echo "{_MARK} end {index} {self.bench}"')
        return lines


def batch_deck(blocks, folder, tag):
    """The point's deck: the first block's circuit inline, each later one loaded by source after
    the last is removed (ngspice 45 keeps one deck for alterparam, so one circuit at a time)."""
    script = []
    for number, block in enumerate(blocks):
        if number:
            path = folder / f"{tag}_{number}_{block.bench}.cir"
            path.write_text("\n".join(block.circuit + [".end"]) + "\n")
            script += ["remcirc", f"source {path.name}"]
        script += block.script()
    # quit 0 ends the run the same way whether or not the last analysis failed; without it
    # ngspice exits 1 after a failed last analysis and prints an error outside every candidate
    script += [f'echo "{_DONE}"', "quit 0"]
    deck = folder / f"{tag}.sp"
    deck.write_text("\n".join(blocks[0].circuit + [".control"] + script + [".endc", ".end"])
                    + "\n")
    return deck


def split_output(text):
    """The output's lines by (index, bench) segment, the lines outside every ended segment, the
    segment that was begun and never ended (None if none), and whether the run got to its end."""
    segments = {}
    outside = []
    current = None
    lines = []
    done = False
    for line in text.splitlines():
        if line.strip() == _DONE and current is None:
            done = True
            continue
        match = _MARK_LINE.match(line.strip())
        if match:
            kind, index, bench = match.group(1), int(match.group(2)), match.group(3)
            if kind == "begin" and current is None:
                current, lines = (index, bench), []
                continue
            if kind == "end" and current == (index, bench):
                segments[current] = lines
                current = None
                continue
            outside.append(line)
            continue
        (lines if current else outside).append(line)
    if current:
        outside += lines
    return segments, outside, current, done


def _shown(lines, count=3):
    return "; ".join(line.strip() for line in lines[:count])


def read_batch(text, code, blocks):
    """Each candidate's figures ("bench.name") or its reason, from one point's output."""
    segments, outside, open_segment, done = split_output(text)
    everyone = sorted({index for block in blocks for index in block.members})

    death = None
    if code is None or code != 0 or open_segment or not done:
        how = "timed out" if code is None else f"exited {code}" if code else "stopped early"
        where = f" in candidate {open_segment[0]}, bench {open_segment[1]}" if open_segment else ""
        errors = ngspice.error_lines("\n".join(outside))
        death = f"ngspice {how}{where}" + (f": {_shown(errors)}" if errors else "")
    missing = [(index, block.bench) for block in blocks for index in block.members
               if (index, block.bench) not in segments]
    if death is None and missing:
        death = f"ngspice printed no segment for candidate {missing[0][0]}, bench {missing[0][1]}"
    errors = ngspice.error_lines("\n".join(outside))
    if death is None and errors:
        death = f"error outside every candidate: {_shown(errors)}"
    if death:
        return {index: death for index in everyone}

    found = {index: {} for index in everyone}
    for block in blocks:
        for index in block.members:
            if not isinstance(found[index], dict):
                continue
            lines = segments[(index, block.bench)]
            found[index] = _read_segment(lines, block, found[index])
    return found


def _read_segment(lines, block, figures):
    # ngspice prints the title in lower case
    title = block.title.strip().lower()
    if not any(line.strip().startswith(_RELOADED) and title in line.lower() for line in lines):
        return f"{block.bench}: reset did not re-load the circuit, so the candidate's values " \
               f"were not applied"
    # a singular matrix that gmin stepping carried through is no failure
    errors = ngspice.error_lines("\n".join(lines), recovered=True)
    if errors:
        return f"{block.bench}: {len(errors)} error line(s): {_shown(errors)}"
    try:
        printed = ngspice.parse_figures("\n".join(lines), f"bench {block.bench}")
    except ngspice.NgspiceError as exc:
        return str(exc)
    absent = [name for name in block.expected if name not in printed]
    if absent:
        return f"{block.bench}: printed no {', '.join(absent)}"
    figures.update({f"{block.bench}.{name}": value for name, value in printed.items()})
    return figures


# ---- WORKERS ----

def _spread(points, jobs):
    """Points by worker: point i goes to worker i mod the number of workers."""
    count = min(jobs, len(points))
    return [points[worker::count] for worker in range(count)]


def _in_workers(work, shares):
    # each worker is a thread that runs its own ngspice processes one at a time, so no more
    # than jobs simulations run at once
    if len(shares) == 1:
        return [work(0, shares[0])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(shares)) as pool:
        futures = [pool.submit(work, worker, share) for worker, share in enumerate(shares)]
        return [future.result() for future in futures]


def _results(candidates, sizings, by_point):
    results = []
    for index in range(len(candidates)):
        if isinstance(sizings[index], str):
            results.append(CandidateFailed(index, sizings[index]))
            continue
        reasons = [f"{point[0]} {point[1]:g} C: {found[index]}"
                   for point, found in by_point.items() if isinstance(found[index], str)]
        if reasons:
            more = f" (and {len(reasons) - 2} more points)" if len(reasons) > 2 else ""
            results.append(CandidateFailed(index, "; ".join(reasons[:2]) + more))
        else:
            results.append({point: found[index] for point, found in by_point.items()})
    return results


class _Folder:
    def __init__(self, run_root):
        self.given = run_root is not None
        self.path = Path(run_root) if self.given else Path(tempfile.mkdtemp(prefix="haven-runner-"))

    def __enter__(self):
        self.path.mkdir(parents=True, exist_ok=True)
        return self.path

    def __exit__(self, *exc):
        if not self.given:
            shutil.rmtree(self.path, ignore_errors=True)


# ---- EVALUATION ----

def evaluate(root, block, candidates, points, benches, jobs=1, run_root=None, parasitics=None,
             cell_filter=None):
    """Figures of each candidate at each point, one ngspice process per point: each bench's
    circuit loads once and every candidate is applied to it with alterparam and reset.
    cell_filter, when given, rewrites each rendered cell's text."""
    def run_point(call, units, params_of, valid, here, point):
        blocks = []
        for bench in call.benches:
            for cells, text, members in units[bench]:
                params = {index: params_of[index] for index in members}
                extra = _param_lines(params[members[0]])
                circuit, control = split_control(call.deck(text, point, cells, extra), bench)
                blocks.append(Circuit(bench, members, circuit, control, params))
        deck = batch_deck(blocks, here, point_tag(point))
        segments = sum(len(block.members) for block in blocks)
        try:
            text, code = _run_ngspice(deck, LOAD_TIMEOUT_S * len(blocks)
                                      + SEGMENT_TIMEOUT_S * segments)
            return read_batch(text, code, blocks)
        except ngspice.NgspiceError as exc:
            return {index: str(exc) for index in valid}

    return _evaluate(root, block, candidates, points, benches, jobs, run_root, parasitics,
                     run_point, setup=_spiceinit, cell_filter=cell_filter)


def _evaluate(root, block, candidates, points, benches, jobs, run_root, parasitics, run_point,
              setup=None, cell_filter=None):
    """Candidates checked and rendered once, then run_point for every point in the workers'
    folders; the figures or reason of each candidate at each point."""
    call = _Call(root, block, points, benches, jobs, parasitics, cell_filter)
    sizings = call.sizings(candidates)
    valid = [index for index, data in enumerate(sizings) if not isinstance(data, str)]
    if not valid:
        return _results(candidates, sizings, {})
    params_of = _params(call.params, sizings, valid)
    with _Folder(run_root) as folder:
        units = _units(call, sizings, valid, folder / "netlists")

        def work(worker, share):
            here = folder / f"worker{worker}"
            if setup is not None:
                setup(here)
            return {point: run_point(call, units, params_of, valid, here, point)
                    for point in share}

        by_point = {}
        for found in _in_workers(work, _spread(call.points, call.jobs)):
            by_point.update(found)
    by_point = {point: by_point[point] for point in call.points}
    return _results(candidates, sizings, by_point)


def _params(keys, sizings, valid):
    return {index: {netlist.param_name(key): _get(sizings[index], key) for key in keys}
            for index in valid}


def _param_lines(params):
    return [f".param {name} = {_number_text(value)}" for name, value in params.items()]


def _units(call, sizings, valid, folder):
    """For each bench, the candidates that share one deck text: [(cells, text, members)]. A value
    that is not a parameter (design.ic_q1_ma) can change a bench's text; such candidates are
    run on a circuit of their own."""
    groups = {}
    for index in valid:
        plain = copy.deepcopy(sizings[index])
        for key in call.params:
            node, last = _node(plain, key)
            node[last] = None
        groups.setdefault(json.dumps(plain, sort_keys=True, default=str), []).append(index)
    units = {bench: {} for bench in call.benches}
    for number, members in enumerate(groups.values()):
        data, _ = netlist.with_params(sizings[members[0]], call.params)
        cells, texts = call.render(data, folder / f"group{number}")
        cell_texts = tuple(path.read_text() for path in cells)
        for bench, text in texts.items():
            key = (cell_texts, text)
            if key not in units[bench]:
                units[bench][key] = (cells, text, [])
            units[bench][key][2].extend(members)
    return {bench: [(cells, text, sorted(members)) for cells, text, members in found.values()]
            for bench, found in units.items()}


def evaluate_fresh(root, block, candidates, points, benches, jobs=1, run_root=None,
                   parasitics=None):
    """The reference: one ngspice process per candidate, point and bench, on the same deck as
    evaluate with the candidate's values in its .param lines, run as signoff runs a bench deck."""
    def run_point(call, units, params_of, valid, here, point):
        found = {index: {} for index in valid}
        for bench in call.benches:
            for cells, text, members in units[bench]:
                for index in members:
                    if isinstance(found[index], str):
                        continue
                    run_dir = here / f"c{index}_{point_tag(point)}_{bench}"
                    run_dir.mkdir(parents=True, exist_ok=True)
                    deck = call.deck(text, point, cells, _param_lines(params_of[index]))
                    (run_dir / f"{bench}.sp").write_text(deck)
                    wanted = echoed_figures(split_control(deck, bench)[1])
                    try:
                        printed = ngspice.run_deck(run_dir / f"{bench}.sp", run_dir, wanted,
                                                   recovered=True)
                    except ngspice.NgspiceError as exc:
                        found[index] = f"{bench}: {exc}"
                        continue
                    found[index].update(
                        {f"{bench}.{name}": value for name, value in printed.items()})
        return found

    return _evaluate(root, block, candidates, points, benches, jobs, run_root, parasitics,
                     run_point)


# ---- THROUGHPUT ----

def sample_candidates(block, sized, count, seed):
    """count candidates within 25% of the sizing's whole tunables and 20% of the others, inside
    each tunable's range and on the grids the netlist prints, from a fixed seed."""
    rng = random.Random(seed)
    values = tunables(block, sized)
    found = []
    for _ in range(count):
        candidate = {}
        for tunable in block.tunables:
            value = values[tunable.key]
            if tunable.whole:
                candidate[tunable.key] = rng.randint(max(tunable.low, round(value * 0.75)),
                                                     min(tunable.high, round(value * 1.25)))
            else:
                drawn = round(value * rng.uniform(0.8, 1.2), 2)
                candidate[tunable.key] = min(max(drawn, tunable.low), tunable.high)
        found.append(candidate)
    return found


def _children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _own_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def _timed(function, *args, **kwargs):
    children, own, wall = _children_cpu_s(), _own_cpu_s(), time.monotonic()
    results = function(*args, **kwargs)
    return results, {"ngspice_cpu_s": _children_cpu_s() - children,
                     "own_cpu_s": _own_cpu_s() - own,
                     "wall_s": time.monotonic() - wall}


def _largest_difference(first, second):
    largest = 0.0
    for one, other in zip(first, second):
        if not isinstance(one, dict) or not isinstance(other, dict):
            continue
        for point, figures in one.items():
            for name, value in figures.items():
                if name not in other[point]:
                    return math.inf
                scale = max(abs(value), abs(other[point][name]))
                if scale:
                    largest = max(largest, abs(value - other[point][name]) / scale)
    return largest


def throughput(root, block, benches, count=20, seed=1, point=("typ", 27.0), run_root=None):
    """Candidate evaluations per CPU-second of the ngspice processes, fresh against batch, on
    the same candidates at one point, one worker each."""
    root = Path(root)
    block = block_mod.of(root, block)
    candidates = sample_candidates(block, block.sizing(), count, seed)
    run_root = Path(run_root) if run_root else None
    fresh, fresh_cost = _timed(evaluate_fresh, root, block, candidates, [point], list(benches),
                               run_root=run_root / "fresh" if run_root else None)
    batch, batch_cost = _timed(evaluate, root, block, candidates, [point], list(benches),
                               run_root=run_root / "batch" if run_root else None)
    summary = {"block": block.name, "candidates": count, "seed": seed,
               "point": [point[0], float(point[1])], "benches": list(benches)}
    for name, results, cost in (("fresh", fresh, fresh_cost), ("batch", batch, batch_cost)):
        summary[name] = dict(cost, failed=sum(isinstance(r, CandidateFailed) for r in results),
                             per_cpu_s=count / cost["ngspice_cpu_s"])
    summary["ratio"] = summary["batch"]["per_cpu_s"] / summary["fresh"]["per_cpu_s"]
    summary["largest_relative_difference"] = _largest_difference(fresh, batch)
    return summary


def _bench_main(args):
    corner, _, temp = args.point.partition(":")
    try:
        point = (corner, float(temp))
    except ValueError:
        raise SystemExit(f"runner: --point {args.point!r} is not CORNER:TEMP") from None
    benches = [name.strip() for name in args.benches.split(",") if name.strip()]
    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    summary = throughput(Path.cwd(), args.block, benches, args.count, args.seed, point,
                         out / "runs")
    print(f"batch runner throughput: {args.count} candidates (seed {args.seed}) at "
          f"{point[0]} {point[1]:g} C, benches {', '.join(benches)}")
    for name, label in (("fresh", "one process per candidate"), ("batch", "batch runner")):
        found = summary[name]
        print(f"  {label}: {found['per_cpu_s']:.3f} evaluations per ngspice CPU-second "
              f"({found['ngspice_cpu_s']:.2f} s ngspice CPU, {found['own_cpu_s']:.2f} s Python "
              f"CPU, {found['wall_s']:.2f} s wall, {found['failed']} failed)")
    print(f"  ratio: {summary['ratio']:.2f} (aim 10)")
    print(f"  largest relative difference of a figure: "
          f"{summary['largest_relative_difference']:.2g}")
    report.write_generated_yaml(out / "throughput.yaml",
                                "python -m haven_sizer.runner bench (make bench-size)", summary)
    if summary["largest_relative_difference"] > 1e-6:
        raise SystemExit("runner: the batch runner's figures differ from the fresh runs' by more "
                         "than 1e-6")
    if summary["fresh"]["failed"] != summary["batch"]["failed"]:
        raise SystemExit("runner: the two runs failed different numbers of candidates")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haven_sizer.runner")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="throughput against one process per candidate")
    bench.add_argument("--count", type=int, default=20)
    bench.add_argument("--seed", type=int, default=1)
    bench.add_argument("--point", default="typ:27", help="CORNER:TEMP")
    bench.add_argument("--block", required=True, help="blocks/BLOCK")
    bench.add_argument("--benches", required=True, help="bench,...")
    bench.add_argument("--out", default="build/bench_size")
    args = parser.parse_args(argv)
    try:
        return _bench_main(args)
    except (InputError, RunnerError, ngspice.NgspiceError) as exc:
        raise SystemExit(f"runner: {exc}")


if __name__ == "__main__":
    sys.exit(main())
