# ----------------------------------------------------------------------------
# data.py  reading what the benches write
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench's output is missing, garbled or does not fit the bench."""


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and one column a name, in the order asked for."""
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line is cut short (no newline at the end)")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    rows = []
    for number, fields in enumerate(body, 2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return data[:, 0], np.column_stack([data[:, header.index(name)] for name in names])


def post_main(argv, description, default_file, measure):
    """Entry of a bench's post script: measure(path) gives the figures.

    The file defaults to default_file in the run folder ($SIGNOFF_DIR). Each
    figure is printed as "name = number"; measure may print notes first. Any
    measurement error is printed and returns 1, so the bench fails."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("file", nargs="?", help=f"bench output (default: $SIGNOFF_DIR/{default_file})")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_file)
    try:
        result = measure(path)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
