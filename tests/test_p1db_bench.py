import math
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest
import scipy.signal

from haven_sizer import netlist, ngspice, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "lna"
CASES = ROOT / "tests" / "cases" / "p1db"
R_PORT = 50.0
KIT_LIBS = [".lib cornerHBT.lib hbt_typ", ".lib cornerMOSlv.lib mos_tt",
            ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
WINDOW_DB = 0.1  # DR-8: 5 ns against 50 ns at one level
SOLVER_DB = 0.01  # DR-8: KLU against the default solver
AC_DB = 0.05  # the first level's gain against S21 from .ac
BENCH_SAMPLE_S = 1e-12  # about one linearized sample


def limits():
    return spec.load(ROOT / "signoff" / "lna.limits.toml")


F0 = limits().frequency_hz("s21_f0")
PERIOD = 1 / F0


def bench_plan():
    return netlist.environment(BLOCK / "benches").get_template("p1db_bench.jinja").module


PLAN = bench_plan()
LEVELS = list(PLAN.levels_dbm)
SAMPLES = PLAN.samples


def cycles(ns):
    return round(ns * 1e-9 * F0)


def amplitude(power_dbm):
    return math.sqrt(8 * R_PORT * 1e-3 * 10 ** (power_dbm / 10))


# ---- RUNS ----

def run_case(tmp_path, name, wanted, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(CASES),
                                                             str(netlist.ENGINE_TEMPLATES)]),
                             undefined=jinja2.StrictUndefined)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(env.get_template(f"{name}.sp.j2").render(**values))
    return ngspice.run_deck(deck, tmp_path, wanted)


def case_fails(tmp_path, name, message, **values):
    """The case must stop ngspice, with message in its log."""
    with pytest.raises(ngspice.NgspiceError):
        run_case(tmp_path, name, [], **values)
    assert message in (tmp_path / f"{name}.out").read_text()


def write_standin(path, **values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                             undefined=jinja2.StrictUndefined)
    path.write_text(env.get_template("standin.spice.j2").render(**values))
    return path


def context():
    values = sizing.load(BLOCK / "sizing.yaml")
    values["spec"] = limits()
    return values


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    build = tmp_path_factory.mktemp("lna")
    netlist.render_folder(BLOCK / "templates", context(), build / "netlists")
    netlist.render_spiral_model(build / "netlists" / netlist.SPIRAL_MODEL, F0)
    bench = build / "benches" / "p1db.sp"
    bench.parent.mkdir()
    bench.write_text(netlist.environment(BLOCK / "benches").get_template("p1db.sp.j2")
                     .render(**context()))
    return build


BENCH_FIGURES = (["ip1db_dbm", "ip1db_dbm_bound", "idd_first_ma", "idd_last_ma", "idd_drift_pct",
                  "settle_from_dbm", "settle_to_dbm", "settle_ns", "window_error_db"]
                 + [f"gain_{k:02d}_db" for k in range(len(LEVELS))])


def run_bench(bench, includes, run_dir, libs=(), temp=27):
    """The bench as signoff runs it: its title line swapped for the temperature, rail and cells."""
    run_dir.mkdir(parents=True, exist_ok=True)
    body = "\n".join(Path(bench).read_text().splitlines()[1:])
    lines = ["* run", *libs, f".temp {temp}", ".param vdd = 1.2"]
    lines += [f".include {path}" for path in includes]
    deck = run_dir / "run.sp"
    deck.write_text("\n".join(lines + [body, ""]))
    return ngspice.run_deck(deck, run_dir, BENCH_FIGURES)


# ---- BY HAND ----

def tanh_fundamental(x):
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta))


def standin_gain_db(power_dbm, gain, vsat):
    source = amplitude(power_dbm)
    vout = vsat * tanh_fundamental(gain * (source / 2) / vsat)
    return 20 * math.log10(2 * vout / source)


def crossing(gains, powers, drop_db=1.0):
    """(power, level) where the gain first falls drop_db below the first level's; None if never."""
    reference = gains[0] - drop_db
    for k in range(1, len(gains)):
        if gains[k] <= reference:
            power = powers[k - 1] + (powers[k] - powers[k - 1]) * (
                (gains[k - 1] - reference) / (gains[k - 1] - gains[k]))
            return power, k
    return None


