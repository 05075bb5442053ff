# ----------------------------------------------------------------------------
# sparams.py  S-parameter figures from the bench's Touchstone file
# ----------------------------------------------------------------------------
"""Reads the Touchstone file of benches/sparams.sp with scikit-rf and prints
the band and stability figures as "name = number". Rollett's K is judged from
0.1 to 20 GHz, as the specification states it; the Edwards-Sinsky mu and the
peak of |S22| over the whole sweep, to 40 GHz."""

import sys
from pathlib import Path

import numpy as np

from lna.data import MeasurementError, post_main
from lna.rf import F0_HZ, R0_OHM, in_band

# sweep of benches/sparams.sp: the file must hold exactly these points
SWEEP_START_HZ = 0.1e9
SWEEP_STOP_HZ = 40e9
SWEEP_POINTS = 3991

# span of the specification's K row
K_STOP_HZ = 20e9


def sweep():
    return np.linspace(SWEEP_START_HZ, SWEEP_STOP_HZ, SWEEP_POINTS)


def check_rows(path):
    """Every data row of a two-port Touchstone v1 file holds nine numbers.

    scikit-rf reads a file cut inside a row without complaint, so the rows are
    counted here first."""
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last row is cut short (no newline at the end)")
    rows = 0
    for number, line in enumerate(text.splitlines(), 1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, a two-port row has 9")
        try:
            [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        rows += 1
    if rows == 0:
        raise MeasurementError(f"{path}: no data rows")
    return rows


def read(path, expected_hz=None):
    """Frequencies in Hz and the 2x2 S matrices, checked against the sweep."""
    import skrf

    check_rows(path)
    network = skrf.Network(str(path))
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    freq = np.asarray(network.f, dtype=float)
    expected = sweep() if expected_hz is None else np.asarray(expected_hz, dtype=float)
    if freq.shape != expected.shape:
        raise MeasurementError(f"{path}: {freq.size} frequencies, the sweep has {expected.size}")
    if not np.allclose(freq, expected, rtol=1e-9, atol=1.0):
        worst = np.argmax(np.abs(freq - expected))
        raise MeasurementError(f"{path}: frequency {freq[worst]:.6g} Hz where the sweep has {expected[worst]:.6g} Hz")
    if network.z0.size and not np.allclose(network.z0, R0_OHM):
        raise MeasurementError(f"{path}: reference impedance is not {R0_OHM:g} ohm")
    return freq, np.asarray(network.s)


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_sinsky_mu(s):
    """mu = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|), Delta = S11 S22 - S12 S21.

    The distance from the centre of the load plane's Smith chart to its nearest
    unstable load: mu > 1 alone means unconditional stability. (mu', the source
    plane's, swaps S11 and S22.) A unilateral two-port gives 1 / |S22|, and one
    that is unilateral and matched at the output gives infinity."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - abs(s11) ** 2) / denominator
    if np.any(np.isnan(mu)):
        raise MeasurementError("mu is undefined (a lossless reflection at port 1 on a unilateral two-port)")
    return mu


def db(x):
    return 20 * np.log10(np.abs(x))


def figures(freq, s):
    band = in_band(freq)
    if np.count_nonzero(band) < 2:
        raise MeasurementError("fewer than two points in the band")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters hold a value that is not finite")
    f0 = np.argmin(np.abs(freq - F0_HZ))
    k_span = freq <= K_STOP_HZ + 1.0
    if not np.any(k_span):
        raise MeasurementError(f"no point up to {K_STOP_HZ / 1e9:g} GHz")
    k = rollett_k(s[k_span])
    mu = edwards_sinsky_mu(s)
    s22 = np.abs(s[:, 1, 1])
    return {
        "s21_min_db": float(np.min(db(s[band, 1, 0]))),
        "s11_max_db": float(np.max(db(s[band, 0, 0]))),
        "s12_max_db": float(np.max(db(s[band, 0, 1]))),
        "s22_max_db": float(np.max(db(s[band, 1, 1]))),
        "s21_f0_db": float(db(s[f0, 1, 0])),
        "k_min": float(np.min(k)),
        "k_min_ghz": float(freq[k_span][np.argmin(k)] / 1e9),
        "mu_min": float(np.min(mu)),
        "mu_min_ghz": float(freq[np.argmin(mu)] / 1e9),
        "s22_peak_db": float(db(np.max(s22))),
        "s22_peak_ghz": float(freq[np.argmax(s22)] / 1e9),
    }


def main(argv=None):
    return post_main(argv, __doc__, "lna.s2p", lambda path: figures(*read(path)))

if __name__ == "__main__":
    sys.exit(main())
