# ----------------------------------------------------------------------------
# noise.py  noise figure referred to a 290 K source
# ----------------------------------------------------------------------------
"""Noise figure from the input-referred density that benches/noise.sp writes.

The bench's source and load resistors are noiseless, so the density S holds
the amplifier's own noise only. It is referred to a 50 ohm source at 290 K,
whatever the die temperature: F = 1 + S / (4 k T0 Rs)."""

import sys

import numpy as np

from lna.data import MeasurementError, post_main, read_wrdata
from lna.rf import F0_HZ, R0_OHM, in_band, thermal_density

# sweep of benches/noise.sp
SWEEP_START_HZ = 5.15e9
SWEEP_STOP_HZ = 5.35e9
SWEEP_POINTS = 21


def noise_factor(density_v2_hz, r_source=R0_OHM):
    density = np.asarray(density_v2_hz, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("input-referred noise density is negative or not finite")
    return 1 + density / thermal_density(r_source)


def nf_db(density_v2_hz, r_source=R0_OHM):
    return 10 * np.log10(noise_factor(density_v2_hz, r_source))


def read_density(path):
    freq, values = read_wrdata(path, ["inoise_spectrum"])
    expected = np.linspace(SWEEP_START_HZ, SWEEP_STOP_HZ, SWEEP_POINTS)
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=1e-9, atol=1.0):
        raise MeasurementError(f"{path}: frequencies are not the bench's sweep of {SWEEP_POINTS} points")
    # ngspice writes inoise_spectrum as a density in V/sqrt(Hz)
    if np.any(values[:, 0] < 0):
        raise MeasurementError(f"{path}: a negative noise density")
    return freq, values[:, 0] ** 2


def figures(freq, density):
    band = in_band(freq)
    nf = nf_db(density)
    f0 = np.argmin(np.abs(freq - F0_HZ))
    return {
        "nf_max_db": float(np.max(nf[band])),
        "nf_f0_db": float(nf[f0]),
    }


def main(argv=None):
    return post_main(argv, __doc__, "inoise.txt", lambda path: figures(*read_density(path)))

if __name__ == "__main__":
    sys.exit(main())
