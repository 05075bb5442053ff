# ----------------------------------------------------------------------------
# model.py  behavioural model fitted to the extracted amplifier
# ----------------------------------------------------------------------------
"""Command bench of the Verilog-A model (model/lna.va). At one corner it runs
the extracted amplifier (small signal over the band and from 1 to 20 GHz,
noise with three sources and a source pull, a two-tone, a compression sweep
to 0 dBm, power-down and wake-up), fits the model's parameters to those runs,
runs the model in the same decks, and prints the model's figures beside the
transistors'. It writes the fitted set as lna_CORNER.mod in its run folder
and compares it with the committed model/lna_CORNER.mod. The model's S21 at
5.25 GHz, the model_s21 row, is that of the committed set, as a user takes
it, in the same ac deck: where no set is committed the row has no figure."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import noise, p1db, sourcepull, twotone
from lna.data import MeasurementError, read_wrdata
from lna.rf import BOLTZMANN, F0_HZ, R0_OHM, T0_K, dbm_to_w
from lna.tone import tone_amplitude, transducer_gain_db

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODEL_SOURCE = ROOT / "model" / "lna.va"
MODEL_FOLDER = ROOT / "model"
# the pad's own extraction (layout/pad_extract.py), which the configuration signs off on
PAD_EXTRACTED = ROOT / "build" / "pex" / "lna_pad.spice"

# ac and noise over the band, the noise bench's
SWEEP_POINTS = noise.SWEEP_POINTS
SWEEP_START_HZ = noise.SWEEP_START_HZ
SWEEP_STOP_HZ = noise.SWEEP_STOP_HZ

# wide sweep for the range of validity, and its aim
WIDE_START_HZ = 1e9
WIDE_STOP_HZ = 20e9
WIDE_POINTS = 191
VALID_DB = 1.0

# noise figure with these source resistances
NOISE_SOURCES_OHM = (25.0, 50.0, 100.0)

# two-tone: -30 dBm a tone (IM3 rises 3.09 to 1 between -36 and -30 dBm at tt,
# extracted); 5 ns to settle, then 50 ns: every tone and product lies a whole
# number of 20 MHz apart, so they are orthogonal over the window
TONES_HZ = twotone.TONES_HZ
TONE_DBM = -30.0
TONE_SETTLE_S = 5e-9
TONE_WINDOW_S = 50e-9
STEP_S = 4e-12

# compression: 10 levels to 0 dBm, 3 ns each, read over the last 10 cycles, in
# two transients of 5 levels side by side (each starts from the operating point;
# the bias network's 250 ns hardly moves within a sweep of 3 ns steps)
COMP_LEVELS_DBM = (-30.0, -20.0, -18.0, -16.0, -14.0, -12.0, -10.0, -7.0, -4.0, 0.0)
COMP_PARTS = (COMP_LEVELS_DBM[:5], COMP_LEVELS_DBM[5:])
COMP_HOLD_S = 3e-9
COMP_CYCLES = 10

# wake-up: pd high from the operating point, falling at 20 ns; 700 ns in all.
# The model's gain and current follow one RC, so its gain is 0.5 dB short when
# its current has covered WAKE_SHARE of its rise; twake puts that time on the
# transistors' own
WAKE_FALL_S = 20e-9
WAKE_STOP_S = 700e-9
WAKE_SHARE = 10 ** (-0.5 / 20)

# pins of the amplifier that the model has; any other pin gets a DC path to vss
MODEL_PINS = ("rfin", "rfout", "vdd", "vss", "pd")
TIE_OHM = 1e3

CORE_INCLUDE = re.compile(r"^\s*\.include\s+lna_core\.sp\s*$", re.IGNORECASE | re.MULTILINE)
PAD_INCLUDE = re.compile(r"^\s*\.include\s+lna_pad\.sp\s*$", re.IGNORECASE | re.MULTILINE)
COILS_INCLUDE = re.compile(r"^(\s*\.include\s+)(coils\.sp)\s*$", re.IGNORECASE | re.MULTILINE)

# model parameters of model/lna.va, in the order of a parameter file
PARAMETERS = ("cp", "rin", "lin", "cin", "gm", "tau", "a3", "a5", "cs", "rt", "ct", "lt",
              "rn", "gu", "gcor", "bcor", "fnoise", "idd", "ioff", "goff", "twake", "vpdw")
# pd's switching width, fixed: a logic input
PD_WIDTH_V = 0.03

# the corners whose sets `make model` writes, in CI's configuration; `make model_sets`
# writes the others, from benches/crossings.toml
SIGNOFF_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# the fresh fit against the committed set: each parameter within 1 % of its
# committed value, or of the floor where a value may pass through zero
DRIFT_TOLERANCE = 0.01
DRIFT_FLOORS = {"tau": 1e-13, "gcor": 1e-4, "bcor": 1e-4, "a5": 1.0, "ioff": 1e-9, "goff": 1e-4}

# output fit: span of the series C searched, and the largest miss over the band
SERIES_C_SPAN_F = (10e-15, 100e-12)
OUTPUT_FIT_TOLERANCE = 0.02


# ---- linear fits ----------------------------------------------------------------

def value_and_slope(freq, values, f0=F0_HZ):
    """Value and derivative in omega at f0 from a quadratic through the sweep."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.size < 3 or freq.shape != values.shape:
        raise MeasurementError("a fit needs three or more frequencies with one value each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("a fitted value is not finite")
    if not freq.min() <= f0 <= freq.max():
        raise MeasurementError(f"{f0 / 1e9:g} GHz lies outside the sweep")
    omega0 = 2 * np.pi * f0
    x = 2 * np.pi * freq / omega0 - 1
    c2, c1, c0 = np.polyfit(x, values, 2)
    return float(c0), float(c1 / omega0)


def series_rlc(freq, z, f0=F0_HZ):
    """R, L and C in series that give z and its reactance slope at f0.

    X = w L - 1 / (w C), so w0 X' + X0 = 2 w0 L and w0 X' - X0 = 2 / (w0 C)."""
    z = np.asarray(z, dtype=complex)
    r, _ = value_and_slope(freq, z.real, f0)
    x0, slope = value_and_slope(freq, z.imag, f0)
    omega0 = 2 * np.pi * f0
    inductive, capacitive = omega0 * slope + x0, omega0 * slope - x0
    if r <= 0 or inductive <= 0 or capacitive <= 0:
        raise MeasurementError(f"the input impedance ({r:.4g} {x0:+.4g}j ohm) is no series R, L, C at "
                               f"{f0 / 1e9:g} GHz")
    return {"r": r, "l": inductive / (2 * omega0), "c": 2 / (omega0 * capacitive)}


# bounds of the input fit: (low, high) of rin, lin, cin and cp
INPUT_BOUNDS = ((1.0, 1e3), (0.05e-9, 50e-9), (10e-15, 50e-12), (0.0, 5e-12))


def input_start(freq, z, f0=F0_HZ):
    """R, L, C to start the input fit from: z's value and slope at f0 where that is a series
    R, L, C; else z's real part at f0, 2 nH, and the C that leaves z's reactance at f0."""
    try:
        start = series_rlc(freq, z, f0)
        return [start["r"], start["l"], start["c"]]
    except MeasurementError:
        omega0 = 2 * np.pi * f0
        z0 = complex(at_f0(freq, z, f0)) if np.any(np.abs(np.asarray(freq) - f0) <= 1.0) else complex(np.mean(z))
        l = max(2e-9, 1.5 * abs(z0.imag) / omega0)
        return [max(z0.real, 1.0), l, 1 / (omega0 * (omega0 * l - z0.imag))]


def input_network(freq, z, y_beside=0.0):
    """Shunt C at the input, then series R, L, C, whose S11 with y_beside in
    parallel lies nearest that of z over the sweep.

    It takes the least squares of the complex difference of S11 over the sweep,
    from input_start with no shunt C, each value within INPUT_BOUNDS. The shunt
    C holds the pad's and Lg's capacitance at rfin."""
    from scipy.optimize import least_squares
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size < 4 or z.shape != freq.shape or not np.all(np.isfinite(z)):
        raise MeasurementError("the input fit needs four or more finite impedances")
    target = s11(1 / z + y_beside)
    low = np.array([b[0] for b in INPUT_BOUNDS])
    high = np.array([b[1] for b in INPUT_BOUNDS])
    scale = np.array([100.0, 1e-9, 1e-12, 1e-12])
    start = np.clip(np.array(input_start(freq, z) + [0.0]), low, high) / scale

    def network(x):
        return dict(zip(("rin", "lin", "cin", "cp"), x * scale))

    def residual(x):
        difference = s11(input_admittance(freq, network(x)) + y_beside) - target
        return np.concatenate([difference.real, difference.imag])

    solution = least_squares(residual, start, bounds=(low / scale, high / scale), xtol=1e-12, ftol=1e-12)
    if not solution.success:
        raise MeasurementError(f"the input fit did not converge: {solution.message}")
    fitted = {name: float(value) for name, value in network(solution.x).items()}
    fitted["s11_miss"] = float(np.max(np.abs(s11(input_admittance(freq, fitted) + y_beside) - target)))
    return fitted


def tank_admittance(freq, z, c_series):
    """Admittance left of z once a series C is taken off."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / (np.asarray(z, dtype=complex) - 1 / (1j * omega * c_series))


def parallel_fit(freq, y):
    """G, C and 1/L of the parallel R, C, L nearest y over the sweep, by least squares.

    The susceptance is w C - 1 / (w L), linear in C and 1/L."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    g = float(np.mean(y.real))
    omega0 = np.mean(omega)
    (c_scaled, inverse_l_scaled), *_ = np.linalg.lstsq(np.column_stack([omega / omega0, -omega0 / omega]),
                                                       y.imag, rcond=None)
    c, inverse_l = c_scaled / omega0, inverse_l_scaled * omega0
    fitted = g + 1j * (omega * c - inverse_l / omega)
    return g, float(c), float(inverse_l), fitted


def output_network(freq, z):
    """Series C into a tank of R, C and L in parallel, nearest z over the sweep.

    For each series C the tank follows by linear least squares; the series C is
    searched on a log grid, then refined. Fails when the best fit misses a point
    by more than OUTPUT_FIT_TOLERANCE or holds a value that is not positive."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size < 5 or freq.shape != z.shape or not np.all(np.isfinite(z)):
        raise MeasurementError("the output fit needs five or more finite impedances")
    omega = 2 * np.pi * freq

    def miss(log_c):
        c_series = np.exp(log_c)
        g, c, inverse_l, fitted = parallel_fit(freq, tank_admittance(freq, z, c_series))
        model_z = 1 / (1j * omega * c_series) + 1 / fitted
        return float(np.max(np.abs(model_z - z) / np.abs(z)))

    grid = np.linspace(np.log(SERIES_C_SPAN_F[0]), np.log(SERIES_C_SPAN_F[1]), 400)
    misses = [miss(x) for x in grid]
    best = int(np.argmin(misses))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if miss(left) < miss(right):
            high = right
        else:
            low = left
    log_c = (low + high) / 2
    worst = miss(log_c)
    c_series = float(np.exp(log_c))
    g, c, inverse_l, _ = parallel_fit(freq, tank_admittance(freq, z, c_series))
    if worst > OUTPUT_FIT_TOLERANCE or g <= 0 or c <= 0 or inverse_l <= 0:
        raise MeasurementError(f"the output impedance is no series C into a parallel R, C, L "
                               f"(best miss {worst:.3g}, G {g:.3g} S, C {c:.3g} F, 1/L {inverse_l:.3g} 1/H)")
    return {"cs": c_series, "r": 1 / g, "c": c, "l": 1 / inverse_l, "miss": worst}


def output_impedance(freq, parameters):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    tank = 1 / parameters["rt"] + 1j * omega * parameters["ct"] + 1 / (1j * omega * parameters["lt"])
    return 1 / (1j * omega * parameters["cs"]) + 1 / tank


def at_f0(freq, values, f0=F0_HZ):
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[index] - f0) > 1.0:
        raise MeasurementError(f"no sweep point at {f0 / 1e9:g} GHz")
    return np.asarray(values)[index]


def s21_error_db(freq, reference, other, f0=F0_HZ):
    """Difference in dB of the magnitudes of two transfers at f0, in either order."""
    reference, other = complex(at_f0(freq, reference, f0)), complex(at_f0(freq, other, f0))
    if reference == 0 or other == 0 or not (np.isfinite(reference) and np.isfinite(other)):
        raise MeasurementError(f"a zero or non-finite transfer at {f0 / 1e9:g} GHz")
    return float(abs(20 * np.log10(abs(other) / abs(reference))))


def band_error_db(reference, other):
    """Largest difference in dB between two transfers over the sweep."""
    reference, other = np.asarray(reference, dtype=complex), np.asarray(other, dtype=complex)
    if reference.shape != other.shape or np.any(reference == 0) or np.any(other == 0):
        raise MeasurementError("transfers of unequal sweeps, or a zero transfer")
    return float(np.max(np.abs(20 * np.log10(np.abs(other) / np.abs(reference)))))


# ---- the model's equations, as model/lna.va holds them ----------------------------

def omega_of(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


def series_branch(freq, p):
    omega = omega_of(freq)
    return p["rin"] + 1j * omega * p["lin"] + 1 / (1j * omega * p["cin"])


def input_admittance(freq, p):
    """The shunt C at the input beside the series R, L, C."""
    return 1j * omega_of(freq) * p["cp"] + 1 / series_branch(freq, p)


def allpass(freq, tau):
    """(1 - s tau) / (1 + s tau): magnitude 1, phase -2 atan(omega tau)."""
    s = 1j * omega_of(freq)
    return (1 - s * tau) / (1 + s * tau)


def gate_transfer(freq, p, y_beside=0.0, r_source=R0_OHM):
    """Voltage on cin over the source EMF, with y_beside in parallel at rfin."""
    v_rfin = (1 / r_source) / (1 / r_source + np.asarray(y_beside) + input_admittance(freq, p))
    return v_rfin / series_branch(freq, p) / (1j * omega_of(freq) * p["cin"])


def output_transfer(freq, p, y_load):
    """Output voltage per current put into the tank, with y_load at rfout."""
    omega = omega_of(freq)
    y_load = np.asarray(y_load, dtype=complex)
    y_tank = 1 / p["rt"] + 1j * omega * p["ct"] + 1 / (1j * omega * p["lt"])
    z_branch = 1 / (1j * omega * p["cs"]) + 1 / y_load
    return 1 / (y_tank + 1 / z_branch) / z_branch / y_load


def s21(freq, p, bench):
    """S21 of the model, small-signal and on, in the bench that gave `bench`.

    The model draws gm x out of the tank, so the current put into it is -gm x."""
    x = gate_transfer(freq, p, bench["y_in"]) * allpass(freq, p["tau"])
    return -2 * p["gm"] * x * output_transfer(freq, p, bench["y_out"])


def transconductance(freq, s21_transistors, p, bench, f0=F0_HZ):
    """Sign, magnitude and all-pass time constant that give the transistors' S21 at f0.

    The complex transconductance that the model's input and output networks
    need is gm A(w); a first-order all-pass lags 0 to 180 degrees, and the
    sign holds the other 180."""
    freq = np.asarray(freq, dtype=float)
    unit = dict(p, gm=1.0, tau=0.0)
    needed = at_f0(freq, s21_transistors, f0) / at_f0(freq, s21(freq, unit, bench), f0)
    if not np.isfinite(needed) or needed == 0:
        raise MeasurementError("the transistors' S21 or the model's networks give no transconductance")
    phase = float(np.angle(needed))
    sign = 1.0 if phase <= 0 else -1.0
    lag = phase if sign > 0 else phase - np.pi
    tau = float(np.tan(-lag / 2) / (2 * np.pi * f0))
    return sign * abs(needed), tau


def phase_error_deg(reference, other):
    """Largest difference of phase in degrees between two transfers over the sweep."""
    reference, other = np.asarray(reference, dtype=complex), np.asarray(other, dtype=complex)
    if reference.shape != other.shape or np.any(reference == 0) or np.any(other == 0):
        raise MeasurementError("transfers of unequal sweeps, or a zero transfer")
    return float(np.max(np.abs(np.degrees(np.angle(other / reference)))))


def s11(y_in):
    """S11 in 50 ohm from the input admittance."""
    y_in = np.asarray(y_in, dtype=complex)
    return (1 - R0_OHM * y_in) / (1 + R0_OHM * y_in)


def valid_band(freq, reference, other, f0=F0_HZ, limit_db=VALID_DB):
    """Edges of the band around f0 over which other stays within limit_db of reference.

    Linear in dB between points. An edge that the sweep does not reach is the
    sweep's end, and the second value says whether each edge was found."""
    freq = np.asarray(freq, dtype=float)
    error = np.abs(20 * np.log10(np.abs(np.asarray(other)) / np.abs(np.asarray(reference))))
    if freq.size < 3 or error.shape != freq.shape or np.any(np.diff(freq) <= 0):
        raise MeasurementError("a rising sweep of three or more points is needed")
    if not np.all(np.isfinite(error)):
        raise MeasurementError("a transfer is zero or not finite")
    centre = int(np.argmin(np.abs(freq - f0)))
    if error[centre] > limit_db:
        raise MeasurementError(f"the model is off by {error[centre]:.3g} dB at {freq[centre] / 1e9:g} GHz")
    edges, found = [], []
    for step in (-1, 1):
        k = centre
        while 0 <= k + step < freq.size and error[k + step] <= limit_db:
            k += step
        if 0 <= k + step < freq.size:
            inside, outside = error[k], error[k + step]
            share = (limit_db - inside) / (outside - inside)
            edges.append(float(freq[k] + share * (freq[k + step] - freq[k])))
            found.append(True)
        else:
            edges.append(float(freq[k]))
            found.append(False)
    return (edges[0], edges[1]), tuple(found)


# ---- noise ------------------------------------------------------------------------

def noise_sources(f_min, rn, z_opt):
    """Gu, Gcor and Bcor of the two-port noise model from Fmin, Rn and Zopt.

    With in = iu + Ycor en: F = 1 + (Gu + Rn |Ys + Ycor|^2) / Gs, so that
    Bopt = -Bcor, Gopt^2 = Gu / Rn + Gcor^2 and Fmin = 1 + 2 Rn (Gopt + Gcor)."""
    if not (np.isfinite(f_min) and np.isfinite(rn) and np.isfinite(z_opt)) or f_min < 1 or rn <= 0:
        raise MeasurementError(f"noise parameters Fmin {f_min:.4g}, Rn {rn:.4g} ohm are not a two-port's")
    y_opt = 1 / complex(z_opt)
    if y_opt.real <= 0:
        raise MeasurementError("the optimum source has no positive conductance")
    gcor = (f_min - 1) / (2 * rn) - y_opt.real
    gu = rn * (y_opt.real ** 2 - gcor ** 2)
    if gu < 0:
        raise MeasurementError(f"the noise parameters give a negative uncorrelated conductance ({gu:.4g} S)")
    return {"rn": float(rn), "gu": float(gu), "gcor": float(gcor), "bcor": float(-y_opt.imag)}


def noise_factor(z_source, p):
    """Noise factor of the model's noise sources with a source impedance, at fnoise."""
    y = 1 / np.asarray(z_source, dtype=complex)
    y_cor = p["gcor"] + 1j * p["bcor"]
    return 1 + (p["gu"] + p["rn"] * np.abs(y + y_cor) ** 2) / y.real


def nf_from_density(density_v2_hz, r_source):
    """NF with a noiseless source resistance from the density referred to its EMF."""
    density = float(density_v2_hz)
    if not np.isfinite(density) or density < 0 or r_source <= 0:
        raise MeasurementError("an input-referred density is negative or not finite")
    return float(10 * np.log10(1 + density / (4 * BOLTZMANN * T0_K * r_source)))


# ---- nonlinearity -------------------------------------------------------------------

def knee(a3, a5):
    """Least x > 0 with f'(x) = 1 + 3 a3 x^2 + 5 a5 x^4 = 0, or None."""
    if a5 == 0:
        return float(np.sqrt(-1 / (3 * a3))) if a3 < 0 else None
    disc = 9 * a3 * a3 - 20 * a5
    if disc < 0:
        return None
    roots = [s for s in ((-3 * a3 - np.sqrt(disc)) / (10 * a5), (-3 * a3 + np.sqrt(disc)) / (10 * a5)) if s > 0]
    return float(np.sqrt(min(roots))) if roots else None


def shape(x, a3, a5):
    """f(x) = x + a3 x^3 + a5 x^5 up to the knee, and its value there beyond."""
    x = np.asarray(x, dtype=float)
    xm = knee(a3, a5)
    if xm is None:
        raise MeasurementError(f"a3 = {a3:.4g}, a5 = {a5:.4g} leave the model's output unbounded")
    clipped = np.clip(x, -xm, xm)
    return clipped + a3 * clipped ** 3 + a5 * clipped ** 5


def describing(amplitude, a3, a5, points=512):
    """Fundamental amplitude of f(A cos t) for each amplitude A."""
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    values = shape(np.outer(amplitude, np.cos(theta)), a3, a5)
    return 2 * np.mean(values * np.cos(theta), axis=1)


def two_tone_components(x1, x2, a3, a5, points=64):
    """Amplitudes of f(x1 cos u + x2 cos v) at u, v, 2u - v and 2v - u.

    Two independent phases cover every product of two tones; f is the clamped
    polynomial where it has a knee, the polynomial alone otherwise (it is
    evaluated here at small amplitudes only)."""
    u = 2 * np.pi * np.arange(points) / points
    x = x1 * np.cos(u)[:, None] + x2 * np.cos(u)[None, :]
    xm = knee(a3, a5)
    if xm is not None:
        x = np.clip(x, -xm, xm)
    spectrum = np.fft.fft2(x + a3 * x ** 3 + a5 * x ** 5) / points ** 2
    return tuple(2 * abs(spectrum[i % points, j % points]) for i, j in ((1, 0), (0, 1), (2, -1), (-1, 2)))


def model_intercept(p, bench, a3, a5, level_dbm=TONE_DBM, tones=TONES_HZ):
    """The model's two-tone IIP3, the lower of the two sides, as the bench reads it."""
    low, high = tones
    freq = np.array([low, high, 2 * low - high, 2 * high - low])
    t = np.abs(gate_transfer(freq, p, np.interp(freq, bench["freq"], bench["y_in"])))
    g = np.abs(output_transfer(freq, p, np.interp(freq, bench["freq"], bench["y_out"])))
    emf = float(p1db.source_amplitude(level_dbm))
    f1, f2, im_low, im_high = two_tone_components(t[0] * emf, t[1] * emf, a3, a5)
    return min(twotone.intercept_dbm(level_dbm, g[0] * f1, g[2] * im_low),
               twotone.intercept_dbm(level_dbm, g[1] * f2, g[3] * im_high))


def cubic_for_intercept(p, bench, sign, a5, target_dbm):
    """a3 of the given sign that puts the model's IIP3 at target_dbm, with a5 held."""
    from scipy.optimize import brentq

    def miss(log_magnitude):
        return model_intercept(p, bench, sign * np.exp(log_magnitude), a5) - target_dbm

    low, high = np.log(1e-3), np.log(1e5)
    if miss(low) * miss(high) > 0:
        raise MeasurementError(f"no cubic term puts the model's IIP3 at {target_dbm:.2f} dBm")
    return float(sign * np.exp(brentq(miss, low, high, xtol=1e-10)))


def compression_gains(levels_dbm, transfer, a3, a5):
    """Model gain in dB at each level, less its small-signal gain."""
    amplitude = abs(transfer) * p1db.source_amplitude(np.asarray(levels_dbm, dtype=float))
    return 20 * np.log10(describing(amplitude, a3, a5) / amplitude)


def fifth_for_p1db(levels_dbm, transfer, a3, target_dbm):
    """a5 that puts the model's 1 dB compression, on the sweep's levels, at target_dbm.

    More negative a5 compresses sooner. The search keeps the output bounded; a
    target out of its reach returns the nearest bound."""
    levels = np.asarray(levels_dbm, dtype=float)

    def p1db_of(a5):
        point, compressed = p1db.compression_point(levels, compression_gains(levels, transfer, a3, a5))
        return point if compressed else levels[-1] + 1.0

    # a5 above this leaves no knee; a3 > 0 needs a5 < 0
    high = 0.45 * a3 * a3 * (1 - 1e-9) if a3 < 0 else -1e-12
    low = high - 1.0
    while p1db_of(low) > target_dbm:
        low = high - 4 * (high - low)
        if high - low > 1e12:
            return low
    if p1db_of(high) <= target_dbm:
        return high
    for _ in range(80):
        middle = (low + high) / 2
        if p1db_of(middle) > target_dbm:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def fit_nonlinearity(levels_dbm, gains_db, iip3_dbm, p, bench, transfer, rounds=8):
    """a3 and a5 from the transistors' two-tone intercept and compression sweep.

    For each sign of a3: a3 puts the model's IIP3 on the transistors' and a5
    its 1 dB point, in turns (a5 adds to IM3 at the two-tone's level), then
    both together by least squares from there. Of the signs that hold both to
    0.02 dB, the one whose gains lie nearer the transistors' up to 2 dB past
    the 1 dB point is taken."""
    from scipy.optimize import least_squares
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float) - gains_db[0]
    target, compressed = p1db.compression_point(levels, gains)
    if not compressed:
        raise MeasurementError("the transistors' sweep does not compress by 1 dB")

    def p1db_of(a3, a5):
        point, compressed = p1db.compression_point(levels, compression_gains(levels, transfer, a3, a5))
        return point if compressed else levels[-1] + 1.0

    def residual(x, scale):
        a3, a5 = x[0] * scale[0], x[1] * scale[1]
        if knee(a3, a5) is None:
            return np.array([10.0, 10.0])
        return np.array([model_intercept(p, bench, a3, a5) - iip3_dbm, p1db_of(a3, a5) - target])

    best = None
    for sign in (-1.0, 1.0):
        a3, a5 = sign * abs(cubic_for_intercept(p, bench, sign, 0.0, iip3_dbm)), 0.0
        try:
            for _ in range(rounds):
                a5 = fifth_for_p1db(levels, transfer, a3, target)
                a3 = cubic_for_intercept(p, bench, sign, a5, iip3_dbm)
            a5 = fifth_for_p1db(levels, transfer, a3, target)
        except MeasurementError:
            pass
        scale = (abs(a3), max(abs(a5), a3 * a3))
        solution = least_squares(residual, [a3 / scale[0], a5 / scale[1]], args=(scale,), diff_step=1e-4,
                                 xtol=1e-12, ftol=1e-12)
        a3, a5 = solution.x[0] * scale[0], solution.x[1] * scale[1]
        if knee(a3, a5) is None or np.max(np.abs(residual(solution.x, scale))) > 0.02:
            continue
        model = compression_gains(levels, transfer, a3, a5)
        model = model - model[0]
        upto = levels <= target + 2
        miss = float(np.sqrt(np.mean((model[upto] - gains[upto]) ** 2)))
        if best is None or miss < best[2]:
            best = (float(a3), float(a5), miss)
    if best is None:
        raise MeasurementError(f"no a3, a5 of either sign holds IIP3 {iip3_dbm:.2f} dBm and P1dB {target:.2f} dBm")
    return {"a3": best[0], "a5": best[1], "gain_miss_db": best[2], "p1db_dbm": target}


