import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from .deck_text import echoed_figures, split_control
from .errors import InputError

SECTIONS = ("node_c_ff", "lead_ph")
UNITS = {"node_c_ff": "f", "lead_ph": "p"}
COUPLING = "coupling_k"
# the series inductor of the engine's spiral model (haven_sizer/templates/spiral_model.jinja)
SPIRAL_MODEL = "inductor2"
SPIRAL_SERIES_L = "L1"


class ParasiticError(InputError):
    """A parasitic file, a places file or a netlist they are put into; key is the dotted key
    (node_c_ff.DRAIN)."""


# ---- PLACES ----

@dataclass(frozen=True)
class Lead:
    name: str
    cell: str
    instance: str       # None for a lead at a port of the cell
    pin: int            # 1 is the instance's first node
    port: str = None    # the cell's port, between which and the cell's own net the lead sits


@dataclass(frozen=True)
class Node:
    name: str
    cell: str
    net: str


@dataclass(frozen=True)
class Top:
    cell: str
    instance: str       # the benches' instance of the cell


@dataclass(frozen=True)
class Coupling:
    name: str
    first: str          # spiral instances of the top cell
    second: str


@dataclass(frozen=True)
class Places:
    path: str
    ground: str
    leads: dict         # {name: Lead}
    nodes: dict         # {name: Node}
    top: Top = None
    couplings: dict = None      # {name: Coupling}

    def names(self, section):
        if section == COUPLING:
            return tuple(self.couplings or ())
        return tuple(self.nodes if section == "node_c_ff" else self.leads)


