# ----------------------------------------------------------------------------
# supply.py  impedance of the core's decoupled supply
# ----------------------------------------------------------------------------
"""Impedance of vddc from benches/supply.sp, which drives 1 A into the node,
so that v(vddc) reads in ohm. Prints the highest real part over the band and
the highest magnitude over the sweep as "name = number"."""

import sys

import numpy as np

from lna.data import MeasurementError, post_main, read_wrdata
from lna.rf import in_band

# sweep of benches/supply.sp
SWEEP_START_HZ = 0.1e9
SWEEP_STOP_HZ = 20e9
SWEEP_POINTS = 1991

COLUMNS = ["vddc_re", "vddc_im"]


def sweep():
    return np.linspace(SWEEP_START_HZ, SWEEP_STOP_HZ, SWEEP_POINTS)


def read(path):
    """Frequencies in Hz and the complex impedance of vddc, checked against the sweep."""
    freq, values = read_wrdata(path, COLUMNS)
    expected = sweep()
    if freq.shape != expected.shape:
        raise MeasurementError(f"{path}: {freq.size} frequencies, the sweep has {expected.size}")
    if not np.allclose(freq, expected, rtol=1e-9, atol=1.0):
        worst = np.argmax(np.abs(freq - expected))
        raise MeasurementError(f"{path}: frequency {freq[worst]:.6g} Hz where the sweep has {expected[worst]:.6g} Hz")
    return freq, values[:, 0] + 1j * values[:, 1]


def figures(freq, impedance):
    band = in_band(freq)
    if not np.any(band):
        raise MeasurementError("no point in the band")
    peak = int(np.argmax(np.abs(impedance)))
    return {
        "vddc_re_ohm": float(np.max(impedance.real[band])),
        "vddc_peak_ohm": float(np.abs(impedance[peak])),
        "vddc_peak_ghz": float(freq[peak] / 1e9),
    }


def main(argv=None):
    return post_main(argv, __doc__, "supply.txt", lambda path: figures(*read(path)))

if __name__ == "__main__":
    sys.exit(main())