def two_tone_amplitudes(time, value, freqs, start, stop, step=1e-12):
    """Amplitudes at known frequencies over [start, stop] by least squares.

    Each frequency and DC get a cosine and a sine; the samples are resampled
    onto an even grid of `step`."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the run does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    grid = np.arange(start, stop, step)
    sample = np.interp(grid, time, value)
    columns = [np.ones_like(grid)]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)
    return np.array([abs(coefficients[1 + 2 * k] + 1j * coefficients[2 + 2 * k]) for k in range(len(freqs))])


def two_tone(time, out, level_dbm=TONE_DBM, tones=TONES_HZ, start=TONE_SETTLE_S, window=TONE_WINDOW_S):
    """IIP3 on each side and the lower of the two, from the output of a two-tone run.

    The fit holds the tones, both third-order products, DC, the difference tone
    and the second harmonics, all whole multiples of the tone spacing apart."""
    low, high = tones
    spacing = high - low
    others = [spacing, 2 * low, low + high, 2 * high, 3 * low - 2 * high, 3 * high - 2 * low]
    freqs = [low, high, 2 * low - high, 2 * high - low] + others
    window_step = time_step_check(time, start, start + window)
    amplitudes = two_tone_amplitudes(time, out, freqs, start, start + window, min(window_step, 1e-12))
    iip3_low = twotone.intercept_dbm(level_dbm, amplitudes[0], amplitudes[2])
    iip3_high = twotone.intercept_dbm(level_dbm, amplitudes[1], amplitudes[3])
    return {"iip3_dbm": min(iip3_low, iip3_high), "iip3_low_dbm": iip3_low, "iip3_high_dbm": iip3_high,
            "tone_dbm": float(10 * np.log10(amplitudes[0] ** 2 / (2 * R0_OHM) / 1e-3))}


def time_step_check(time, start, stop, max_step=STEP_S):
    """Largest step of the run inside [start, stop]; more than max_step fails."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start - 1e-15) & (time <= stop + 1e-15)]
    if inside.size < 8:
        raise MeasurementError(f"too few samples in {start * 1e9:g} to {stop * 1e9:g} ns")
    largest = float(np.max(np.diff(inside)))
    if largest > max_step * 1.001:
        raise MeasurementError(f"a step of {largest * 1e12:.2f} ps, more than {max_step * 1e12:g} ps")
    return largest


