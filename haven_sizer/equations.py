import math

# Equations 3 to 15 of "A power-efficient single-stage 20.6 GHz cascode microwave amplifier in
# 130-nm CMOS" (sections 3.2, 3.3 and 4). The copy lost most symbols in text extraction, so each
# form was rebuilt from its section's words, as its docstring says. SI units throughout.

BOLTZMANN = 1.380649e-23      # J/K
CHARGE = 1.602176634e-19      # C
T0_KELVIN = 290.0             # the noise factor's reference temperature
ZERO_C_KELVIN = 273.15

# Noise constants of the paper's section 3.2 (its reference [19]): sigma (channel thermal noise),
# delta (induced gate noise), xi (gm / gd0) and |c| (gate-drain noise correlation, imaginary).
LONG_CHANNEL = {"sigma": 0.667, "delta": 1.33, "xi": 1.0, "c_abs": 0.39}
SHORT_CHANNEL = {"sigma": 2.5, "delta": 5.0, "xi": 1.0, "c_abs": 0.4}


class EquationError(ValueError):
    """An input to a hand equation is out of its range."""


class NoMatchError(EquationError):
    """The input match has no solution with Lg >= 0 (Ls alone resonates Ct below f0)."""


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                or math.isinf(value):
            raise EquationError(f"{name} = {value!r}: must be a finite number above 0")


