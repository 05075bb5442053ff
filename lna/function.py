# ----------------------------------------------------------------------------
# function.py  power, bias settling and gain from the power-up run
# ----------------------------------------------------------------------------
"""Figures of benches/function.sp: idle supply power, the time the supply
current takes to settle within 1 % of its final value, and the transducer gain
of the -30 dBm tone that follows."""

import sys

import numpy as np

from lna.data import MeasurementError, post_main, read_wrdata
from lna.p1db import F0_HZ, R_OHM, tone_amplitude

# timing of benches/function.sp
IDLE_WINDOW_S = (380e-9, 400e-9)
TONE_START_S = 400e-9
TONE_STOP_S = 420e-9
TONE_CYCLES = 42
TONE_DBM = -30.0
SETTLE_SHARE = 0.01


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples in {start * 1e9:g} to {stop * 1e9:g} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, current, final, share=SETTLE_SHARE, settled_from=IDLE_WINDOW_S[0], until=IDLE_WINDOW_S[1]):
    """Last time before `until` at which the current lies outside final +- share.

    A current that leaves the band after `settled_from` has not settled before
    the idle window, and fails."""
    if final <= 0:
        raise MeasurementError("the settled supply current is not positive")
    span = time <= until
    outside = np.nonzero(np.abs(current[span] - final) > share * final)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= np.count_nonzero(span) or time[last + 1] > settled_from:
        raise MeasurementError("the supply current has not settled by the start of the idle window")
    return float(time[last + 1])


def figures(time, vdd, current, out):
    current = np.asarray(current, dtype=float)
    final = mean_over(time, current, *IDLE_WINDOW_S)
    power = mean_over(time, vdd * current, *IDLE_WINDOW_S)
    settle = settle_time(time, current, final)
    start = TONE_STOP_S - TONE_CYCLES / F0_HZ
    amplitude = tone_amplitude(time, out, start, TONE_STOP_S)
    gain = 10 * np.log10((amplitude ** 2 / (2 * R_OHM)) / (1e-3 * 10 ** (TONE_DBM / 10)))
    return {
        "power_mw": power * 1e3,
        "idd_ma": final * 1e3,
        "settle_ns": settle * 1e9,
        "gain_db": float(gain),
    }


def measure(path):
    time, columns = read_wrdata(path, ["v(vdd)", "idd", "v(rfout)"])
    return figures(time, columns[:, 0], columns[:, 1], columns[:, 2])


def main(argv=None):
    return post_main(argv, __doc__, "function.txt", measure)

if __name__ == "__main__":
    sys.exit(main())