def comp_windows(levels=COMP_LEVELS_DBM, hold=COMP_HOLD_S, cycles=COMP_CYCLES, f_hz=F0_HZ):
    return p1db.level_windows(np.asarray(levels), hold, cycles, f_hz)


def comp_outputs(time, out, levels=COMP_LEVELS_DBM):
    """Output amplitude at each level of one transient of the compression sweep."""
    return np.array([tone_amplitude(time, out, start, stop, STEP_S) for start, stop in comp_windows(levels)])


def comp_gains(outputs, levels=COMP_LEVELS_DBM):
    return np.array([transducer_gain_db(a, level) for a, level in zip(outputs, levels)])


def output_excess_db(model_outputs, transistor_outputs):
    """Largest excess in dB of the model's output over the transistors', over the levels;
    zero where the model's output never exceeds theirs."""
    model_outputs = np.asarray(model_outputs, dtype=float)
    transistor_outputs = np.asarray(transistor_outputs, dtype=float)
    if model_outputs.shape != transistor_outputs.shape or np.any(model_outputs <= 0) \
            or np.any(transistor_outputs <= 0):
        raise MeasurementError("outputs of unequal sweeps, or an output that is not positive")
    return float(max(0.0, np.max(20 * np.log10(model_outputs / transistor_outputs))))


