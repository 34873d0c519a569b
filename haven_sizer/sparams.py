import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from . import corners, netlist, ngspice
from . import spec as spec_mod
from .errors import InputError
from .ngspice import NgspiceError

S_NAMES = {(0, 0): "S_1_1", (0, 1): "S_1_2", (1, 0): "S_2_1", (1, 1): "S_2_2"}
PORT_NAMES = ("v(rfin)", "v(rfout)", "i(VI1)", "i(VI2)")


def macros():
    return netlist.environment(netlist.ENGINE_TEMPLATES).get_template("rf.jinja").module


def sweep_of(spec, step=None):
    """The sp bench's sweep: the row rollet_k's band, on the bench's grid unless step is given."""
    low, high = spec.band_hz("rollet_k")
    return low, high, macros().sp_step if step is None else step


# ---- DECKS ----

def deck(title, header, includes, circuit, control):
    lines = [f"* {title}", *header, *(f".include {path}" for path in includes),
             str(circuit).strip("\n"), ".control", str(control).strip("\n"), ".endc", ".end", ""]
    return "\n".join(lines)


def sp_deck(title, header, includes, sweep, data_file, cell="lna", z0=50.0):
    rf = macros()
    control = "\n".join([str(rf.sp_sweep(*sweep)).strip("\n"),
                         str(rf.write_data(data_file, list(S_NAMES.values()))).strip("\n")])
    return deck(title, header, includes, rf.sp_ports(cell, z0), control)


def ac_deck(title, header, includes, sweep, driven, data_file, cell="lna", z0=50.0):
    rf = macros()
    control = "\n".join([str(rf.lin_sweep("ac", *sweep)).strip("\n"),
                         str(rf.write_data(data_file, PORT_NAMES)).strip("\n")])
    return deck(title, header, includes, rf.ac_ports(cell, z0, driven), control)


def present(netlists):
    """The netlists as paths; none, or a missing one, is an error before any run."""
    if not netlists:
        raise NgspiceError("no netlist to include")
    for path in netlists:
        if not Path(path).is_file():
            raise NgspiceError(f"{path}: netlist not found")
    return [Path(path) for path in netlists]


def relative(netlists, run_dir):
    return [os.path.relpath(path.resolve(), Path(run_dir).resolve()) for path in present(netlists)]


# ---- DATA FILES ----