def _not_negative(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 \
                or math.isinf(value):
            raise EquationError(f"{name} = {value!r}: must be a finite number, 0 or above")


def omega(f):
    """Angular frequency of f."""
    _positive(f=f)
    return 2.0 * math.pi * f


# ---- RESONANCE (EQUATION 3) ----

def resonance_f0(l_h, c_f):
    """f0 = 1 / (2 pi sqrt(L C)), equation 3 (the paper writes it for Ld with M2's Cgd)."""
    _positive(l_h=l_h, c_f=c_f)
    return 1.0 / (2.0 * math.pi * math.sqrt(l_h * c_f))


def c_for_f0(l_h, f0):
    """The capacitance that resonates with l_h at f0 (equation 3 solved for C)."""
    _positive(l_h=l_h, f0=f0)
    return 1.0 / (omega(f0) ** 2 * l_h)


def l_for_f0(c_f, f0):
    """The inductance that resonates with c_f at f0 (equation 3 solved for L)."""
    _positive(c_f=c_f, f0=f0)
    return 1.0 / (omega(f0) ** 2 * c_f)


# ---- INPUT MATCH (EQUATION 4) ----

def zin_degenerated(f, gm, c_t, l_s, l_g, r_b=0.0):
    """Input impedance of the inductively degenerated stage, equation 4 with a base resistance:

        Zin = r_b + gm Ls / Ct + j omega (Ls + Lg) + 1 / (j omega Ct)

    Rebuilt from the text of section 3.2 ("Zin is a function of Ls, which controls the real element
    ... Lg cancels out the capacitive part"), with the paper's Cpar read as the whole capacitance
    across the input junction: Ct = C_pi + Cex for the npn13G2 with the PCSNIM capacitor Cex
    across base and emitter (for the MOS of the paper, Cgs). The real part gm Ls / Ct is exact for
    a device whose only input element is Ct and whose collector current is gm times the voltage
    across Ct; C_mu and the collector load are left out.
    """
    _positive(f=f, gm=gm, c_t=c_t)
    _not_negative(l_s=l_s, l_g=l_g, r_b=r_b)
    w = omega(f)
    return complex(r_b + gm * l_s / c_t, w * (l_s + l_g) - 1.0 / (w * c_t))


def solve_match(f0, gm, c_t, r_source=50.0, r_b=0.0, r_series=0.0):
    """Ls for Re(Zin) = r_source and Lg for Im(Zin) = 0 at f0 (equation 4 solved).

    r_series is the loss in series with the base (Lg's own resistance); with r_b it takes part of
    the real part, so Ls = (r_source - r_b - r_series) Ct / gm. Returns (l_s, l_g) in H; raises
    EquationError where no match exists (the losses exceed r_source, or Ls alone resonates Ct
    below f0, so Lg would be negative).
    """
    _positive(f0=f0, gm=gm, c_t=c_t, r_source=r_source)
    _not_negative(r_b=r_b, r_series=r_series)
    r_left = r_source - r_b - r_series
    if r_left <= 0:
        raise EquationError(f"r_b + r_series = {r_b + r_series:.4g} ohm leave nothing of "
                            f"r_source = {r_source} ohm for Ls to make")
    l_s = r_left * c_t / gm
    l_total = l_for_f0(c_t, f0)
    l_g = l_total - l_s
    if l_g < 0:
        raise NoMatchError(f"Ls = {l_s:.4g} H alone exceeds the {l_total:.4g} H that resonates "
                            f"Ct = {c_t:.4g} F at {f0:.4g} Hz: no Lg >= 0 matches")
    return l_s, l_g


def l_s_largest(f0, gm, r_real):
    """The largest Ls any Ct can give with Lg >= 0: Ls^2 <= r_real / (omega0^2 gm).

    From equation 4: Ls = r_real Ct / gm and Ls <= 1 / (omega0^2 Ct); eliminating Ct gives the
    bound. It is why a high-gm HBT input cannot reach a large Ls by adding Cex alone.
    """
    _positive(f0=f0, gm=gm, r_real=r_real)
    return math.sqrt(r_real / gm) / omega(f0)


# ---- NOISE FACTOR, THE PAPER'S MOS FORMS (EQUATIONS 5 TO 11) ----

def q_input(f0, c_gs, r_source, omega_t, l_s):
    """Quality factor of the input loop, equation 7: Qinp = 1 / (omega0 Cgs (Rs + omega_T Ls)).

    Rebuilt from the text ("including the influence of port matching inductors and source
    impedance (Rs)"): the series loop's Q with its total resistance, source plus the real part
    omega_T Ls; at match that is 2 Rs, which is the Rload of equation 8.
    """
    _positive(f0=f0, c_gs=c_gs, r_source=r_source, omega_t=omega_t)
    _not_negative(l_s=l_s)
    return 1.0 / (omega(f0) * c_gs * (r_source + omega_t * l_s))


def q_input_matched(f0, c_gs, r_load):
    """Equation 8: Qinp = 1 / (omega0 Cgs Rload), with Rload the matched loop resistance (2 Rs)."""
    _positive(f0=f0, c_gs=c_gs, r_load=r_load)
    return 1.0 / (omega(f0) * c_gs * r_load)


def noise_factor_mos(f0, f_t, q_inp, sigma, delta, xi, c_abs):
    """Noise factor of the driving MOS of a matched degenerated stage, equation 5 with 6:

        F = 1 + (sigma / xi) (omega0 / omega_T) (1 / Qinp)
                [1 - 2 |c| sqrt(delta xi^2 / (5 sigma)) + (delta xi^2 / (5 sigma)) (1 + Qinp^2)]

    Rebuilt from section 3.2: drain noise, gate noise and their correlation term, in omega0,
    omega_T and Qinp, with xi = gm / gd0 (equation 6). The text says the components have
    "opposing polarities" that cancel in the optimisation: the correlation term is taken with the
    minus sign. The published Shaeffer-Lee form was not at hand to confirm that sign.
    """
    _positive(f0=f0, f_t=f_t, q_inp=q_inp, sigma=sigma, delta=delta, xi=xi)
    _not_negative(c_abs=c_abs)
    chi = delta * xi ** 2 / (5.0 * sigma)
    bracket = 1.0 - 2.0 * c_abs * math.sqrt(chi) + chi * (1.0 + q_inp ** 2)
    return 1.0 + (sigma / xi) * (f0 / f_t) / q_inp * bracket


def f_min_power_constrained(f0, f_t, sigma, xi):
    """Equation 9: the least F at a fixed power, F = 1 + 2.4 (sigma / xi) (omega0 / omega_T).

    Rebuilt from the text ("minimum noise figure for a fixed power requirement"); 2.4 is the
    constant of the power-constrained optimum for the long-channel constants.
    """
    _positive(f0=f0, f_t=f_t, sigma=sigma, xi=xi)
    return 1.0 + 2.4 * (sigma / xi) * (f0 / f_t)


def f_min_simultaneous(f0, f_t, sigma, delta, c_abs):
    """Equation 10, the alternate form: F = 1 + (2 / sqrt(5)) (omega0 / omega_T)
    sqrt(sigma delta (1 - |c|^2)).

    Rebuilt from the text ("an alternate version for equation (9)"): the minimum noise factor of
    a MOS with its gate noise and correlation, which PCSNIM reaches at any power.
    """
    _positive(f0=f0, f_t=f_t, sigma=sigma, delta=delta)
    _not_negative(c_abs=c_abs)
    if c_abs >= 1:
        raise EquationError(f"c_abs = {c_abs}: a correlation must be below 1")
    return 1.0 + (2.0 / math.sqrt(5.0)) * (f0 / f_t) * math.sqrt(sigma * delta * (1 - c_abs ** 2))


def noise_factor_matching_loss(f0, f_t, gm, r_source, r_loss):
    """Equation 11: F = 1 + R_loss / Rs + (2/3) gm Rs (omega0 / omega_T)^2.

    Rebuilt from the text (F "as a function of the matching reactances (covering losses in
    inductors)", induced gate noise left out): the series loss of the match and the drain noise
    with the long-channel 2/3.
    """
    _positive(f0=f0, f_t=f_t, gm=gm, r_source=r_source)
    _not_negative(r_loss=r_loss)
    return 1.0 + r_loss / r_source + (2.0 / 3.0) * gm * r_source * (f0 / f_t) ** 2


# ---- NOISE FACTOR, BIPOLAR (USED FOR SIZING) ----

def noise_factor_bipolar(f, gm, beta, r_b, c_t, r_source, r_loss=0.0):
    """Noise factor of an npn with source resistance r_source, base resistance r_b and a series
    loss r_loss ahead of the base (the match network's loss), from the shot noise of the base and
    collector currents:

        vn^2 / 4kT = r_b + r_loss + 1 / (2 gm)
        in^2 / 4kT = (gm / 2) (1 / beta + (omega Ct / gm)^2)
        F = 1 + (r_b + r_loss) / Rs + 1 / (2 gm Rs) + (gm / (2 Rs)) (Rs + r_b + r_loss)^2
                (1 / beta + (omega Ct / gm)^2)

    The collector's 2 q Ic is referred to the input through the input capacitance Ct (C_pi plus
    any Cex), so a large Cex raises the noise; the correlation of vn and in is left out. Ct in the
    collector term is the whole capacitance across the base-emitter junction, as in equation 4.
    """
    _positive(f=f, gm=gm, beta=beta, c_t=c_t, r_source=r_source)
    _not_negative(r_b=r_b, r_loss=r_loss)
    r_series = r_b + r_loss
    inv_h21_sq = 1.0 / beta + (omega(f) * c_t / gm) ** 2
    return (1.0 + r_series / r_source + 1.0 / (2.0 * gm * r_source)
            + gm / (2.0 * r_source) * (r_source + r_series) ** 2 * inv_h21_sq)


def nf_db(factor):
    """Noise figure in dB of a noise factor (at least 1)."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor >= 1 \
            or math.isinf(factor):
        raise EquationError(f"noise factor {factor!r}: must be a finite number, 1 or above")
    return 10.0 * math.log10(factor)


def factor_from_nf(nf):
    """Noise factor of a noise figure in dB (0 dB or above)."""
    _not_negative(nf=nf)
    return 10.0 ** (nf / 10.0)


# ---- NOISE SOURCES (EQUATIONS 12, 13) ----

def thermal_noise_v2(r_ohm, t_kelvin, bandwidth_hz=1.0):
    """Equation 12: mean square noise voltage of a resistor, 4 k T R df (V^2)."""
    _positive(r_ohm=r_ohm, t_kelvin=t_kelvin, bandwidth_hz=bandwidth_hz)
    return 4.0 * BOLTZMANN * t_kelvin * r_ohm * bandwidth_hz


def shot_noise_i2(i_amp, bandwidth_hz=1.0):
    """Equation 13: mean square shot noise current, 2 q I df (A^2)."""
    _positive(i_amp=i_amp, bandwidth_hz=bandwidth_hz)
    return 2.0 * CHARGE * i_amp * bandwidth_hz


def noise_factor_resistor(r_ohm, r_source, t_kelvin):
    """Noise factor of a series resistor at t_kelvin fed from r_source at 290 K:
    F = 1 + (R / Rs) (T / 290) (design review DR-4)."""
    _positive(r_ohm=r_ohm, r_source=r_source, t_kelvin=t_kelvin)
    return 1.0 + (r_ohm / r_source) * (t_kelvin / T0_KELVIN)


def kelvin(t_celsius):
    """Kelvin of a Celsius temperature (above absolute zero)."""
    _positive(t_kelvin=t_celsius + ZERO_C_KELVIN)
    return t_celsius + ZERO_C_KELVIN


# ---- FIGURE OF MERIT (EQUATION 15) ----

def figure_of_merit(s21_db, f_ghz, p_mw, nf):
    """Equation 15: FOM = S21 (dB) x f (GHz) / (P (mW) x NF (dB)). No limit uses it."""
    _positive(s21_db=s21_db, f_ghz=f_ghz, p_mw=p_mw, nf=nf)
    return s21_db * f_ghz / (p_mw * nf)


# ---- GAIN OF THE MATCHED STAGE ----

def transducer_gain(f0, gm, c_t, r_source, r_parallel):
    """GT of the matched degenerated stage into a drain tank of parallel resistance r_parallel
    matched without loss to the load: Gm = gm / (2 omega0 Ct Rs), GT = Gm^2 Rp Rs."""
    _positive(f0=f0, gm=gm, c_t=c_t, r_source=r_source, r_parallel=r_parallel)
    g_eff = gm / (2.0 * omega(f0) * c_t * r_source)
    return g_eff ** 2 * r_parallel * r_source


# ---- OUTPUT WYE ----

def wye_match(f0, r_drain, r_load, q_drain_side):
    """C1 (series, drain side), L1 (shunt to ground) and C2 (series, load side) that match a real
    r_drain to a real r_load at f0: two L-sections back to back through a middle resistance
    Rv = r_drain (1 + Qa^2), with Qa = q_drain_side. Returns (c1, l1, c2) in F and H.
    """
    _positive(f0=f0, r_drain=r_drain, r_load=r_load, q_drain_side=q_drain_side)
    w = omega(f0)
    r_mid = r_drain * (1.0 + q_drain_side ** 2)
    if r_mid <= r_load:
        raise EquationError(f"middle resistance {r_mid:.4g} ohm must exceed r_load {r_load} ohm")
    q_load_side = math.sqrt(r_mid / r_load - 1.0)
    c1 = 1.0 / (w * q_drain_side * r_drain)
    c2 = 1.0 / (w * q_load_side * r_load)
    x_la = r_mid / q_drain_side
    x_lb = r_mid / q_load_side
    l1 = (x_la * x_lb / (x_la + x_lb)) / w
    return c1, l1, c2


# ---- EKV MOS AND THE SELF-BIASED REFERENCE ----

def thermal_voltage(t_kelvin):
    """kT/q in V."""
    _positive(t_kelvin=t_kelvin)
    return BOLTZMANN * t_kelvin / CHARGE


def ekv_f(x):
    """The EKV interpolation F(x) = ln^2(1 + e^(x/2)): weak inversion e^x, strong (x/2)^2."""
    if x > 80:
        return (x / 2.0) ** 2
    return math.log1p(math.exp(x / 2.0)) ** 2


def ekv_f_inverse(i):
    """x such that F(x) = i (i above 0)."""
    _positive(i=i)
    root = math.sqrt(i)
    if root > 40:
        return 2.0 * root
    return 2.0 * math.log(math.expm1(root))


def ekv_diode_current(vgs, i_s, vt0, n, t_kelvin):
    """Current of a diode-connected MOS (source on its body) in the EKV model:
    I = Is F((VGS - VT0) / (n VT)), Is the device's specific current."""
    _positive(i_s=i_s, n=n, t_kelvin=t_kelvin)
    return i_s * ekv_f((vgs - vt0) / (n * thermal_voltage(t_kelvin)))


def beta_multiplier_current(r_ohm, k_ratio, i_s, t_kelvin, i_low=1e-12, i_high=1e-2):
    """Current of the self-biased reference: MN1 diode-connected, MN2 (k_ratio times MN1's W/L)
    on the same gate with r_ohm from its source to ground, equal currents from a 1:1 mirror.
    EKV with the source potential counted directly (not divided by n):
        I R = VT (F^-1(I / Is) - F^-1(I / (k Is)))
    which tends to VT ln(k) / R in weak inversion. Solved by bisection on [i_low, i_high]."""
    _positive(r_ohm=r_ohm, i_s=i_s, t_kelvin=t_kelvin)
    if isinstance(k_ratio, bool) or not isinstance(k_ratio, (int, float)) or not k_ratio > 1:
        raise EquationError(f"k_ratio = {k_ratio!r}: must be above 1 for a current other than 0")
    vt = thermal_voltage(t_kelvin)

    def excess(i):
        return i * r_ohm - vt * (ekv_f_inverse(i / i_s) - ekv_f_inverse(i / (k_ratio * i_s)))

    low, high = i_low, i_high
    if excess(low) >= 0 or excess(high) <= 0:
        raise EquationError("no operating point of the reference between "
                            f"{i_low:g} A and {i_high:g} A")
    for _ in range(200):
        mid = math.sqrt(low * high)
        if excess(mid) < 0:
            low = mid
        else:
            high = mid
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)