def _read_yaml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(path, None, f"{what} not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise ParasiticError(path, None, f"not valid YAML: {exc}") from exc
    if data is None:
        data = {}
    if not isinstance(data, dict):
        raise ParasiticError(path, None, "expected a mapping at the top level")
    return data


def _word(path, key, value):
    if not isinstance(value, str) or not value or any(c.isspace() for c in value):
        raise ParasiticError(path, key, f"{value!r} is not a name")
    return value


def load_places(path):
    """A block's places file: for each lead, the cell, instance and pin it sits in series at; for
    each node, the cell and net that its capacitance goes from to the ground net; for each
    coupling, the two spiral instances of the top cell whose series inductors it couples."""
    data = _read_yaml(path, "places file")
    unknown = sorted(set(data) - {"ground", "top", *SECTIONS, COUPLING})
    if unknown:
        raise ParasiticError(path, unknown[0], f"unknown key (only ground, top, node_c_ff, "
                                               f"lead_ph, {COUPLING})")
    ground = _word(path, "ground", data.get("ground"))
    if ground.lower() == "gnd":
        raise ParasiticError(path, "ground", f"{ground} is ngspice's node 0 inside every "
                                             f"subcircuit, so the ground is named VSS (DR-26)")
    found = {}
    for section, fields in (("lead_ph", ("cell", "instance", "pin")), ("node_c_ff", ("cell", "net"))):
        given = data.get(section)
        if not isinstance(given, dict) or not given:
            raise ParasiticError(path, section, "missing, or not a mapping of names to places")
        found[section] = {}
        for name, place in given.items():
            key = f"{section}.{name}"
            _word(path, key, name)
            if section == "lead_ph" and isinstance(place, dict) and sorted(place) == ["cell", "port"]:
                found[section][name] = Lead(name, _word(path, f"{key}.cell", place["cell"]), None,
                                            None, _word(path, f"{key}.port", place["port"]))
                continue
            if not isinstance(place, dict) or sorted(place) != sorted(fields):
                expected = ", ".join(fields)
                if section == "lead_ph":
                    expected += " (or exactly cell, port)"
                raise ParasiticError(path, key, f"expected exactly {expected}")
            if section == "lead_ph":
                pin = place["pin"]
                if isinstance(pin, bool) or not isinstance(pin, int) or pin < 1:
                    raise ParasiticError(path, f"{key}.pin", f"{pin!r} is not a whole number "
                                                             f"from 1")
                found[section][name] = Lead(name, _word(path, f"{key}.cell", place["cell"]),
                                            _word(path, f"{key}.instance", place["instance"]),
                                            pin)
            else:
                found[section][name] = Node(name, _word(path, f"{key}.cell", place["cell"]),
                                            _word(path, f"{key}.net", place["net"]))
    top, couplings = _load_couplings(path, data)
    return Places(str(path), ground, found["lead_ph"], found["node_c_ff"], top, couplings)


def _load_couplings(path, data):
    if COUPLING not in data:
        if "top" in data:
            raise ParasiticError(path, "top", f"given without a {COUPLING} section")
        return None, {}
    top = data.get("top")
    if not isinstance(top, dict) or sorted(top) != ["cell", "instance"]:
        raise ParasiticError(path, "top", "expected exactly cell, instance (the benches' "
                                          "instance of the cell that holds the spirals)")
    top = Top(_word(path, "top.cell", top["cell"]), _word(path, "top.instance", top["instance"]))
    given = data[COUPLING]
    if not isinstance(given, dict) or not given:
        raise ParasiticError(path, COUPLING, "not a mapping of names to pairs of spirals")
    couplings = {}
    for name, pair in given.items():
        key = f"{COUPLING}.{name}"
        _word(path, key, name)
        if not isinstance(pair, list) or len(pair) != 2:
            raise ParasiticError(path, key, "expected a list of two spiral instances")
        first, second = (_word(path, key, instance) for instance in pair)
        if first.lower() == second.lower():
            raise ParasiticError(path, key, f"couples {first} with itself")
        couplings[name] = Coupling(name, first, second)
    return top, couplings


# ---- PARASITIC FILE ----

def load(path, places):
    """A parasitic file as {section: {name: value}}: both sections, every name one of the places
    file's (a name left out is 0), every value a finite number of at least 0. The coupling
    factors are a third section when the places file names couplings: every value a finite
    number above -1 and below 1."""
    data = _read_yaml(path, "parasitic file")
    known = SECTIONS + ((COUPLING,) if places.couplings else ())
    for section in data:
        if section not in known:
            raise ParasiticError(path, section, f"unknown section (only {', '.join(known)})")
    found = {}
    for section in SECTIONS:
        if section not in data:
            raise ParasiticError(path, section, "missing section")
        given = data[section]
        if given is None:
            given = {}
        if not isinstance(given, dict):
            raise ParasiticError(path, section, "expected a mapping of names to values")
        names = places.names(section)
        for name in given:
            if name not in names:
                raise ParasiticError(path, f"{section}.{name}",
                                     f"unknown name (only {', '.join(names)})")
        found[section] = {}
        for name in names:
            value = given.get(name, 0.0)
            key = f"{section}.{name}"
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParasiticError(path, key, f"{value!r} is not a number")
            if not math.isfinite(value) or value < 0:
                raise ParasiticError(path, key, f"{value!r} must be a finite number, at least 0")
            found[section][name] = float(value)
    found[COUPLING] = _load_factors(path, data, places)
    return found


def _load_factors(path, data, places):
    if not places.couplings:
        return {}
    if COUPLING not in data:
        raise ParasiticError(path, COUPLING, "missing section")
    given = data[COUPLING]
    if given is None:
        given = {}
    if not isinstance(given, dict):
        raise ParasiticError(path, COUPLING, "expected a mapping of names to coupling factors")
    names = places.names(COUPLING)
    for name in given:
        if name not in names:
            raise ParasiticError(path, f"{COUPLING}.{name}",
                                 f"unknown name (only {', '.join(names)})")
    found = {}
    for name in names:
        value = given.get(name, 0.0)
        key = f"{COUPLING}.{name}"
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParasiticError(path, key, f"{value!r} is not a number")
        if not (math.isfinite(value) and -1 < value < 1):
            raise ParasiticError(path, key, f"{value!r} must be a finite number above -1 and "
                                            f"below 1")
        found[name] = float(value)
    return found


# ---- NETLIST ----

def _logical(text):
    """The netlist's lines with continuations joined, each with the index of its first line."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((index, line))
    return lines, found


def _subckts(logical, source):
    """{name: (index of .subckt, index of .ends, ports)} of every subcircuit, by lower-case name."""
    found = {}
    open_name = None
    for index, line in logical:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if open_name or len(words) < 2:
                raise ParasiticError(source, None, f"line {index + 1}: .subckt inside a subcircuit "
                                                   f"or without a name")
            open_name = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            start = index
        elif head == ".ends":
            if not open_name:
                raise ParasiticError(source, None, f"line {index + 1}: .ends without .subckt")
            if open_name in found:
                raise ParasiticError(source, None, f"subcircuit {open_name} is defined twice")
            found[open_name] = (start, index, ports)
            open_name = None
    if open_name:
        raise ParasiticError(source, None, f"subcircuit {open_name} has no .ends")
    return found


# nodes of an element by its first letter; a subcircuit's run up to its name
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "m": 4}


def _nodes_of(words):
    """The node words of an element line."""
    plain = [word for word in words[1:] if "=" not in word]
    count = NODE_COUNTS.get(words[0][0].lower())
    return plain[:count] if count else plain[:-1]


def splice(text, values, places, source="netlist"):
    """The netlist with each lead of values in series at its place, each node's capacitance to
    ground and each coupling as a K between its spirals' series inductors; a value of 0 adds
    nothing. Every place must be found exactly once.

    ngspice 45 prefixes a K line inside a subcircuit with the instance's path, so it can't name
    an inductor of a deeper instance. The K lines therefore go at the netlist's top level and
    name the inductors by their flattened names through the benches' instance of the top cell
    (l.xdut.xlg.x1.l1)."""
    lines, logical = _logical(text)
    cells = _subckts(logical, source)
    added = {}
    renamed = {}            # {line index: its words, with the leads' inner nets}
    taken = set()

    for name, lead in places.leads.items():
        value = values["lead_ph"][name]
        if not value:
            continue
        key = f"lead_ph.{name}"
        start, stop, ports = _cell(cells, lead.cell, source, key)
        if lead.port is not None:
            matching = [port for port in ports if port.lower() == lead.port.lower()]
            if len(matching) != 1:
                raise ParasiticError(source, key, f"port {lead.port} found {len(matching)} times "
                                                  f"on subcircuit {lead.cell}")
            port = matching[0]
            if (start, port) in taken:
                raise ParasiticError(source, key, f"port {port} of {lead.cell} already holds a "
                                                  f"lead")
            taken.add((start, port))
            # the port gets the outer name; the cell's own net keeps its name
            words = renamed.setdefault(start, dict(logical)[start].split())
            plain = [position for position, word in enumerate(words[2:], 2) if "=" not in word]
            position = next(position for position in plain if words[position] == port)
            words[position] = f"{port}_{name}"
            added.setdefault(lead.cell.lower(), []).append(
                f"LP_{name} {port}_{name} {port} {value:g}p")
            continue
        hits = [(index, line) for index, line in logical
                if start < index < stop and line.split()
                and line.split()[0].lower() == lead.instance.lower()]
        if len(hits) != 1:
            raise ParasiticError(source, key, f"instance {lead.instance} found {len(hits)} times "
                                              f"in subcircuit {lead.cell}")
        index, line = hits[0]
        nodes = _nodes_of(line.split())
        if lead.pin > len(nodes):
            raise ParasiticError(source, key, f"{lead.instance} has {len(nodes)} nodes, no pin "
                                              f"{lead.pin}")
        if (index, lead.pin) in taken:
            raise ParasiticError(source, key, f"pin {lead.pin} of {lead.instance} already holds "
                                              f"a lead")
        taken.add((index, lead.pin))
        net = nodes[lead.pin - 1]
        inner = f"{net}_{name}"
        words = renamed.setdefault(index, line.split())
        words[_position(words, lead.pin)] = inner
        added.setdefault(lead.cell.lower(), []).append(f"LP_{name} {inner} {net} {value:g}p")

    for name, node in places.nodes.items():
        value = values["node_c_ff"][name]
        if not value:
            continue
        key = f"node_c_ff.{name}"
        start, stop, ports = _cell(cells, node.cell, source, key)
        nets = set(ports)
        for index, line in logical:
            if start < index < stop and line.split() and not line.startswith(("*", ".")):
                nets.update(_nodes_of(line.split()))
        if node.net not in nets:
            raise ParasiticError(source, key, f"net {node.net} is not in subcircuit {node.cell}")
        if places.ground not in nets:
            raise ParasiticError(source, key, f"ground net {places.ground} is not in subcircuit "
                                              f"{node.cell}")
        added.setdefault(node.cell.lower(), []).append(
            f"CP_{name} {node.net} {places.ground} {value:g}f")

    coupled = []
    for name, pair in (places.couplings or {}).items():
        value = values[COUPLING][name]
        if not value:
            continue
        key = f"{COUPLING}.{name}"
        inductors = [_series_inductor(logical, cells, places.top, instance, source, key)
                     for instance in (pair.first, pair.second)]
        coupled.append(f"K_{name} {inductors[0]} {inductors[1]} {value:g}")

    skip = set()
    for index in renamed:
        skip.update(range(index + 1, index + 1 + _continuations(lines, index)))

    # rebuild line by line so comments and layout outside the changed lines stay as they were
    out = []
    ends = {stop: cell for cell, (_, stop, _) in cells.items()}
    for index, line in enumerate(lines):
        if index in skip:
            continue
        if index in renamed:
            out.append(" ".join(renamed[index]))
            continue
        if index in ends and ends[index] in added:
            out.append("* ---- PARASITICS ----")
            out += added[ends[index]]
        out.append(line)
    if coupled:
        out += ["", "* ---- COUPLING ----"] + coupled
    return "\n".join(out) + "\n"


def _series_inductor(logical, cells, top, instance, source, key):
    """The flattened name of a spiral instance's series inductor, as a K line at the deck's top
    level names it: the spiral cell's one inductor, or else the series inductor of its one
    instance of the spiral model."""
    start, stop, _ = _cell(cells, top.cell, source, key)
    hits = [line.split() for index, line in logical
            if start < index < stop and line.split()
            and line.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise ParasiticError(source, key, f"spiral {instance} found {len(hits)} times in "
                                          f"subcircuit {top.cell}")
    words = hits[0]
    if not words[0].lower().startswith("x"):
        raise ParasiticError(source, key, f"{instance} is not a subcircuit instance")
    cell = [word for word in words[1:] if "=" not in word][-1]
    start, stop, _ = _cell(cells, cell, source, key)
    body = [line.split() for index, line in logical
            if start < index < stop and line.split() and not line.startswith(("*", "."))]
    own = [element[0] for element in body if element[0].lower().startswith("l")]
    models = [element[0] for element in body if element[0].lower().startswith("x")
              and [word for word in element[1:] if "=" not in word][-1].lower() == SPIRAL_MODEL]
    if len(own) == 1 and not models:
        path = [top.instance, instance, own[0]]
    elif len(models) == 1 and not own:
        path = [top.instance, instance, models[0], SPIRAL_SERIES_L]
    else:
        raise ParasiticError(source, key, f"{instance}'s cell {cell} holds {len(own)} inductors "
                                          f"and {len(models)} {SPIRAL_MODEL} instances, not "
                                          f"exactly one of either")
    return "l." + ".".join(path).lower()


def _position(words, pin):
    # the pin-th node word; node words are the words after the name that hold no '='
    seen = 0
    for position, word in enumerate(words[1:], 1):
        if "=" in word:
            continue
        seen += 1
        if seen == pin:
            return position
    raise AssertionError("pin beyond the node words")


def _continuations(lines, index):
    count = 0
    while index + 1 + count < len(lines) and lines[index + 1 + count].startswith("+"):
        count += 1
    return count


def _cell(cells, name, source, key):
    if name.lower() not in cells:
        raise ParasiticError(source, key, f"no subcircuit {name}")
    return cells[name.lower()]


# ---- COMMAND BENCH ----
# signoff runs this once for each corner and temperature of a row whose bench is a command: the
# cells it hands over ($SIGNOFF_NETLIST) get the parasitic file's leads and node capacitances,
# then the bench deck runs on them with the corner's header ($SIGNOFF_HEADER).

def bench_deck(deck_text, header, netlist):
    """A rendered bench deck (title line, circuit, .control, .end) on the header and the
    netlist given."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("a bench deck must begin with its title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise ValueError("the bench deck has no .end line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def _holds_top(deck_text, top, deck):
    # the K lines name the spirals through this instance
    for _, line in _logical(deck_text)[1]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == top.instance.lower() \
                and words[-1].lower() == top.cell.lower():
            return
    raise ValueError(f"{deck}: no instance {top.instance} of {top.cell}, which the coupling's K "
                     f"lines name")


def run_bench(deck, parasitic_file, places_file, environ, cell_filter=None):
    from . import ngspice

    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
               if not environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set: run as a signoff command bench")
    places = load_places(places_file)
    values = load(parasitic_file, places)
    netlist = Path(environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise ValueError(f"{netlist}: the cells' netlist is missing")
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spliced = folder / "cells_with_parasitics.spice"
    text = netlist.read_text()
    if cell_filter:
        text = cell_filter(text)
    spliced.write_text(splice(text, values, places, str(netlist)))
    deck = Path(deck)
    if not deck.is_file():
        raise ValueError(f"{deck}: bench deck not found")
    if any(values[COUPLING].values()):
        _holds_top(deck.read_text(), places.top, deck)
    text = bench_deck(deck.read_text(), Path(environ["SIGNOFF_HEADER"]).resolve(),
                      spliced.resolve())
    target = folder / deck.name
    target.write_text(text)
    wanted = echoed_figures(split_control(text, deck.stem)[1])
    if not wanted:
        raise ValueError(f"{deck}: the bench echoes no figure")
    return ngspice.run_deck(target, folder, wanted)


# ---- BOTH CLOSED-FORM L ----
# The spirals' L lies between the current sheet (the model) and the Greenhouse sum, 9 to 22 %
# apart, and only a field solver or a measurement could place it. A row that carries the budget
# runs at both and takes the worse.

SENSES = ("low", "high")


def parse_worse(text):
    """{figure: sense} from NAME=low,NAME=high: low where the lower value is the worse."""
    found = {}
    for item in text.split(","):
        name, equals, sense = item.strip().partition("=")
        if not equals or not name or sense not in SENSES:
            raise ValueError(f"--worse {item.strip()!r}: expected NAME=low or NAME=high")
        if name in found:
            raise ValueError(f"--worse names {name} twice")
        found[name] = sense
    return found


def worse_of(first, second, sense):
    return min(first, second) if sense == "low" else max(first, second)


def run_both(deck, parasitic_file, places_file, sizing_file, worse, environ):
    """The bench at the spirals' current-sheet L and again at their Greenhouse sum: every
    figure as NAME_sheet and NAME_sum, and each figure of worse under its own name at the worse
    of the two."""
    from . import sizing
    from .spiral_scale import scale_spirals, sum_ratios

    sizing_file = Path(sizing_file)
    ratios = sum_ratios(sizing.load(sizing_file), sizing_file.parent.name)
    if not ratios:
        raise ValueError(f"{sizing_file}: no inductors to scale")
    folder = Path(environ.get("SIGNOFF_DIR") or ".")
    found = {}
    for label, cell_filter in (("sheet", None),
                               ("sum", lambda text: scale_spirals(text, ratios, every=True))):
        found[label] = run_bench(deck, parasitic_file, places_file,
                                 dict(environ, SIGNOFF_DIR=str(folder / label)), cell_filter)
    figures = {}
    for name in found["sheet"]:
        if name not in found["sum"]:
            raise ValueError(f"{deck}: {name} printed at the sheet L only")
        figures[f"{name}_sheet"] = found["sheet"][name]
        figures[f"{name}_sum"] = found["sum"][name]
    for name, sense in worse.items():
        if name not in found["sheet"]:
            raise ValueError(f"{deck}: --worse names {name}, which the bench does not print")
        figures[name] = worse_of(found["sheet"][name], found["sum"][name], sense)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m haven_sizer.parasitics",
        description="run a bench deck on signoff's cells with a parasitic file's leads, node C "
                    "and coupling")
    parser.add_argument("deck", help="rendered bench deck (build/benches/NAME.sp)")
    parser.add_argument("--parasitics", required=True,
                        help="parasitic file (node_c_ff, lead_ph, coupling_k)")
    parser.add_argument("--places", required=True, help="the block's places file")
    parser.add_argument("--both-l", metavar="SIZING",
                        help="run at the spirals' current-sheet L and at their Greenhouse sum, "
                             "the sum from this sizing file (blocks/BLOCK/sizing.yaml)")
    parser.add_argument("--worse", help="with --both-l: NAME=low|high,... the figures printed "
                                        "at the worse of the two, low where lower is worse")
    args = parser.parse_args(argv)
    try:
        if bool(args.both_l) != bool(args.worse):
            raise ValueError("--both-l and --worse go together")
        if args.both_l:
            figures = run_both(args.deck, args.parasitics, args.places, args.both_l,
                               parse_worse(args.worse), os.environ)
        else:
            figures = run_bench(args.deck, args.parasitics, args.places, os.environ)
    except Exception as exc:
        print(f"parasitics: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
