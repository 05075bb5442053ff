# ----------------------------------------------------------------------------
# sourcepull.py  noise parameters from a source-impedance sweep
# ----------------------------------------------------------------------------
"""Fits the four noise parameters to the noise factors that
benches/sourcepull.sp measures at 5.25 GHz, and prints how far the noise
figure with a 50 ohm source lies above the least one.

With Ys = Gs + j Bs the source admittance, F = Fmin + Rn / Gs |Ys - Yopt|^2.
Times Gs this is linear in four unknowns:
F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d, with b = Rn, c = -2 Rn Bopt,
d = Rn |Yopt|^2 and a = Fmin - 2 Rn Gopt."""

import sys
from pathlib import Path

import numpy as np

from lna.data import MeasurementError, post_main
from lna.rf import R0_OHM, thermal_density

# grid of benches/sourcepull.sp
POINTS = 25


def read(path):
    """Source resistance, reactance and input-referred density (V/sqrt(Hz)) of each point."""
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line is cut short (no newline at the end)")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if data.shape[0] != POINTS:
        raise MeasurementError(f"{path}: {data.shape[0]} points, the bench sweeps {POINTS}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(data[:, 2] < 0):
        raise MeasurementError(f"{path}: a resistance is not positive or a density is negative")
    return data[:, 0] + 1j * data[:, 1], data[:, 2] ** 2


def noise_factors(z_source, density_v2_hz):
    """Noise factor of each point, referred to its own source resistance at 290 K."""
    return 1 + density_v2_hz / thermal_density(np.real(z_source))


def fit(z_source, factor):
    """Fmin, Rn (ohm) and Zopt (ohm) from noise factors at four or more impedances."""
    y = 1 / np.asarray(z_source)
    g, b = y.real, y.imag
    design = np.column_stack([g, g * g + b * b, b, np.ones_like(g)])
    (a, rn, c, d), *_ = np.linalg.lstsq(design, factor * g, rcond=None)
    if rn <= 0:
        raise MeasurementError("the fit gives a noise resistance that is not positive")
    b_opt = -c / (2 * rn)
    g_squared = d / rn - b_opt ** 2
    if g_squared <= 0:
        raise MeasurementError("the fit gives no positive optimum conductance")
    g_opt = np.sqrt(g_squared)
    f_min = a + 2 * rn * g_opt
    return float(f_min), float(rn), complex(1 / (g_opt + 1j * b_opt))


def factor_at(z, f_min, rn, z_opt):
    y, y_opt = 1 / z, 1 / z_opt
    return f_min + rn / y.real * abs(y - y_opt) ** 2


def figures(z_source, density):
    factor = noise_factors(z_source, density)
    f_min, rn, z_opt = fit(z_source, factor)
    residual = np.max(np.abs(factor_at(z_source, f_min, rn, z_opt) - factor))
    if residual > 0.01:
        raise MeasurementError(f"the noise parameters miss a point by {residual:.3g} in F: "
                               "the sweep does not follow a linear two-port")
    nf_50 = 10 * np.log10(factor_at(complex(R0_OHM), f_min, rn, z_opt))
    nf_min = 10 * np.log10(f_min)
    return {
        "nf_50_db": float(nf_50),
        "nf_min_db": float(nf_min),
        "nf_excess_db": float(nf_50 - nf_min),
        "zopt_re_ohm": z_opt.real,
        "zopt_im_ohm": z_opt.imag,
        "rn_ohm": rn,
        "fit_residual": float(residual),
    }


def main(argv=None):
    return post_main(argv, __doc__, "pull.txt", lambda path: figures(*read(path)))


if __name__ == "__main__":
    sys.exit(main())