# ---- power-down -----------------------------------------------------------------------

def wake_constant(time, idd, fall=WAKE_FALL_S, share=WAKE_SHARE):
    """Time after pd falls for the supply current to cover `share` of its rise.

    The off current is the mean before the fall, the on current the mean of the
    last tenth of the run; linear between samples."""
    time, idd = np.asarray(time, dtype=float), np.asarray(idd, dtype=float)
    before = time < fall
    last = time >= time[-1] - 0.1 * (time[-1] - fall)
    if np.count_nonzero(before) < 2 or np.count_nonzero(last) < 2:
        raise MeasurementError("the wake-up run has too few samples before pd falls or at its end")
    off, on = float(np.mean(idd[before])), float(np.mean(idd[last]))
    if on <= off * 10 or on <= 0:
        raise MeasurementError(f"the supply current does not rise with pd low ({off:.4g} A to {on:.4g} A)")
    level = off + share * (on - off)
    after = np.nonzero((time > fall) & (idd >= level))[0]
    if after.size == 0:
        raise MeasurementError("the supply current never reaches its level after pd falls")
    k = int(after[0])
    share_step = (level - idd[k - 1]) / (idd[k] - idd[k - 1])
    return float(time[k - 1] + share_step * (time[k] - time[k - 1]) - fall)


