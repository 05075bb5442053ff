# ----------------------------------------------------------------------------
# tone.py  amplitude and gain of a tone in a transient
# ----------------------------------------------------------------------------
import numpy as np

from lna.data import MeasurementError
from lna.rf import F0_HZ, R0_OHM, dbm_to_w

POINTS_PER_CYCLE = 64


def window(time, start, stop, max_step):
    """Mask of the samples in [start, stop], which must cover it at steps of at most max_step."""
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    t = time[inside]
    if t.size < 8 or t[0] > start + max_step or t[-1] < stop - max_step:
        raise MeasurementError(f"too few samples in {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if np.max(np.diff(t)) > max_step * 1.001:
        raise MeasurementError(f"a step of {np.max(np.diff(t)) * 1e12:.2f} ps in {start * 1e9:.3f} to "
                               f"{stop * 1e9:.3f} ns, more than {max_step * 1e12:g} ps")
    return inside


def tone_amplitude(time, value, start, stop, max_step, f_hz=F0_HZ):
    """Amplitude at f_hz over [start, stop], a whole number of cycles.

    The simulator's points are resampled onto an even grid of 64 points a cycle;
    a window whose points lie further apart than max_step fails."""
    cycles = (stop - start) * f_hz
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"window of {cycles:.4f} cycles is not a whole number")
    window(time, start, stop, max_step)
    points = int(round(cycles)) * POINTS_PER_CYCLE
    grid = start + (stop - start) * np.arange(points) / points
    x = np.interp(grid, time, value)
    return 2 * abs(np.sum(x * np.exp(-2j * np.pi * f_hz * grid))) / points


def transducer_gain_db(amplitude_v, level_dbm, r_load=R0_OHM):
    """Power of a tone of amplitude_v into r_load over the available input power."""
    return float(10 * np.log10((amplitude_v ** 2 / (2 * r_load)) / dbm_to_w(level_dbm)))
