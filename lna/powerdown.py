# ----------------------------------------------------------------------------
# powerdown.py  supply current while off, and wake-up time
# ----------------------------------------------------------------------------
"""Figures of benches/powerdown.sp from gain.txt, wake.txt and tone.txt in its
run folder: the supply current with pd high, the wake-up time from pd falling
until the core current stays within the change worth 0.5 dB of gain, and the
tone gain at that time against the tone gain while on."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lna.data import MeasurementError, read_wrdata
from lna.function import mean_over
from lna.rf import F0_HZ
from lna.tone import tone_amplitude, transducer_gain_db

# timing of benches/powerdown.sp
PD_FALL_S = 400.05e-9
OFF_WINDOW_S = (300e-9, 400e-9)
FINAL_WINDOW_S = (1800e-9, 1900e-9)
ON_TONE_START_S = 0.0
TONE_DBM = -30.0
STEP_S = 4e-12

# gain read over 21 cycles from 4 ns after each tone starts, past the tanks' start-up
READ_DELAY_S = 4e-9
READ_CYCLES = 21
GAIN_STEP_DB = 0.5

# share of the row's limit by which the off current may still rise in its window
RISE_SHARE = 0.05
PD_CURRENT_LIMIT_A = 1e-6


def band_from_gain(icore_on, gain_on, icore_low, gain_low, step_db=GAIN_STEP_DB):
    """Change of core current worth step_db of gain, linear between two ac runs."""
    if not (icore_on > icore_low > 0):
        raise MeasurementError(f"core currents {icore_on:.4g} A and {icore_low:.4g} A: the second ac run "
                               "must have less current than the first, and both some")
    if gain_on <= 0 or gain_low <= 0:
        raise MeasurementError("an ac gain is not positive")
    drop_db = 20 * np.log10(gain_on / gain_low)
    if drop_db <= 0:
        raise MeasurementError(f"the gain does not fall with the core current ({drop_db:+.3f} dB)")
    return step_db * (icore_on - icore_low) / drop_db


def off_current(time, idd, window=OFF_WINDOW_S, limit=PD_CURRENT_LIMIT_A):
    """Mean supply current over the off window; a current still rising there fails.

    A current that falls through the window reads high, which is safe."""
    start, stop = window
    middle = (start + stop) / 2
    first, second = mean_over(time, idd, start, middle), mean_over(time, idd, middle, stop)
    if second - first > RISE_SHARE * limit:
        raise MeasurementError(f"the off current rises from {first * 1e6:.4g} uA to {second * 1e6:.4g} uA "
                               "in its window: it has not settled")
    return mean_over(time, idd, start, stop)


def falling_edge(time, pd, level):
    """Time at which pd last falls through level, linear between samples."""
    below = pd < level
    crossings = np.nonzero(~below[:-1] & below[1:])[0]
    if crossings.size == 0:
        raise MeasurementError("pd never falls")
    i = crossings[-1]
    return float(time[i] + (time[i + 1] - time[i]) * (pd[i] - level) / (pd[i] - pd[i + 1]))


def last_outside(time, current, final, band, after):
    """Index of the last sample after `after` with the current outside final +- band."""
    outside = np.nonzero((np.abs(current - final) > band) & (time > after))[0]
    if outside.size == 0:
        raise MeasurementError("the core current is never outside its band after pd falls: "
                               "the run did not power down")
    return int(outside[-1])


def settle_time(time, current, final, band, after):
    """Time after which the current stays within final +- band, linear between samples."""
    last = last_outside(time, current, final, band, after)
    if last + 1 >= time.size:
        raise MeasurementError("the core current is outside its band at the end of the run")
    excess = np.abs(current[last:last + 2] - final) - band
    share = excess[0] / (excess[0] - excess[1])
    return float(time[last] + (time[last + 1] - time[last]) * share)


def tone_gain(time, out, start):
    """Transducer gain of the -30 dBm tone over READ_CYCLES from READ_DELAY_S after start."""
    begin = start + READ_DELAY_S
    return transducer_gain_db(tone_amplitude(time, out, begin, begin + READ_CYCLES / F0_HZ, STEP_S), TONE_DBM)


def figures(gain, wake, tone, vdd):
    icore_on, gain_on, icore_low, gain_low = gain
    time, pd, idd, icore = wake
    band = band_from_gain(icore_on, gain_on, icore_low, gain_low)

    pd_current = off_current(time, idd)
    final = mean_over(time, icore, *FINAL_WINDOW_S)
    if abs(final - icore_on) > band / 4:
        raise MeasurementError(f"the core current ends at {final * 1e3:.4g} mA, not at its operating point "
                               f"of {icore_on * 1e3:.4g} mA")
    fall = falling_edge(time, pd, vdd / 2)
    if abs(fall - PD_FALL_S) > 1e-9:
        raise MeasurementError(f"pd falls at {fall * 1e9:.3f} ns, not at the bench's {PD_FALL_S * 1e9:g} ns")
    wake_time = settle_time(time, icore, icore_on, band, PD_FALL_S)

    # the deck starts the second tone at the last sample outside the band
    tone_time, out = tone
    start = float(time[last_outside(time, icore, icore_on, band, PD_FALL_S)])
    on_gain = tone_gain(tone_time, out, ON_TONE_START_S)
    wake_gain = tone_gain(tone_time, out, start)
    return {
        "pd_current_ua": pd_current * 1e6,
        "wake_ns": (wake_time - fall) * 1e9,
        "band_ma": band * 1e3,
        "on_gain_db": on_gain,
        "wake_gain_db": wake_gain,
        "wake_gain_drop_db": on_gain - wake_gain,
        "ac_gain_db": float(20 * np.log10(gain_on)),
    }


def read(folder):
    folder = Path(folder)
    _, values = read_wrdata(folder / "gain.txt", ["icore_on", "gain_on", "icore_low", "gain_low"])
    if values.shape[0] != 1:
        raise MeasurementError(f"{folder / 'gain.txt'}: {values.shape[0]} rows, one expected")
    time, wake = read_wrdata(folder / "wake.txt", ["v(pd)", "idd", "icore"])
    tone_time, tone = read_wrdata(folder / "tone.txt", ["v(rfout)"])
    return tuple(values[0]), (time, *wake.T), (tone_time, tone[:, 0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        result = figures(*read(folder), vdd)
    except KeyError:
        print("error: no supply given (--vdd or $SIGNOFF_VDD)", file=sys.stderr)
        return 1
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