# ---- parameter files ----------------------------------------------------------------

def parameter_file(parameters, corner):
    """The text of model/lna_CORNER.mod."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    target = "make model" if corner in SIGNOFF_CORNERS else "make model_sets"
    lines = [f"* lna_{corner}.mod  parameters of model/lna.va at the corner {corner}",
             f"* Generated by `{target}` (lna/model.py) from the model bench's fit to the",
             "* extracted amplifier at this corner; do not edit.",
             f".model lna_{corner} lna"]
    lines += [f"+ {name}={parameters[name]:.8e}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def parse_parameters(text, source):
    """Parameters of the text of a parameter file; an unknown, garbled or missing one fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*") or line.lower().startswith(".model"):
            continue
        match = re.fullmatch(r"\+\s*(\w+)=(\S+)\s*", line)
        if not match or match.group(1) not in PARAMETERS:
            raise MeasurementError(f"{source}:{number}: not a parameter line of model/lna.va")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{source}:{number}: {match.group(2)} is no number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return values


def read_parameter_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing (make model writes it)")
    return parse_parameters(path.read_text(), path)


def committed_set(corner, folder=MODEL_FOLDER):
    """The text of the committed folder/lna_CORNER.mod, or None where there is none;
    a garbled set, or one whose card is not lna_CORNER, fails."""
    path = Path(folder) / f"lna_{corner}.mod"
    if not path.is_file():
        return None
    text = path.read_text()
    parse_parameters(text, path)
    cards = re.findall(r"^\.model\s+(\S+)\s+lna\s*$", text, re.IGNORECASE | re.MULTILINE)
    if cards != [f"lna_{corner}"]:
        raise MeasurementError(f"{path}: no single card .model lna_{corner} lna")
    return text


def parameter_drift(fresh, committed):
    """Largest relative difference of the fresh fit from the committed set, and its parameter."""
    worst, name_worst = 0.0, None
    for name in PARAMETERS:
        scale = max(abs(committed[name]), DRIFT_FLOORS.get(name, 0.0))
        if scale == 0:
            drift = 0.0 if fresh[name] == 0 else np.inf
        else:
            drift = abs(fresh[name] - committed[name]) / scale
        if name_worst is None or drift > worst:
            worst, name_worst = drift, name
    return float(worst), name_worst


# ---- decks ---------------------------------------------------------------------

def amplifier_copy(text, coils, pad):
    """netlist/lna.sp without its core include, its coils and pad included from the given files."""
    if len(CORE_INCLUDE.findall(text)) != 1 or len(COILS_INCLUDE.findall(text)) != 1 \
            or len(PAD_INCLUDE.findall(text)) != 1:
        raise MeasurementError("the amplifier's netlist has no single core, pad and coils include")
    text = CORE_INCLUDE.sub("", text)
    text = PAD_INCLUDE.sub(f".include {pad}", text)
    return COILS_INCLUDE.sub(lambda match: match.group(1) + str(coils), text)


def subckt_pins(text, name="lna"):
    """Pins of a subcircuit, as its .subckt line names them."""
    lines = re.findall(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if len(lines) != 1:
        raise MeasurementError(f"no single .subckt {name}")
    pins = [pin for pin in lines[0].split() if "=" not in pin]
    missing = [pin for pin in MODEL_PINS if pin not in pins]
    if missing:
        raise MeasurementError(f".subckt {name} has no pin {', '.join(missing)}")
    return pins


def model_wrapper(pins, card=None):
    """The subcircuit lna around the model, with the pins of the amplifier.

    Without a card it holds the ties alone: the bench around an empty amplifier."""
    lines = [".subckt lna " + " ".join(pins)]
    for pin in pins:
        if pin not in MODEL_PINS:
            lines.append(f"rtie_{pin} {pin} vss {TIE_OHM:g} noisy=0")
    if card is not None:
        lines.append(f"nmodel {' '.join(MODEL_PINS)} {card}")
    lines.append(".ends lna")
    return "\n".join(lines) + "\n"


def control(body):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body.strip()}
.endc
.end
"""


def head(title, includes):
    return f"* {title}\n" + "".join(f".include {path}\n" for path in includes)


def ac_deck(includes, vdd):
    """Operating point, band and wide sweeps into 50 ohm, the output, noise with
    three sources, then pd high: its current and its S21."""
    band = f"lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}"
    wide = f"lin {WIDE_POINTS} {WIDE_START_HZ:g} {WIDE_STOP_HZ:g}"
    noise_runs = "\n".join(f"""alter rsrc = {r:g}
noise v(rfout) vsig lin 1 {F0_HZ:g} {F0_HZ:g}
let d = inoise_spectrum
echo "{r:g} $&d" >> noise.txt
destroy all""" for r in NOISE_SOURCES_OHM)
    return head("ac.sp  the amplifier's small signal, noise and power-down", includes) + f"""
vsig src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0
iout 0 rfout dc 0 ac 0

""" + control(f"""
op
let idd = -vsup#branch
wrdata op.txt idd

ac {band}
let vin_re = real(v(rfin))
let vin_im = imag(v(rfin))
let vout_re = real(v(rfout))
let vout_im = imag(v(rfout))
wrdata loaded.txt vin_re vin_im vout_re vout_im

ac {wide}
let vout_re = real(v(rfout))
let vout_im = imag(v(rfout))
wrdata wide.txt vout_re vout_im

alter @vsig[acmag] = 0
alter @iout[acmag] = 1
ac {band}
let vout_re = real(v(rfout))
let vout_im = imag(v(rfout))
wrdata output.txt vout_re vout_im
alter @vsig[acmag] = 1
alter @iout[acmag] = 0
destroy all

{noise_runs}
alter rsrc = 50

alter vpd dc = {vdd:g}
op
let idd = -vsup#branch
wrdata off_op.txt idd
ac lin 1 {F0_HZ:g} {F0_HZ:g}
let vout_re = real(v(rfout))
let vout_im = imag(v(rfout))
wrdata off_ac.txt vout_re vout_im
""")


def replace_amplifier(includes, bench_text, benches=ROOT / "benches"):
    """A bench deck with the given includes in the amplifier's place, its own from `benches`."""
    lines = bench_text.splitlines()
    amplifier = [k for k, line in enumerate(lines) if line.strip() == ".include ../netlist/lna.sp"]
    if len(amplifier) != 1:
        raise MeasurementError("the bench has no single include of the amplifier")
    deck = []
    for k, line in enumerate(lines):
        if k == amplifier[0]:
            deck += [f".include {path}" for path in includes]
        elif line.strip().startswith(".include "):
            deck.append(f".include {Path(benches) / line.split()[1]}")
        else:
            deck.append(line)
    return "\n".join(deck) + "\n"


def tone_deck(includes):
    """Two tones of TONE_DBM each from 50 ohm, into 50 ohm."""
    emf = float(p1db.source_amplitude(TONE_DBM))
    stop = TONE_SETTLE_S + TONE_WINDOW_S
    return head("tone.sp  two tones at 5.25 and 5.27 GHz", includes) + f"""
vtone1 src  mix  dc 0 sin(0 {emf:.6g} {TONES_HZ[0]:g})
vtone2 mix  0    dc 0 sin(0 {emf:.6g} {TONES_HZ[1]:g})
rsrc src rfin 50
rload rfout 0 50

""" + control(f"""
save v(rfout)
tran {STEP_S:g} {stop:g} 0 {STEP_S:g}
wrdata tone.txt v(rfout)
""")


