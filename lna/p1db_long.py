# ----------------------------------------------------------------------------
# p1db_long.py  compression curve of the longer datasheet sweep
# ----------------------------------------------------------------------------
"""Gain at each of the 25 input levels of benches/p1db_long.sp (-30 to -6 dBm,
6 ns each, gain over the last 21 carrier cycles of each level), and the input
and output 1 dB compression points. The gain at -30 dBm is the small-signal
gain. A sweep whose gain never falls by 1 dB prints compressed = 0 and no
compression point."""

import sys

import numpy as np

from lna.data import MeasurementError, post_main, read_wrdata
from lna.p1db import HOLD_S, STEP_S, WINDOW_CYCLES, compression_point, level_windows
from lna.tone import tone_amplitude, transducer_gain_db

LEVELS_DBM = np.arange(-30, -5, 1.0)
DROP_DB = 1.0


def level_gains(time, out, levels=LEVELS_DBM):
    """Transducer gain in dB at each level, from whole-cycle DFTs."""
    windows = level_windows(levels, HOLD_S, WINDOW_CYCLES)
    if time[-1] < windows[-1][1] - STEP_S:
        raise MeasurementError(f"the run stops at {time[-1] * 1e9:.2f} ns, before the last level ends")
    return np.array([transducer_gain_db(tone_amplitude(time, out, start, stop, STEP_S), level)
                     for level, (start, stop) in zip(levels, windows)])


def input_p1db(levels, gains_db, drop_db=DROP_DB):
    """Input level where the gain is drop_db below the first level's, or None.

    Linear in dB between levels; None means the gain never fell that far."""
    level, compressed = compression_point(levels, gains_db, drop_db)
    return level if compressed else None


def figures(levels, gains_db):
    gains = np.asarray(gains_db, dtype=float)
    result = {
        "gain_small_db": float(gains[0]),
        "gain_top_db": float(gains[-1]),
        "compression_top_db": float(gains[0] - gains[-1]),
        "compressed": 0,
    }
    p1db = input_p1db(levels, gains)
    if p1db is not None:
        result["compressed"] = 1
        result["ip1db_dbm"] = p1db
        result["op1db_dbm"] = p1db + float(gains[0]) - DROP_DB
    return result


def measure(path):
    time, columns = read_wrdata(path, ["v(rfout)"])
    gains = level_gains(time, columns[:, 0])
    result = figures(LEVELS_DBM, gains)
    if not result["compressed"]:
        print(f"note: the gain fell by less than {DROP_DB:g} dB up to {LEVELS_DBM[-1]:g} dBm, "
              "so there is no compression point")
    return result


def main(argv=None):
    return post_main(argv, __doc__, "p1db_long.txt", measure)

if __name__ == "__main__":
    sys.exit(main())
