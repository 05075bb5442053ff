# ----------------------------------------------------------------------------
# noiseparams.py  noise parameters over frequency from eight source impedances
# ----------------------------------------------------------------------------
"""Fits Fmin, Rn and Yopt at each frequency of benches/noiseparams.sp to the
noise factors of its eight source impedances, checks that the fit meets every
point, and prints the figures at 5.25 GHz and over the band.

Each source is R in series with an ideal L and C, so Zs(f) = R + j w L +
1 / (j w C) at each frequency; the bench's resistor is noiseless and the noise
factor is referred to R at 290 K: F = 1 + S / (4 k T0 R). The fit at one
frequency is lna.sourcepull.fit, linear in four unknowns."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import sourcepull
from lna.data import MeasurementError, post_main
from lna.rf import F0_HZ, R0_OHM, in_band

# sweep of benches/noiseparams.sp
SWEEP_START_HZ = 3.75e9
SWEEP_STOP_HZ = 6.75e9
SWEEP_POINTS = 31

# the bench's sources, R (ohm), L (H) and C (F), in its order
SOURCES = (
    (50.0, 1e-12, 1e-6),
    (30.0, 1e-12, 1e-6),
    (80.0, 1e-12, 1e-6),
    (50.0, 0.6e-9, 1e-6),
    (50.0, 1e-12, 1.5e-12),
    (35.0, 1e-9, 1e-6),
    (70.0, 1e-12, 1e-12),
    (65.0, 1.2e-9, 1e-12),
)

COLUMNS = ("frequency", "r_ohm", "l_h", "c_f", "inoise_spectrum")

# largest miss of the fitted F at any point (as lna.sourcepull)
RESIDUAL_MAX = 0.01
# wrdata writes nine significant digits
VALUE_RTOL = 1e-6


def sweep():
    return np.linspace(SWEEP_START_HZ, SWEEP_STOP_HZ, SWEEP_POINTS)


@dataclass
class Sweep:
    """What the bench wrote: frequencies (Hz), the sources' R, L, C and the
    input-referred densities (V^2/Hz), one row a source."""
    freq: np.ndarray
    elements: np.ndarray
    density: np.ndarray

    def impedances(self):
        """Zs (ohm), one row a source, one column a frequency."""
        return np.array([source_impedance(self.freq, *element) for element in self.elements])

    def factors(self):
        """Noise factor of each source and frequency, referred to its own R at 290 K."""
        return sourcepull.noise_factors(self.impedances(), self.density)


def source_impedance(freq_hz, r_ohm, l_h, c_f):
    """R in series with an ideal L and C."""
    w = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    return r_ohm + 1j * w * l_h + 1 / (1j * w * c_f)


def read(path, expected_hz=None, sources=SOURCES):
    """The blocks of noiseparams.txt, checked against the bench's sweep and sources."""
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line is cut short (no newline at the end)")
    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if tuple(fields) == COLUMNS:
            blocks.append([])
            continue
        if not blocks:
            raise MeasurementError(f"{path}:{number}: data before the first header line")
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            blocks[-1].append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(blocks) != len(sources):
        raise MeasurementError(f"{path}: {len(blocks)} sources, the bench has {len(sources)}")
    expected = sweep() if expected_hz is None else np.asarray(expected_hz, dtype=float)
    elements, density = [], []
    for index, (rows, source) in enumerate(zip(blocks, sources), 1):
        data = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
        if data.shape[0] != expected.size:
            raise MeasurementError(f"{path}: source {index} has {data.shape[0]} points, the sweep {expected.size}")
        if not np.all(np.isfinite(data)):
            raise MeasurementError(f"{path}: source {index} holds a value that is not finite")
        if not np.allclose(data[:, 0], expected, rtol=1e-9, atol=1.0):
            raise MeasurementError(f"{path}: source {index}'s frequencies are not the bench's sweep")
        values = data[:, 1:4]
        if not np.allclose(values, values[0], rtol=VALUE_RTOL, atol=0):
            raise MeasurementError(f"{path}: source {index}'s R, L or C changes within its block")
        if not np.allclose(values[0], source, rtol=VALUE_RTOL, atol=0):
            raise MeasurementError(f"{path}: source {index} is {values[0].tolist()}, the bench's is {list(source)}")
        if np.any(data[:, 4] < 0):
            raise MeasurementError(f"{path}: source {index} has a negative noise density")
        elements.append(values[0])
        density.append(data[:, 4] ** 2)
    return Sweep(expected.copy(), np.array(elements), np.array(density))


def fit(data):
    """Fmin (linear), Rn (ohm), Zopt (ohm) and the largest miss in F, one each a frequency."""
    z, factor = data.impedances(), data.factors()
    count = data.freq.size
    f_min, rn, residual = np.empty(count), np.empty(count), np.empty(count)
    z_opt = np.empty(count, dtype=complex)
    for i in range(count):
        try:
            f_min[i], rn[i], z_opt[i] = sourcepull.fit(z[:, i], factor[:, i])
        except MeasurementError as error:
            raise MeasurementError(f"at {data.freq[i] / 1e9:.4g} GHz: {error}") from None
        residual[i] = np.max(np.abs(sourcepull.factor_at(z[:, i], f_min[i], rn[i], z_opt[i]) - factor[:, i]))
    worst = int(np.argmax(residual))
    if residual[worst] > RESIDUAL_MAX:
        raise MeasurementError(f"the noise parameters miss a point by {residual[worst]:.3g} in F at "
                               f"{data.freq[worst] / 1e9:.4g} GHz: the sweep does not follow a linear two-port")
    if np.any(f_min < 1):
        worst = int(np.argmin(f_min))
        raise MeasurementError(f"the fit gives Fmin = {f_min[worst]:.4g} below 1 at {data.freq[worst] / 1e9:.4g} GHz")
    return f_min, rn, z_opt, residual


def gamma(z, r0=R0_OHM):
    return (z - r0) / (z + r0)


def figures(data):
    f_min, rn, z_opt, residual = fit(data)
    band = in_band(data.freq)
    if np.count_nonzero(band) < 2:
        raise MeasurementError("fewer than two points in the band")
    f0 = int(np.argmin(np.abs(data.freq - F0_HZ)))
    if abs(data.freq[f0] - F0_HZ) > 1.0:
        raise MeasurementError(f"no point at {F0_HZ / 1e9:g} GHz")
    nf_min = 10 * np.log10(f_min)
    g0 = gamma(z_opt[f0])
    nf_50 = 10 * np.log10(sourcepull.factor_at(complex(R0_OHM), f_min[f0], rn[f0], z_opt[f0]))
    return {
        "nfmin_db": float(nf_min[f0]),
        "nf_50_db": float(nf_50),
        "rn_ohm": float(rn[f0]),
        "zopt_re_ohm": float(z_opt[f0].real),
        "zopt_im_ohm": float(z_opt[f0].imag),
        "gamma_opt_mag": float(abs(g0)),
        "gamma_opt_deg": float(np.degrees(np.angle(g0))),
        "nfmin_band_max_db": float(np.max(nf_min[band])),
        "rn_band_max_ohm": float(np.max(rn[band])),
        "fit_residual": float(np.max(residual)),
    }


def main(argv=None):
    return post_main(argv, __doc__, "noiseparams.txt", lambda path: figures(read(path)))


if __name__ == "__main__":
    sys.exit(main())
