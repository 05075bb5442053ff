# ----------------------------------------------------------------------------
# twotone.py  third-order intercept of a two-tone run
# ----------------------------------------------------------------------------
"""Tones and products of the two-tone runs that the model bench (lna/model.py)
makes of the transistors and of the model, and the input intercept
IIP3 = Pin + (Pfund - Pim3) / 2 on one side."""

import numpy as np

from lna.data import MeasurementError

TONES_HZ = (5.25e9, 5.27e9)


def products_hz(tones=TONES_HZ):
    low, high = tones
    return 2 * low - high, 2 * high - low


def intercept_dbm(level_dbm, fundamental, product):
    """Input intercept from one tone's output amplitude and its neighbouring product's."""
    if not (np.isfinite(fundamental) and np.isfinite(product)) or fundamental <= 0 or product <= 0:
        raise MeasurementError("a tone or product amplitude is zero or not finite")
    if product >= fundamental:
        raise MeasurementError("the third-order product is not below its tone: the level is not small-signal")
    return float(level_dbm + 10 * np.log10(fundamental / product))