def comp_deck(includes, levels, part):
    """Stepped levels at 5.25 GHz, as the compression bench drives them, into comp{part}.txt."""
    points = []
    for k, level in enumerate(levels):
        start = 0.0 if k == 0 else k * COMP_HOLD_S + 0.1e-9
        points += [f"{start:.4g} {{emf({level:g})}}", f"{(k + 1) * COMP_HOLD_S:.4g} {{emf({level:g})}}"]
    stop = len(levels) * COMP_HOLD_S
    return head(f"comp{part}.sp  compression at 5.25 GHz, {levels[0]:g} to {levels[-1]:g} dBm", includes) + f"""
.func emf(p) {{sqrt(8*50*1e-3*pow(10, p/10))}}
vamp amp 0 pwl({" ".join(points)})
bsig src 0 v = v(amp) * sin(2 * pi * {F0_HZ:g} * time)
rsrc src rfin 50
rload rfout 0 50

""" + control(f"""
save v(rfout)
tran {STEP_S:g} {stop:g} 0 {STEP_S:g}
wrdata comp{part}.txt v(rfout)
""")


def wake_deck(includes, vdd):
    """pd high at the operating point, falling at WAKE_FALL_S; supply current to WAKE_STOP_S."""
    return head("wake.sp  supply current as pd falls", includes) + f"""
vsup vdd 0 {vdd:g}
ibg  nref 0 200u
vpd  pdsrc 0 pwl(0 {vdd:g} {WAKE_FALL_S:g} {vdd:g} {WAKE_FALL_S + 0.1e-9:g} 0)
rpd  pdsrc pd 1k
rsrc rfin 0 50
rload rfout 0 50

""" + control(f"""
save v(pd) vsup#branch
tran 1n {WAKE_STOP_S:g} 0 2n
let idd = -vsup#branch
wrdata wake.txt v(pd) idd
""")


# ---- reading -------------------------------------------------------------------

def sweep():
    return np.linspace(SWEEP_START_HZ, SWEEP_STOP_HZ, SWEEP_POINTS)


def wide_sweep():
    return np.linspace(WIDE_START_HZ, WIDE_STOP_HZ, WIDE_POINTS)


def read_complex(path, pairs, expected):
    """Complex columns of a file written by the ac deck, on the expected sweep."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: missing")
    names = [name for pair in pairs for name in (pair + "_re", pair + "_im")]
    freq, columns = read_wrdata(path, names)
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=1e-9, atol=1.0):
        raise MeasurementError(f"{path}: frequencies are not the sweep of {expected.size} points")
    return freq, [columns[:, 2 * k] + 1j * columns[:, 2 * k + 1] for k in range(len(pairs))]


def read_single(path, name):
    """The one value of a one-row wrdata file."""
    _, values = read_wrdata(path, [name])
    if values.shape[0] != 1:
        raise MeasurementError(f"{path}: {values.shape[0]} rows, one expected")
    return float(values[0, 0])


def read_noise(path):
    """NF at each source resistance of NOISE_SOURCES_OHM, from the lines the ac deck echoes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    text = path.read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line is cut short")
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != len(NOISE_SOURCES_OHM) or any(len(row) != 2 for row in rows):
        raise MeasurementError(f"{path}: {len(rows)} lines, {len(NOISE_SOURCES_OHM)} of 'ohm density' expected")
    try:
        values = [(float(r), float(d)) for r, d in rows]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if [r for r, _ in values] != list(NOISE_SOURCES_OHM):
        raise MeasurementError(f"{path}: source resistances {[r for r, _ in values]}, not {NOISE_SOURCES_OHM}")
    return {r: nf_from_density(d * d, r) for r, d in values}


def read_ac(folder):
    """Everything that the ac deck writes, as figures and transfers."""
    folder = Path(folder)
    freq, (v_in, v_out) = read_complex(folder / "loaded.txt", ["vin", "vout"], sweep())
    _, (z_out,) = read_complex(folder / "output.txt", ["vout"], sweep())
    wide, (v_wide,) = read_complex(folder / "wide.txt", ["vout"], wide_sweep())
    _, (off,) = read_complex(folder / "off_ac.txt", ["vout"], np.array([F0_HZ]))
    if np.any(v_in == 0) or np.any(z_out == 0):
        raise MeasurementError(f"{folder}: a node voltage is zero")
    # the source is 1 V behind 50 ohm
    return {
        "freq": freq,
        "y_in": (1 - v_in) / R0_OHM / v_in,
        "s21": 2 * v_out,
        "y_out": 1 / z_out,
        "wide_freq": wide,
        "s21_wide": 2 * v_wide,
        "s21_off": complex(2 * off[0]),
        "idd": read_single(folder / "op.txt", "idd"),
        "ioff": read_single(folder / "off_op.txt", "idd"),
        "nf": read_noise(folder / "noise.txt"),
    }


def read_bench(folder):
    """The empty bench's input and output admittances over the band."""
    folder = Path(folder)
    freq, (v_in,) = read_complex(folder / "loaded.txt", ["vin"], sweep())
    _, (z_out,) = read_complex(folder / "output.txt", ["vout"], sweep())
    if np.any(v_in == 0) or np.any(z_out == 0):
        raise MeasurementError(f"{folder}: a node voltage is zero")
    return {"freq": freq, "y_in": (1 - v_in) / R0_OHM / v_in, "y_out": 1 / z_out,
            "idd": read_single(folder / "op.txt", "idd"), "ioff": read_single(folder / "off_op.txt", "idd")}


# ---- fit -------------------------------------------------------------------------

def fit(transistors, bench, pull, tones, comp_gains_db, wake_s):
    """Model parameters from the transistors' runs and those of the empty bench.

    The input is the impedance with the 50 ohm load attached, less whatever the
    empty bench puts beside it; the output the impedance with the source's
    50 ohm at the input, less the load. The model is unilateral: the reverse
    coupling is held in those two impedances. The transconductance and its
    phase make the model's S21 at 5.25 GHz the transistors'."""
    freq = transistors["freq"]
    y_in = transistors["y_in"] - bench["y_in"]
    if np.any(y_in == 0):
        raise MeasurementError("the input admittance is zero")
    z_in = 1 / y_in
    p = input_network(freq, z_in, bench["y_in"])
    y_out = transistors["y_out"] - bench["y_out"]
    if np.any(y_out == 0):
        raise MeasurementError("the output admittance is zero")
    exit_ = output_network(freq, 1 / y_out)
    s11_miss = p.pop("s11_miss")
    p.update({"cs": exit_["cs"], "rt": exit_["r"], "ct": exit_["c"], "lt": exit_["l"]})
    p["gm"], p["tau"] = transconductance(freq, transistors["s21"], dict(p, gm=1.0, tau=0.0), bench)

    transfer = at_f0(freq, gate_transfer(freq, p, bench["y_in"]))
    nonlinear = fit_nonlinearity(COMP_LEVELS_DBM, comp_gains_db, tones["iip3_dbm"], p, bench, transfer)
    p["a3"], p["a5"] = nonlinear["a3"], nonlinear["a5"]

    f_min, rn, z_opt = pull
    p.update(noise_sources(f_min, rn, z_opt))
    p["fnoise"] = F0_HZ

    s21_on = abs(at_f0(freq, transistors["s21"]))
    idd, ioff = transistors["idd"] - bench["idd"], transistors["ioff"] - bench["ioff"]
    if idd <= 0 or ioff < 0 or s21_on == 0:
        raise MeasurementError(f"the vdd pin draws {idd:.4g} A on and {ioff:.4g} A off: not a positive current")
    p.update({"idd": idd, "ioff": ioff,
              "goff": min(1.0, abs(transistors["s21_off"]) / s21_on),
              "twake": wake_s / np.log(1 / (1 - WAKE_SHARE)), "vpdw": PD_WIDTH_V})
    misses = {"zin_miss": float(np.max(np.abs(1 / input_admittance(freq, p) - z_in) / np.abs(z_in))),
              "s11_miss": s11_miss,
              "zout_miss": exit_["miss"], "gain_miss_db": nonlinear["gain_miss_db"]}
    return p, misses