def sliding_amplitude(signal, t_stop, fine=960):
    """Amplitude of the fundamental over the period ending at each fine sample (from the second
    period on), by a trapezoid on fine points a period: (times, amplitudes)."""
    step = PERIOD / fine
    t = np.arange(round(t_stop / step) + 1) * step
    omega = 2 * np.pi * F0
    values = signal(t)
    parts = []
    for carrier in (np.cos(omega * t), np.sin(omega * t)):
        product = values * carrier
        running = np.concatenate([[0.0], np.cumsum((product[1:] + product[:-1]) / 2 * step)])
        parts.append(running[fine:] - running[:-fine])
    return t[fine:], 2 * np.hypot(*parts) / PERIOD


def settle_by_hand(signal, t_step, t_stop, band=0.02):
    times, amps = sliding_amplitude(signal, t_stop)
    before = np.interp(t_step, times, amps)
    end = amps[-1]
    after = times > t_step
    outside = np.flatnonzero(np.abs(amps[after] - end) > band * abs(end - before))
    return times[after][outside[-1] + 1] - t_step


# ---- THE BENCH ----

def pwl_points(text):
    line = next(line for line in text.splitlines() if line.startswith("VLEVEL "))
    numbers = [float(v) for v in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_bench_holds_at_most_16_levels_of_5_ns(rendered):
    text = (rendered / "benches" / "p1db.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ") and not lines[1].startswith("*")
    points = pwl_points(text)
    starts, ends = points[0::2], points[1::2]
    assert len(ends) == len(LEVELS) <= 16
    assert LEVELS == sorted(LEVELS) and len(set(LEVELS)) == len(LEVELS)
    for k, ((t_start, a_start), (t_end, a_end)) in enumerate(zip(starts, ends)):
        assert a_start == a_end == pytest.approx(amplitude(LEVELS[k]), rel=1e-8)
        assert t_end == pytest.approx((k + 1) * 103 * PERIOD, abs=1e-15)
        assert t_end - t_start == pytest.approx(5e-9, abs=2e-12)
    assert cycles(5) == 103 and cycles(2) == 41
    assert "RSRC src rfin 50" in lines and "RLOAD rfout 0 50" in lines
    assert "XDUT rfin rfout vdd 0 lna" in lines and "VDD vdd 0 {vdd}" in lines
    assert [line for line in lines if line.startswith("save")] == ["save v(rfout) i(VDD)"]
    runs = [[float(v) for v in line.split()[1:]]
            for line in re.findall(r"^tran .*$", text, re.MULTILINE)]
    assert len(runs) == 2
    for run, periods in zip(runs, (16 * 103, cycles(20) + cycles(50))):
        assert run == pytest.approx([PERIOD / SAMPLES, periods * PERIOD, 0, PERIOD / SAMPLES],
                                    rel=1e-9)
    # an uncompressed sweep reports its top level as a bound, which must lie above the row's limit
    assert LEVELS[-1] > limits().limit("ip1db", "min")


# ---- FOURIER ----

SINES = dict(dc=0.3, a1=0.1, p1=0.7, a2=0.05, p2=-1.2, a3=0.03)


@pytest.mark.parametrize("first_cycle, window", [(5, 1), (2, 41), (7, 3)])
def test_fundamental_of_a_sum_of_sines(tmp_path, first_cycle, window):
    first = first_cycle * SAMPLES
    figures = run_case(tmp_path, "fourier", ["amp_v", "mean_v"], f_hz=F0, samples=SAMPLES,
                       cycles=50, vec="v(x)", first=first, last=first + window * SAMPLES,
                       **SINES)
    assert figures["amp_v"] == pytest.approx(SINES["a1"], rel=2e-4)
    assert figures["mean_v"] == pytest.approx(SINES["dc"], abs=2e-5)


def test_fundamental_over_a_window_past_the_run_fails(tmp_path):
    case_fails(tmp_path, "fourier", "past the end of the run", f_hz=F0, samples=SAMPLES,
               cycles=50, vec="v(x)", first=45 * SAMPLES, last=51 * SAMPLES, **SINES)


def test_fundamental_of_a_missing_vector_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        run_case(tmp_path, "fourier", ["amp_v"], f_hz=F0, samples=SAMPLES, cycles=50,
                 vec="v(nosuchnode)", first=0, last=SAMPLES, **SINES)


# ---- COMPRESSION POINT ----

POWERS = [-40, -26, -24.5, -23, -21.5, -20]


def compress(tmp_path, gains, powers=POWERS, extra_names=()):
    figures = run_case(tmp_path, "compression", ["p1db", "p1db_bound", "p1db_level"],
                       gains=gains, powers=powers, extra_names=list(extra_names))
    return figures["p1db"], figures["p1db_bound"], figures["p1db_level"]


def test_just_compressed_at_the_top_level(tmp_path):
    gains = [12.0, 11.98, 11.9, 11.7, 11.4, 10.999]
    power, bound, level = compress(tmp_path, gains)
    expected, k = crossing(gains, POWERS)
    assert (bound, level, k) == (0, 5, 5)
    assert power == pytest.approx(expected, abs=1e-4)
    assert power == pytest.approx(-20.0037, abs=1e-4)


def test_just_not_compressed_gives_the_top_level_as_a_bound(tmp_path):
    gains = [12.0, 11.98, 11.9, 11.7, 11.4, 11.001]
    assert crossing(gains, POWERS) is None
    assert compress(tmp_path, gains) == (POWERS[-1], 1, 5)


def test_exactly_1_db_reads_the_level_itself(tmp_path):
    gains = [12.0, 11.98, 11.0, 10.5, 10.0, 9.0]
    assert compress(tmp_path, gains) == (-24.5, 0, 2)


@pytest.mark.parametrize("gains, level", [
    ([12.0, 11.9, 10.5, 11.3, 10.8, 10.2], 2),  # the deeper dip first
    ([12.0, 11.9, 10.9, 11.3, 9.8, 9.0], 2),  # the deeper dip second
])
def test_the_first_crossing_in_power_is_read(tmp_path, gains, level):
    power, bound, found = compress(tmp_path, gains)
    assert (bound, found) == (0, level)
    assert power == pytest.approx(crossing(gains, POWERS)[0], abs=1e-4)


def test_reference_is_the_first_level_not_the_highest_gain(tmp_path):
    # expansion of 0.5 dB before compression: 1 dB below the first level's gain, not the peak's
    gains = [12.0, 12.3, 12.5, 11.5, 10.8, 10.0]
    power, bound, level = compress(tmp_path, gains)
    assert (bound, level) == (0, 4)
    assert power == pytest.approx(-23 + 1.5 * 0.5 / 0.7, abs=1e-4)


@pytest.mark.parametrize("powers", [[-40, -26, -24.5, -24.5, -21.5, -20],
                                    [-20, -21.5, -23, -24.5, -26, -40]])
def test_powers_that_do_not_rise_fail(tmp_path, powers):
    case_fails(tmp_path, "compression", "the powers must rise",
               gains=[12.0, 11.9, 11.5, 11.0, 10.5, 10.0], powers=powers, extra_names=[])


def test_a_missing_gain_fails(tmp_path):
    case_fails(tmp_path, "compression", "is missing or not finite",
               gains=[12.0, 11.9, 11.5, 11.0, 10.5], powers=POWERS,
               extra_names=["gain_nosuch_db"])


def test_a_gain_that_is_not_finite_fails(tmp_path):
    case_fails(tmp_path, "compression", "is missing or not finite",
               gains=[12.0, 11.9, 11.5, "log10(0)", 10.5, 10.0], powers=POWERS, extra_names=[])


def test_a_gain_count_other_than_the_powers_fails(tmp_path):
    case_fails(tmp_path, "compression", "one gain for each",
               gains=[12.0, 11.9, 11.5, 11.0, 10.5], powers=POWERS, extra_names=[])


# ---- SETTLING ----

BEFORE, AFTER = 103, 515  # periods: 5 ns and 25 ns
LOW, HIGH = 0.1, 0.15


def envelope(t, a0, a1, tau=None, zeta=None, omega=None):
    since = np.maximum(t - BEFORE * PERIOD, 0)
    if zeta:
        damped = omega * math.sqrt(1 - zeta ** 2)
        return a1 + (a0 - a1) * np.exp(-zeta * omega * since) * (
            np.cos(damped * since) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * since))
    return a0 + (a1 - a0) * (1 - np.exp(-since / tau))


