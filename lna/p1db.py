# ----------------------------------------------------------------------------
# p1db.py  input 1 dB compression from the stepped transient
# ----------------------------------------------------------------------------
"""Gain at each input level of benches/p1db.sp from whole-cycle DFTs, and the
input level at which it has fallen 1 dB below the gain at the lowest level."""

import sys

import numpy as np

from lna.data import MeasurementError, post_main, read_wrdata

F0_HZ = 5.25e9
R_OHM = 50.0
LEVELS_DBM = np.arange(-30, -17, 1.0)
HOLD_S = 6e-9
WINDOW_CYCLES = 21
STEP_S = 4e-12
LEVEL_FOR_SWING_DBM = -22.0


def source_amplitude(level_dbm, r_source=R_OHM):
    """EMF amplitude of a source whose available power is level_dbm."""
    power_w = 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10)
    return np.sqrt(8 * r_source * power_w)


def tone_amplitude(time, value, start, stop, f_hz=F0_HZ, max_step=STEP_S):
    """Amplitude at f_hz over [start, stop], a whole number of cycles.

    The simulator's points are resampled onto an even grid of 64 points a cycle;
    a window whose points lie further apart than max_step fails."""
    cycles = (stop - start) * f_hz
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"window of {cycles:.4f} cycles is not a whole number")
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    t = time[inside]
    if t.size < 8 or t[0] > start + max_step or t[-1] < stop - max_step:
        raise MeasurementError(f"too few samples in {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if np.max(np.diff(t)) > max_step * 1.001:
        raise MeasurementError(f"a step of {np.max(np.diff(t)) * 1e12:.2f} ps in the window, "
                               f"more than {max_step * 1e12:g} ps")
    points = int(round(cycles)) * 64
    grid = start + (stop - start) * np.arange(points) / points
    x = np.interp(grid, time, value)
    return 2 * abs(np.sum(x * np.exp(-2j * np.pi * f_hz * grid))) / points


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


def figures(time, out, drain=None, mid=None):
    gains = []
    swing = None
    for level, (start, stop) in zip(LEVELS_DBM, level_windows()):
        amplitude = tone_amplitude(time, out, start, stop)
        power_out = amplitude ** 2 / (2 * R_OHM)
        power_in = 1e-3 * 10 ** (level / 10)
        gains.append(10 * np.log10(power_out / power_in))
        if drain is not None and level == LEVEL_FOR_SWING_DBM:
            swing = tone_amplitude(time, drain, start, stop)
    p1db, compressed = compression_point(LEVELS_DBM, gains)
    result = {"ip1db_dbm": p1db, "gain_low_db": gains[0], "gain_high_db": gains[-1]}
    if swing is not None:
        result["drain_pk_v"] = swing
    if drain is not None and mid is not None:
        result["m2_vds_min_v"] = float(np.min(drain - mid))
    return result, compressed


def measure(path):
    time, columns = read_wrdata(path, ["v(rfout)", "v(xdut.drain)", "v(xdut.xcore.mid)"])
    result, compressed = figures(time, columns[:, 0], columns[:, 1], columns[:, 2])
    if not compressed:
        print(f"note: the gain fell by less than 1 dB up to {LEVELS_DBM[-1]:g} dBm; "
              "ip1db_dbm is the highest level, so the row is met only as a bound")
    return result


def main(argv=None):
    return post_main(argv, __doc__, "p1db.txt", measure)

if __name__ == "__main__":
    sys.exit(main())