# ---- runs ------------------------------------------------------------------------

def run_ngspice(folder, deck, outputs, timeout):
    """One ngspice run in folder; fails on a non-zero exit, an error line or a missing output."""
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")
    environment = dict(os.environ, PDK=KIT)
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck}: ngspice ran longer than {timeout} s") from None
    log.write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "simulation interrupted" in line.lower() or "timestep too small" in line.lower()]
    if run.returncode != 0 or errors:
        raise MeasurementError(f"{folder / deck}: ngspice failed (exit {run.returncode}): "
                               + "; ".join(errors[:3]) + f" (log {log})")
    missing = [name for name in outputs if not (folder / name).exists()]
    if missing:
        raise MeasurementError(f"{folder / deck}: no {', '.join(missing)} (log {log})")


def run_all(jobs):
    """(folder, deck, outputs, timeout) runs side by side, one thread each; the first failure is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run_ngspice, *job) for job in jobs]
        for future in futures:
            future.result()


def run_chain(jobs):
    for job in jobs:
        run_ngspice(*job)


def spiceinit(folder, osdi=None):
    """The kit's .spiceinit, one thread, and the compiled model where given."""
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.exists():
        raise MeasurementError(f"no {kit_init}")
    text = kit_init.read_text() + "\nset num_threads=1\n"
    if osdi is not None:
        text += f"osdi {osdi}\n"
    (Path(folder) / ".spiceinit").write_text(text)


def compile_model(folder):
    target = Path(folder) / "lna.osdi"
    target.unlink(missing_ok=True)
    run = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                         capture_output=True, text=True, timeout=120)
    (Path(folder) / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.exists():
        raise MeasurementError(f"openvaf failed on {MODEL_SOURCE}: {run.stderr.strip()[:300]}")
    return target


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).exists():
        raise MeasurementError(f"${name} is not set or names no file")
    return Path(value).resolve()


def environment_value(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasurementError(f"${name} is not set or is no number") from None


def decks(folder, includes, vdd):
    """Write the five decks of one amplifier into folder; returns their jobs."""
    folder = Path(folder)
    amplifier_includes = includes + [ROOT / "benches" / "power.inc", ROOT / "benches" / "dut.inc"]
    (folder / "ac.sp").write_text(ac_deck(amplifier_includes, vdd))
    (folder / "tone.sp").write_text(tone_deck(amplifier_includes))
    for part, levels in enumerate(COMP_PARTS, 1):
        (folder / f"comp{part}.sp").write_text(comp_deck(amplifier_includes, levels, part))
    (folder / "wake.sp").write_text(wake_deck(includes + [ROOT / "benches" / "bias.inc",
                                                          ROOT / "benches" / "dut.inc"], vdd))
    ac_files = ["op.txt", "loaded.txt", "wide.txt", "output.txt", "noise.txt", "off_op.txt", "off_ac.txt"]
    jobs = {"ac": (folder, "ac.sp", ac_files, 900), "tone": (folder, "tone.sp", ["tone.txt"], 1200),
            "wake": (folder, "wake.sp", ["wake.txt"], 900)}
    for part in range(1, len(COMP_PARTS) + 1):
        jobs[f"comp{part}"] = (folder, f"comp{part}.sp", [f"comp{part}.txt"], 1200)
    return jobs


def read_runs(folder):
    folder = Path(folder)
    time, columns = read_wrdata(folder / "tone.txt", ["v(rfout)"])
    tones = two_tone(time, columns[:, 0])
    outputs = []
    for part, levels in enumerate(COMP_PARTS, 1):
        time, columns = read_wrdata(folder / f"comp{part}.txt", ["v(rfout)"])
        outputs.extend(comp_outputs(time, columns[:, 0], levels))
    outputs = np.array(outputs)
    time, columns = read_wrdata(folder / "wake.txt", ["idd"])
    return read_ac(folder), tones, outputs, wake_constant(time, columns[:, 0])


def measure(work, corner):
    """All runs of one corner in work; returns the figures and the parameter file's text."""
    work = Path(work).resolve()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    vdd = environment_value("SIGNOFF_VDD")
    if not PAD_EXTRACTED.is_file():
        raise MeasurementError(f"no {PAD_EXTRACTED}: make layout writes the pad's extraction")
    amplifier_text = amplifier_copy((ROOT / "netlist" / "lna.sp").read_text(), ROOT / "netlist" / "coils.sp",
                                    PAD_EXTRACTED)
    pins = subckt_pins(amplifier_text)

    extracted, behavioural, empty = work / "extracted", work / "model", work / "bench"
    kept = work / "committed"
    for folder in (extracted, behavioural, empty, kept):
        folder.mkdir(parents=True, exist_ok=True)
    (extracted / "lna.sp").write_text(amplifier_text)
    spiceinit(extracted)
    osdi = compile_model(behavioural)
    spiceinit(behavioural, osdi.name)
    spiceinit(empty)
    spiceinit(kept, osdi)

    # the empty bench, then the transistors: the two transients beside the rest
    (empty / "lna.sp").write_text(model_wrapper(pins))
    empty_jobs = decks(empty, [header, empty / "lna.sp"], vdd)
    run_ngspice(*empty_jobs["ac"])
    bench = read_bench(empty)

    jobs = decks(extracted, [header, netlist, extracted / "lna.sp"], vdd)
    (extracted / "pull.sp").write_text(replace_amplifier([header, netlist, extracted / "lna.sp"],
                                                         (ROOT / "benches" / "sourcepull.sp").read_text()))
    pull_job = (extracted, "pull.sp", ["pull.txt"], 900)
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = [pool.submit(run_ngspice, *jobs["tone"]), pool.submit(run_ngspice, *jobs["comp1"]),
                   pool.submit(run_ngspice, *jobs["comp2"]),
                   pool.submit(run_chain, [jobs["ac"], pull_job, jobs["wake"]])]
        for future in futures:
            future.result()
    transistors, tones, outputs, wake_s = read_runs(extracted)
    pull_figures = sourcepull.figures(*sourcepull.read(extracted / "pull.txt"))
    z_opt = complex(pull_figures["zopt_re_ohm"], pull_figures["zopt_im_ohm"])
    f_min = 10 ** (pull_figures["nf_min_db"] / 10)
    gains = comp_gains(outputs)
    parameters, misses = fit(transistors, bench, (f_min, pull_figures["rn_ohm"], z_opt), tones, gains, wake_s)
    text = parameter_file(parameters, corner)
    (work / f"lna_{corner}.mod").write_text(text)

    # the model in the same decks, and the committed set, where there is one, in the ac deck
    (behavioural / f"lna_{corner}.mod").write_text(text)
    (behavioural / "lna.sp").write_text(model_wrapper(pins, f"lna_{corner}"))
    model_jobs = decks(behavioural, [header, behavioural / f"lna_{corner}.mod", behavioural / "lna.sp"], vdd)
    model_runs = list(model_jobs.values())
    kept_text = committed_set(corner)
    if kept_text is not None:
        (kept / f"lna_{corner}.mod").write_text(kept_text)
        (kept / "lna.sp").write_text(model_wrapper(pins, f"lna_{corner}"))
        model_runs.append(decks(kept, [header, kept / f"lna_{corner}.mod", kept / "lna.sp"], vdd)["ac"])
    run_all(model_runs)
    model, model_tones, model_outputs, model_wake = read_runs(behavioural)
    model_gains = comp_gains(model_outputs)
    kept_model = read_ac(kept) if kept_text is not None else None

    return figures(transistors, bench, tones, gains, outputs, wake_s, pull_figures,
                   model, model_tones, model_gains, model_outputs, model_wake, parameters, misses,
                   kept_model), text


def figures(transistors, bench, tones, gains, outputs, wake_s, pull_figures,
            model, model_tones, model_gains, model_outputs, model_wake, p, misses, kept=None):
    """The figures of one corner. kept is the committed set's ac run, whose S21 at 5.25 GHz
    gives s21_err_db, the model_s21 row's figure; with None that figure is left out."""
    freq = transistors["freq"]
    s21_t = 20 * np.log10(abs(at_f0(freq, transistors["s21"])))
    s21_m = 20 * np.log10(abs(at_f0(freq, model["s21"])))
    (low, high), _ = valid_band(transistors["wide_freq"], transistors["s21_wide"], model["s21_wide"])
    p1db_t, compressed_t = p1db.compression_point(COMP_LEVELS_DBM, gains)
    p1db_m, compressed_m = p1db.compression_point(COMP_LEVELS_DBM, model_gains)
    if not (compressed_t and compressed_m):
        raise MeasurementError("the transistors' or the model's sweep does not compress by 1 dB")
    nf_errors = [abs(model["nf"][r] - transistors["nf"][r]) for r in NOISE_SOURCES_OHM]
    result = {
        "cp_ff": p["cp"] * 1e15, "rin_ohm": p["rin"], "lin_nh": p["lin"] * 1e9, "cin_ff": p["cin"] * 1e15,
        "gm_ms": p["gm"] * 1e3, "tau_ps": p["tau"] * 1e12, "a3_per_v2": p["a3"], "a5_per_v4": p["a5"],
        "cs_ff": p["cs"] * 1e15, "rt_ohm": p["rt"], "ct_ff": p["ct"] * 1e15, "lt_nh": p["lt"] * 1e9,
        "rn_ohm": p["rn"], "gu_ms": p["gu"] * 1e3, "gcor_ms": p["gcor"] * 1e3, "bcor_ms": p["bcor"] * 1e3,
        "idd_ma": p["idd"] * 1e3, "ioff_ua": p["ioff"] * 1e6, "goff_db": 20 * np.log10(p["goff"]),
        "twake_ns": p["twake"] * 1e9,
        "zin_fit_miss_pct": 100 * misses["zin_miss"], "zout_fit_miss_pct": 100 * misses["zout_miss"],
        "comp_fit_miss_db": misses["gain_miss_db"], "s11_fit_miss": misses["s11_miss"],
        "s21_extracted_db": s21_t, "s21_db": s21_m, "s21_fit_err_db": abs(s21_m - s21_t),
        "s21_band_err_db": band_error_db(transistors["s21"], model["s21"]),
        "phase_err_deg": phase_error_deg(transistors["s21"], model["s21"]),
        "s11_extracted_db": float(20 * np.log10(np.max(np.abs(s11(transistors["y_in"]))))),
        "s11_db": float(20 * np.log10(np.max(np.abs(s11(model["y_in"]))))),
        "s11_err": float(np.max(np.abs(s11(model["y_in"]) - s11(transistors["y_in"])))),
        "valid_low_ghz": low / 1e9, "valid_high_ghz": high / 1e9,
        "nf_min_extracted_db": pull_figures["nf_min_db"], "rn_extracted_ohm": pull_figures["rn_ohm"],
    }
    for r in NOISE_SOURCES_OHM:
        result[f"nf_{r:g}ohm_extracted_db"] = transistors["nf"][r]
        result[f"nf_{r:g}ohm_db"] = model["nf"][r]
    if kept is not None:
        result["s21_committed_db"] = float(20 * np.log10(abs(at_f0(kept["freq"], kept["s21"]))))
        result["s21_err_db"] = s21_error_db(freq, transistors["s21"], kept["s21"])
    result.update({
        "nf_extracted_db": transistors["nf"][R0_OHM], "nf_db": model["nf"][R0_OHM],
        "nf_err_db": float(max(nf_errors)),
        "iip3_extracted_dbm": tones["iip3_dbm"], "iip3_dbm": model_tones["iip3_dbm"],
        "iip3_err_db": abs(model_tones["iip3_dbm"] - tones["iip3_dbm"]),
        "ip1db_extracted_dbm": p1db_t, "ip1db_dbm": p1db_m, "p1db_err_db": abs(p1db_m - p1db_t),
        "pout_0dbm_extracted_dbm": float(10 * np.log10(outputs[-1] ** 2 / (2 * R0_OHM) / 1e-3)),
        "pout_0dbm_dbm": float(10 * np.log10(model_outputs[-1] ** 2 / (2 * R0_OHM) / 1e-3)),
        "out_excess_db": output_excess_db(model_outputs, outputs),
        "idd_extracted_ma": (transistors["idd"] - bench["idd"]) * 1e3,
        "idd_model_ma": (model["idd"] - bench["idd"]) * 1e3,
        "ioff_extracted_ua": (transistors["ioff"] - bench["ioff"]) * 1e6,
        "ioff_model_ua": (model["ioff"] - bench["ioff"]) * 1e6,
        "s21_off_extracted_db": float(20 * np.log10(abs(transistors["s21_off"]))),
        "s21_off_db": float(20 * np.log10(abs(model["s21_off"]))),
        "wake_extracted_ns": wake_s * 1e9, "wake_model_ns": model_wake * 1e9,
    })
    return result


# ---- the example deck -------------------------------------------------------------

EXAMPLE_FIGURES = ("idd_ma", "s21_db", "s11_db", "nf_db")
EXAMPLE_TOLERANCE_DB = 0.05
EXAMPLE_LOAD_F = 50e-15


def example_figures(text):
    """The figures that model/example.sp prints, each once, as ngspice's print writes them."""
    result = {}
    for name in EXAMPLE_FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"the example prints {len(values)} lines '{name} = ...', one expected")
        try:
            result[name] = float(values[0])
        except ValueError:
            raise MeasurementError(f"the example's {name} = {values[0]} is no number") from None
        if not np.isfinite(result[name]):
            raise MeasurementError(f"the example's {name} is not finite")
    return result


