# ----------------------------------------------------------------------------
# p1db.py  input 1 dB compression from the stepped transient
# ----------------------------------------------------------------------------
"""Gain at each input level of benches/p1db.sp from whole-cycle DFTs, and the
input level at which it has fallen 1 dB below the gain at the lowest level.
Device stress at the top level: the largest Vds of M1 (mid - src) and of M2
(drain - mid), and the largest drain voltage, over the last level's window.
The drain line's current at -22 dBm: its mean, its RMS, and the RMS of its RF
part, over that level's window."""

import sys

import numpy as np

from lna.data import MeasurementError, post_main, read_wrdata
from lna.rf import F0_HZ, R0_OHM, dbm_to_w
from lna.tone import tone_amplitude, transducer_gain_db, window

LEVELS_DBM = np.arange(-30, -17, 1.0)
HOLD_S = 6e-9
WINDOW_CYCLES = 21
STEP_S = 4e-12
LEVEL_FOR_SWING_DBM = -22.0

# nets as the bench saves them
COLUMNS = ["v(rfout)", "v(xdut.drain)", "v(xdut.xcore.mid)", "v(xdut.src)", "i_drain_line"]


def source_amplitude(level_dbm, r_source=R0_OHM):
    """EMF amplitude of a source whose available power is level_dbm."""
    return np.sqrt(8 * r_source * dbm_to_w(np.asarray(level_dbm, dtype=float)))


def level_windows(levels=LEVELS_DBM, hold=HOLD_S, cycles=WINDOW_CYCLES, f_hz=F0_HZ):
    span = cycles / f_hz
    return [((k + 1) * hold - span, (k + 1) * hold) for k in range(len(levels))]


def compression_point(levels, gains_db, drop_db=1.0):
    """First input level where the gain is drop_db below that of the lowest level.

    Linear in dB between levels. Returns (level, compressed); a sweep that never
    compresses returns its highest level and False."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.size < 2 or levels.shape != gains.shape:
        raise MeasurementError("compression needs two or more levels with a gain each")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise")
    if not np.all(np.isfinite(gains)):
        raise MeasurementError("a gain is not finite")
    target = gains[0] - drop_db
    for k in range(1, levels.size):
        if gains[k] <= target:
            g0, g1 = gains[k - 1], gains[k]
            share = (g0 - target) / (g0 - g1)
            return float(levels[k - 1] + share * (levels[k] - levels[k - 1])), True
    return float(levels[-1]), False


def stress(time, drain, mid, src, start, stop):
    """Largest Vds of M1 and M2 and the largest drain voltage over [start, stop]."""
    inside = window(time, start, stop, STEP_S)
    return {
        "m1_vds_max_v": float(np.max(mid[inside] - src[inside])),
        "m2_vds_max_v": float(np.max(drain[inside] - mid[inside])),
        "drain_max_v": float(np.max(drain[inside])),
    }


def line_current(time, current, start, stop):
    """Mean, RMS and RMS of the RF part of a current over [start, stop], in mA."""
    inside = window(time, start, stop, STEP_S)
    t, i = time[inside], current[inside]
    span = t[-1] - t[0]
    mean = np.trapezoid(i, t) / span
    rms = np.sqrt(np.trapezoid(i * i, t) / span)
    rf = np.sqrt(max(rms * rms - mean * mean, 0.0))
    return {"drain_line_dc_ma": mean * 1e3, "drain_line_rms_ma": rms * 1e3, "drain_line_rf_rms_ma": rf * 1e3}


def figures(time, out, drain, mid, src, line):
    windows = level_windows()
    gains = [transducer_gain_db(tone_amplitude(time, out, start, stop, STEP_S), level)
             for level, (start, stop) in zip(LEVELS_DBM, windows)]
    p1db, compressed = compression_point(LEVELS_DBM, gains)
    swing_window = windows[int(np.flatnonzero(LEVELS_DBM == LEVEL_FOR_SWING_DBM)[0])]
    result = {
        "ip1db_dbm": p1db,
        "gain_low_db": gains[0],
        "gain_high_db": gains[-1],
        "drain_pk_v": tone_amplitude(time, drain, *swing_window, STEP_S),
        "m2_vds_min_v": float(np.min(drain - mid)),
    }
    result.update(line_current(time, line, *swing_window))
    result.update(stress(time, drain, mid, src, *windows[-1]))
    return result, compressed


def measure(path):
    time, columns = read_wrdata(path, COLUMNS)
    result, compressed = figures(time, *columns.T)
    if not compressed:
        print(f"note: the gain fell by less than 1 dB up to {LEVELS_DBM[-1]:g} dBm; "
              "ip1db_dbm is the highest level, so the row is met only as a bound")
    return result


def main(argv=None):
    return post_main(argv, __doc__, "p1db.txt", measure)

if __name__ == "__main__":
    sys.exit(main())
