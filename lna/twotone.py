# ----------------------------------------------------------------------------
# twotone.py  IIP3 from a two-tone transient
# ----------------------------------------------------------------------------
"""Tone and third-order product amplitudes at the output of a two-tone run,
and the input intercept IIP3 = Pin + (Pfund - Pim3) / 2 on each side. The
lower side's and the upper side's intercepts are printed, and iip3_dbm is the
lower of the two."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from lna.data import MeasurementError, post_main, read_wrdata
from lna.tone import tone_amplitude, transducer_gain_db

TONES_HZ = (5.25e9, 5.27e9)
LEVEL_DBM = -30.0
SETTLE_S = 10e-9
WINDOW_S = 100e-9
STEP_S = 4e-12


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


def figures(time, out, level_dbm=LEVEL_DBM, tones=TONES_HZ, start=SETTLE_S,
            stop=SETTLE_S + WINDOW_S, max_step=STEP_S):
    low, high = (tone_amplitude(time, out, start, stop, max_step, f) for f in tones)
    im_low, im_high = (tone_amplitude(time, out, start, stop, max_step, f) for f in products_hz(tones))
    iip3_low = intercept_dbm(level_dbm, low, im_low)
    iip3_high = intercept_dbm(level_dbm, high, im_high)
    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "im3_dbc": float(20 * np.log10(max(im_low / low, im_high / high))),
        "tone_gain_db": transducer_gain_db(low, level_dbm),
    }


def measure(path):
    time, columns = read_wrdata(path, ["v(rfout)"])
    return figures(time, columns[:, 0])


def printed_figure(path, name):
    """The value a log prints as "name = number"; exactly one is expected."""
    text = Path(path).read_text()
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{path}: {len(values)} lines '{name} = ...', expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} = {values[0]} is no number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{path}: {name} is not finite")
    return value


def summary(model_log, transistor_log, corner="tt"):
    model = printed_figure(model_log, "iip3_dbm")
    transistors = printed_figure(transistor_log, "iip3_dbm")
    low, high = (f / 1e9 for f in TONES_HZ)
    return (f"IIP3 at {corner}, tones at {low:g} and {high:g} GHz, {LEVEL_DBM:g} dBm each\n"
            f"{'model (Verilog-A fitted to the extracted core)':<52} {model:8.2f} dBm\n"
            f"{'transistors (extracted core, two-tone transient)':<52} {transistors:8.2f} dBm\n"
            f"{'model minus transistors':<52} {model - transistors:8.2f} dB\n")


def summary_main(argv):
    parser = argparse.ArgumentParser(description="IIP3 of the model and of the transistors side by side")
    parser.add_argument("model_log")
    parser.add_argument("transistor_log")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = summary(args.model_log, args.transistor_log, args.corner)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["summary"]:
        return summary_main(argv[1:])
    return post_main(argv, __doc__, "twotone.txt", measure)

if __name__ == "__main__":
    sys.exit(main())