def settle_case(tmp_path, a0, a1, vec="v(x)", **shape):
    values = dict(tau=0, zeta=0, omega=0) | shape
    figures = run_case(tmp_path, "settle_envelope", ["settle_s"], f_hz=F0, samples=SAMPLES,
                       before=BEFORE, after=AFTER, vec=vec, a0=a0, a1=a1, **values)
    expected = settle_by_hand(
        lambda t: envelope(t, a0, a1, **shape) * np.sin(2 * np.pi * F0 * t),
        BEFORE * PERIOD, (BEFORE + AFTER) * PERIOD)
    return figures["settle_s"], expected


@pytest.mark.parametrize("a0, a1", [(LOW, HIGH), (HIGH, LOW)])
def test_first_order_envelope_settles_at_the_time_by_hand(tmp_path, a0, a1):
    measured, expected = settle_case(tmp_path, a0, a1, tau=1e-9)
    assert expected == pytest.approx(1e-9 * math.log(50), abs=PERIOD)
    assert measured == pytest.approx(expected, abs=2 * BENCH_SAMPLE_S)


ZETA_OMEGA = 2 * math.pi * 0.5e9


@pytest.mark.parametrize("a0, a1", [(LOW, HIGH), (HIGH, LOW)])
@pytest.mark.parametrize("zeta", [0.25, 0.35])
def test_second_order_envelope_settles_at_the_time_by_hand(tmp_path, a0, a1, zeta):
    measured, expected = settle_case(tmp_path, a0, a1, zeta=zeta, omega=ZETA_OMEGA)
    # the last crossing lies near an extremum of the ringing, where a small error in the
    # amplitude moves it most
    assert measured == pytest.approx(expected, rel=2e-3)