def example_expected(p):
    """The figures of model/example.sp from the model's equations and a parameter set."""
    omega = 2 * np.pi * F0_HZ
    bench = {"y_in": 0.0, "y_out": 1 / R0_OHM + 1j * omega * EXAMPLE_LOAD_F}
    return {"idd_ma": p["idd"] * 1e3,
            "s21_db": float(20 * np.log10(abs(s21(F0_HZ, p, bench)))),
            "s11_db": float(20 * np.log10(abs(s11(input_admittance(F0_HZ, p))))),
            "nf_db": float(10 * np.log10(noise_factor(R0_OHM, p)))}


def example_main(argv):
    """Checks the example's log against the model's equations at tt."""
    parser = argparse.ArgumentParser(description="checks the log of model/example.sp")
    parser.add_argument("log")
    parser.add_argument("--parameters", default=str(MODEL_FOLDER / "lna_tt.mod"))
    args = parser.parse_args(argv)
    try:
        printed = example_figures(Path(args.log).read_text())
        expected = example_expected(read_parameter_file(args.parameters))
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = False
    for name in EXAMPLE_FIGURES:
        tolerance = EXAMPLE_TOLERANCE_DB if name != "idd_ma" else 0.01 * abs(expected[name])
        ok = abs(printed[name] - expected[name]) <= tolerance
        failed |= not ok
        print(f"{name} = {printed[name]:.6g} (model's equations {expected[name]:.6g}){'' if ok else '  MISS'}")
    return 1 if failed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["example"]:
        return example_main(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner (default: $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not work or not corner:
        print("error: no run folder ($SIGNOFF_DIR or --work) or corner ($SIGNOFF_CORNER or --corner)",
              file=sys.stderr)
        return 2
    try:
        result, text = measure(work, corner)
    except (MeasurementError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    # the fresh fit against the committed set: a missing set fails, and leaves the
    # model_s21 and model_params rows with no figure
    committed = MODEL_FOLDER / f"lna_{corner}.mod"
    if "s21_err_db" not in result:
        print(f"error: no committed model/{committed.name}, so the model's S21 at this corner is not held "
              "(make model or make model_sets writes the set)", file=sys.stderr)
        return 1
    try:
        drift, name = parameter_drift(parse_parameters(text, "the fresh fit"), read_parameter_file(committed))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: the largest drift from model/{committed.name} is in {name}")
    print(f"params_drift_pct = {100 * drift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
