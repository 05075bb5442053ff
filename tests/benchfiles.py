# ----------------------------------------------------------------------------
# benchfiles.py  writers of bench output files for the tests
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def write_wrdata(path, names, scale, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    data = np.column_stack([np.asarray(scale, dtype=float)] + columns)
    header = " " + "  ".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="% .10e", delimiter="  ", header=header, comments="")
    return path


def even_grid(stop, step):
    """Time points from 0 to stop on an even step."""
    count = int(round(stop / step))
    return np.arange(count + 1) * step


def figures_printed(text):
    """The "name = number" lines a post script prints."""
    result = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ", 1)
            result[name.strip()] = float(value)
    return result