def test_second_order_cases_end_on_opposite_edges():
    # a reading of one edge only would fail one of the pair
    edges = set()
    for zeta in (0.25, 0.35):
        signal = lambda t: envelope(t, LOW, HIGH, zeta=zeta, omega=ZETA_OMEGA) * np.sin(
            2 * np.pi * F0 * t)
        t_step, t_stop = BEFORE * PERIOD, (BEFORE + AFTER) * PERIOD
        settled = settle_by_hand(signal, t_step, t_stop)
        times, amps = sliding_amplitude(signal, t_stop)
        edges.add(bool(np.interp(t_step + settled - 2 * PERIOD / 960, times, amps) > amps[-1]))
    assert edges == {True, False}


def test_a_step_of_under_5_percent_fails(tmp_path):
    case_fails(tmp_path, "settle_envelope", "less than 5%", f_hz=F0, samples=SAMPLES,
               before=BEFORE, after=AFTER, vec="v(x)", a0=LOW, a1=LOW / 0.951, tau=1e-9,
               zeta=0, omega=0)


def test_a_step_of_just_over_5_percent_reads(tmp_path):
    # 5.1% of the end amplitude; the band is 0.1% of it, so the time is read to about 1%
    measured, expected = settle_case(tmp_path, LOW, LOW / 0.949, tau=1e-9)
    assert measured == pytest.approx(expected, rel=0.01)


def test_settling_of_a_missing_vector_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        settle_case(tmp_path, LOW, HIGH, vec="v(nosuchnode)", tau=1e-9)


# ---- THE BENCH ON A STAND-IN ----
# A tanh stage of voltage gain 4 (12.04 dB) whose 1 dB point lies between two levels, a supply
# current of i0 + k vin^2, and no memory, so the settling is the one-period window's own.

STANDIN = dict(gain=4.0, vsat=0.25, i0=2e-3, k=0.05)


def standin_bench(rendered, tmp_path, **changes):
    values = STANDIN | changes
    cell = write_standin(tmp_path / "standin.spice", **values)
    return run_bench(rendered / "benches" / "p1db.sp", [cell], tmp_path / "p1db"), values


def standin_idd(power_dbm, values):
    vin = amplitude(power_dbm) / 2
    return values["i0"] + values["k"] * vin ** 2 / 2