def read_table(path):
    """An ngspice wrdata file (wr_vecnames, wr_singlescale): the frequency and each vector,
    complex where its name heads two columns in a row."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: data file not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NgspiceError(f"{path}: no data rows")
    names = lines[0]
    if names[0] != "frequency":
        raise NgspiceError(f"{path}: first column is '{names[0]}', not frequency")
    if any(len(row) != len(names) for row in lines[1:]):
        raise NgspiceError(f"{path}: a row does not hold {len(names)} columns")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as exc:
        raise NgspiceError(f"{path}: a value is no number ({exc})") from exc
    if not np.all(np.isfinite(rows)):
        raise NgspiceError(f"{path}: a value is not finite")
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column].astype(complex)
            column += 1
    return rows[:, 0], vectors


def pick(vectors, name, path):
    if name not in vectors:
        raise NgspiceError(f"{path}: no vector {name}")
    return vectors[name]


def frequency(freqs, path):
    if len(freqs) < 2 or not np.all(np.diff(freqs) > 0):
        raise NgspiceError(f"{path}: the frequencies do not rise")
    return skrf.Frequency.from_f(freqs, unit="hz")


def network_from_sp(path, z0=50.0, name="sp"):
    freqs, vectors = read_table(path)
    s = np.zeros((len(freqs), 2, 2), complex)
    for (row, column), vector in S_NAMES.items():
        s[:, row, column] = pick(vectors, vector, path)
    return skrf.Network(frequency=frequency(freqs, path), s=s, z0=z0, name=name)


def network_from_ac(forward, reverse, z0=50.0, name="ac"):
    """S from two AC runs, port 1 driven and then port 2, each port's other end in z0: the
    waves a = (V + z0 I)/2 sqrt(z0) and b = (V - z0 I)/2 sqrt(z0) at both ports of both runs
    give S = B A^-1, whatever the terminations hold."""
    runs = []
    for path in (forward, reverse):
        freqs, vectors = read_table(path)
        volts = [pick(vectors, vector, path) for vector in PORT_NAMES[:2]]
        amps = [pick(vectors, vector, path) for vector in PORT_NAMES[2:]]
        runs.append((freqs, volts, amps))
    if runs[0][0].shape != runs[1][0].shape or not np.allclose(runs[0][0], runs[1][0]):
        raise NgspiceError(f"{forward} and {reverse}: the two runs' frequencies differ")
    a = np.zeros((len(runs[0][0]), 2, 2), complex)
    b = np.zeros_like(a)
    root = 2 * math.sqrt(z0)
    for column, (_, volts, amps) in enumerate(runs):
        for port in range(2):
            a[:, port, column] = (volts[port] + z0 * amps[port]) / root
            b[:, port, column] = (volts[port] - z0 * amps[port]) / root
    s = b @ np.linalg.inv(a)
    return skrf.Network(frequency=frequency(runs[0][0], forward), s=s, z0=z0, name=name)


# ---- RUNS ----

def run_sp(includes, header, run_dir, sweep, cell="lna", z0=50.0, title="sp data"):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "sp_data.sp"
    path.write_text(sp_deck(title, header, relative(includes, run_dir), sweep, "sp.txt", cell,
                            z0))
    # a singular matrix that gmin stepping carried through is no failure (ngspice.error_lines)
    ngspice.run_deck(path, run_dir, [], recovered=True)
    return network_from_sp(run_dir / "sp.txt", z0)


def run_ac(includes, header, run_dir, sweep, cell="lna", z0=50.0):
    tables = []
    for driven, tag in ((1, "forward"), (2, "reverse")):
        folder = Path(run_dir) / tag
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"ac_{tag}.sp"
        path.write_text(ac_deck(f"ac {tag}: port {driven} driven", header,
                                relative(includes, folder), sweep, driven, "ac.txt", cell, z0))
        ngspice.run_deck(path, folder, [])
        tables.append(folder / "ac.txt")
    return network_from_ac(*tables, z0=z0)


# ---- COMPARISONS ----

def peak_hz(freqs, gain_db):
    """The frequency of the greatest gain, by a parabola through the grid's highest point and its
    neighbours; a peak on the sweep's edge is an error."""
    index = int(np.argmax(gain_db))
    if index == 0 or index == len(gain_db) - 1:
        raise ValueError(f"S21 peaks at the sweep's edge ({freqs[index] / 1e9:.4g} GHz): the "
                         f"tank is outside {freqs[0] / 1e9:g} to {freqs[-1] / 1e9:g} GHz")
    left, middle, right = gain_db[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return float(freqs[index] + shift * (freqs[index + 1] - freqs[index]))


def index_at(network, f_hz):
    """The grid point at f_hz; a frequency off the grid is an error, never the nearest point."""
    freqs = network.frequency.f
    found = np.flatnonzero(np.abs(freqs - f_hz) <= 1.0)
    if len(found) != 1:
        raise ValueError(f"{network.name}: {f_hz:g} Hz is not a point of the grid")
    return int(found[0])


def distance(first, second, f_hz):
    """The largest distance of the four S-parameters at f_hz, in dB and in degrees, as
    (dB, degrees, name of the worst in dB, name of the worst in degrees)."""
    i, j = index_at(first, f_hz), index_at(second, f_hz)
    by_db, by_deg = [], []
    for (row, column), name in S_NAMES.items():
        x, y = first.s[i, row, column], second.s[j, row, column]
        by_db.append((abs(20 * math.log10(abs(x)) - 20 * math.log10(abs(y))), name))
        by_deg.append((abs(math.degrees(np.angle(x / y))), name))
    worst_db, worst_deg = max(by_db), max(by_deg)
    return worst_db[0], worst_deg[0], worst_db[1], worst_deg[1]


def rollet(network):
    """Rollet K (skrf's stability) and |S11 S22 - S12 S21| at every point."""
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return network.stability, delta


# ---- TOUCHSTONE ----

def touchstone(spec_path, out_dir, netlists, cell="lna"):
    """At every corner of the specification, at its own temperature and rail: the sp circuit on
    the netlists, one run folder each, into OUT_DIR/CELL_CORNER.s2p. A failed run raises, and
    its corner's old file is gone by then."""
    spec = spec_mod.load(spec_path)
    netlists = present(netlists)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    z0 = spec.port_ohm("s21_f0")
    written = []
    for name in spec.corners:
        target = out_dir / f"{cell}_{name}.s2p"
        target.unlink(missing_ok=True)
        network = run_sp(netlists, corners.header(spec, name), out_dir / name,
                         sweep_of(spec), cell, z0, title=f"{cell} sp at {name}")
        network.name = target.stem
        network.write_touchstone(target.stem, out_dir, skrf_comment=False)
        if not target.is_file():
            raise NgspiceError(f"{target}: not written")
        written.append(target)
    return written


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 3:
        raise SystemExit("usage: python -m haven_sizer.sparams SPEC OUT_DIR NETLIST...")
    try:
        for path in touchstone(args[0], args[1], args[2:]):
            print(f"wrote {path}")
    except (InputError, NgspiceError) as exc:
        raise SystemExit(f"touchstone: {exc}")
    return 0


if __name__ == "__main__":
    main()
