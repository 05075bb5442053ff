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


def write_noiseparams(path, frequency, sources, densities):
    """noiseparams.txt as benches/noiseparams.sp writes it: one wrdata block a source,
    each with its header line; densities in V/sqrt(Hz), one row a source."""
    names = ["frequency", "r_ohm", "l_h", "c_f", "inoise_spectrum"]
    header = " " + "  ".join(f"{name:<16}" for name in names)
    lines = []
    frequency = np.asarray(frequency, dtype=float)
    for (r, l, c), density in zip(sources, densities):
        lines.append(header)
        for f, d in zip(frequency, density):
            lines.append("  ".join(f"{value: .10e}" for value in (f, r, l, c, d)))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def inline(path):
    """A bench file with its includes written in, the chip's bias block by its stand-in."""
    deck = []
    for line in path.read_text().splitlines():
        if line.startswith(".include ") and not line.startswith(".include ../"):
            name = line.split()[1]
            deck.append(inline(CASES / "bias_stand_in.inc" if name == "bias.inc" else path.parent / name))
        else:
            deck.append(line)
    return "\n".join(deck)