@pytest.mark.parametrize("k", [0.05, -0.05])
def test_standin_figures_match_the_hand_values(rendered, tmp_path, k):
    figures, values = standin_bench(rendered, tmp_path, k=k)
    gains = [standin_gain_db(p, values["gain"], values["vsat"]) for p in LEVELS]
    for level, gain in enumerate(gains):
        assert figures[f"gain_{level:02d}_db"] == pytest.approx(gain, abs=3e-3), level
    assert gains[0] == pytest.approx(20 * math.log10(values["gain"]), abs=0.01)

    power, level = crossing(gains, LEVELS)
    assert figures["ip1db_dbm_bound"] == 0
    assert figures["ip1db_dbm"] == pytest.approx(power, abs=0.01)

    # the true point, from a fine search of the stand-in's own curve: levels 1.5 dB apart read
    # it within 0.1 dB, and a factor of 2 in power would move it by 3 dB
    fine = np.arange(-30, -5, 0.01)
    curve = np.array([standin_gain_db(p, values["gain"], values["vsat"]) for p in fine])
    true_point = fine[np.argmax(curve <= gains[0] - 1)]
    assert LEVELS[level - 1] < true_point < LEVELS[level]
    assert figures["ip1db_dbm"] == pytest.approx(true_point, abs=0.1)

    assert (figures["settle_from_dbm"], figures["settle_to_dbm"]) == (LEVELS[level - 1],
                                                                      LEVELS[level])
    first, last = standin_idd(LEVELS[0], values), standin_idd(LEVELS[-1], values)
    assert figures["idd_first_ma"] == pytest.approx(1000 * first, rel=5e-4)
    assert figures["idd_last_ma"] == pytest.approx(1000 * last, rel=5e-4)
    assert figures["idd_drift_pct"] == pytest.approx(100 * (last - first) / first, abs=0.05)
    assert figures["window_error_db"] == pytest.approx(0, abs=1e-3)


def test_standin_settles_within_its_own_window(rendered, tmp_path):
    figures, values = standin_bench(rendered, tmp_path)
    low, high = (amplitude(figures[name]) for name in ("settle_from_dbm", "settle_to_dbm"))
    t_step = cycles(20) * PERIOD

    def output(t):
        source = np.where(t > t_step, high, low) * np.sin(2 * np.pi * F0 * t)
        return values["vsat"] * np.tanh(values["gain"] * source / 2 / values["vsat"])

    expected = settle_by_hand(output, t_step, t_step + 10 * PERIOD)
    assert 0.5 * PERIOD < expected < PERIOD
    assert figures["settle_ns"] * 1e-9 == pytest.approx(expected, abs=2 * BENCH_SAMPLE_S)


def window_amplitude(t, values, t_first, t_last):
    inside = (t >= t_first - 1e-16) & (t <= t_last + 1e-16)
    omega = 2 * np.pi * F0
    parts = [np.trapezoid(values[inside] * carrier(omega * t[inside]), t[inside])
             for carrier in (np.cos, np.sin)]
    return 2 * math.hypot(*parts) / (t_last - t_first)


def test_standin_with_memory_settles_and_errs_as_by_hand(rendered, tmp_path):
    # linear, so the settling run takes the top step; the gain then falls by c y with y the
    # input's square through tau = 2 ns, a tail of about 4 ns
    figures, values = standin_bench(rendered, tmp_path, vsat=1000.0, tau=2e-9, c=-5.0)
    assert (figures["settle_from_dbm"], figures["settle_to_dbm"]) == (LEVELS[-2], LEVELS[-1])
    t_step = cycles(20) * PERIOD
    t_stop = t_step + cycles(50) * PERIOD
    step = PERIOD / 960
    t = np.arange(round(t_stop / step) + 1) * step
    vin = np.where(t > t_step, amplitude(LEVELS[-1]), amplitude(LEVELS[-2])) / 2 * np.sin(
        2 * np.pi * F0 * t)
    decay = math.exp(-step / values["tau"])
    y = scipy.signal.lfilter([1 - decay], [1, -decay], vin ** 2)
    vout = values["gain"] * vin * (1 + values["c"] * y)

    expected = settle_by_hand(lambda times: np.interp(times, t, vout), t_step, t_stop)
    assert 3e-9 < expected < 5e-9
    assert figures["settle_ns"] * 1e-9 == pytest.approx(expected, rel=2e-3)

    level = cycles(5) * PERIOD
    window = cycles(2) * PERIOD
    early = window_amplitude(t, vout, t_step + level - window, t_step + level)
    late = window_amplitude(t, vout, t_stop - window, t_stop)
    expected_db = 20 * math.log10(early / late)
    assert expected_db > 0.02
    assert figures["window_error_db"] == pytest.approx(expected_db, abs=1e-3)


def test_uncompressed_standin_reports_the_top_level_as_a_bound(rendered, tmp_path):
    figures, _ = standin_bench(rendered, tmp_path, vsat=1000.0)
    assert figures["ip1db_dbm_bound"] == 1
    assert figures["ip1db_dbm"] == LEVELS[-1]
    assert (figures["settle_from_dbm"], figures["settle_to_dbm"]) == (LEVELS[-2], LEVELS[-1])


def test_bench_on_a_missing_cell_fails(rendered, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        run_bench(rendered / "benches" / "p1db.sp", [tmp_path / "no_such.spice"], tmp_path)


def test_bench_on_a_garbled_cell_fails(rendered, tmp_path):
    cell = write_standin(tmp_path / "standin.spice", **STANDIN)
    cell.write_text(cell.read_text().replace("ROUT drive RFOUT 50", "ROUT drive RFOUT fifty"))
    with pytest.raises(ngspice.NgspiceError):
        run_bench(rendered / "benches" / "p1db.sp", [cell], tmp_path / "p1db")


# ---- THE LNA AT TYP, 27 C ----

def lna_cells(rendered):
    return [rendered / "netlists" / f"{cell}.spice" for cell in ("spiral_model", "lna_core", "lna_bias", "lna")]


def check_deck(rendered, tmp_path, solver):
    values = context() | {"solver": solver, "dut": [str(path) for path in lna_cells(rendered)]}
    deck = tmp_path / f"p1db_check_{solver}.sp"
    deck.write_text(netlist.environment(BLOCK / "hand").get_template("p1db_check.sp.j2")
                    .render(**values))
    run_dir = tmp_path / f"p1db_check_{solver}"
    figures = ngspice.run_deck(deck, run_dir, ["ac_gain_db", "gain_00_db", "gain_01_db"])
    return figures, (run_dir / f"{deck.stem}.out").read_text()


@pytest.fixture(scope="module")
def checks(rendered, tmp_path_factory):
    folder = tmp_path_factory.mktemp("p1db_check")
    return {solver: check_deck(rendered, folder, solver) for solver in ("sparse", "klu")}


def test_klu_against_the_default_solver(checks):
    (default, default_log), (klu, klu_log) = checks["sparse"], checks["klu"]
    assert "Using SPARSE" in default_log and "Using KLU" not in default_log
    assert "Using KLU" in klu_log and "Using SPARSE" not in klu_log
    for name in ("gain_00_db", "gain_01_db", "ac_gain_db"):
        assert klu[name] == pytest.approx(default[name], abs=SOLVER_DB), name
    # the check's second level lies near the 1 dB point
    assert 0.5 < default["gain_00_db"] - default["gain_01_db"] < 2


# the first level's gain by Fourier against S21 from .ac (a factor of 2 is 6 dB)
@pytest.mark.xfail(strict=True, reason=(
    "miss:p1db_gain_ac: typ, 27 C, the first level reads 14.718 dB against 14.775 dB from .ac, "
    "0.056 dB apart; with XCDL as cap_rfcmim S21 falls by 1.7 dB/GHz at f0, and the transient's "
    "trapezoidal rule at 48 points a period resolves 0.14 % above f0 (docs/lna_rf_capacitors.md)"))
def test_first_level_gain_against_ac(checks):
    default, _ = checks["sparse"]
    assert default["gain_00_db"] == pytest.approx(default["ac_gain_db"], abs=AC_DB)


# One run of the whole bench takes about 70 s on this machine.
def test_bench_on_the_lna(rendered, tmp_path):
    figures = run_bench(rendered / "benches" / "p1db.sp", lna_cells(rendered),
                        tmp_path / "p1db", libs=KIT_LIBS)
    # DR-8: the fundamental at the compression step 5 ns after the step against 50 ns after it
    assert abs(figures["window_error_db"]) <= WINDOW_DB

    gains = [figures[f"gain_{k:02d}_db"] for k in range(len(LEVELS))]
    found = crossing(gains, LEVELS)
    assert found is not None and figures["ip1db_dbm_bound"] == 0
    power, level = found
    assert figures["ip1db_dbm"] == pytest.approx(power, abs=2e-3)
    assert (figures["settle_from_dbm"], figures["settle_to_dbm"]) == (LEVELS[level - 1],
                                                                      LEVELS[level])
    assert 0 < figures["settle_ns"] < 50
    assert figures["idd_first_ma"] > 0 and figures["idd_last_ma"] > 0
