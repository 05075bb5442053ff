# ----------------------------------------------------------------------------
# touchstone.py  Touchstone v1 file with the two-port noise block
# ----------------------------------------------------------------------------
"""Merges the S-parameters of benches/sparams.sp (lna.s2p) with the noise
parameters that lna.noiseparams fits to benches/noiseparams.sp
(noiseparams.txt) into one Touchstone v1 two-port file:

    python3 -m lna.touchstone --s2p RUN/lna.s2p --noise RUN/noiseparams.txt --out B.s2p

The S rows are copied as the bench wrote them, under its option line. The
noise block follows them, one row a noise frequency: frequency in the option
line's unit, NFmin in dB, |Gamma_opt|, angle of Gamma_opt in degrees (both to
the file's reference resistance) and Rn normalised to it. A reader finds the
block by its first frequency falling below the last S frequency.

The first comment lines name this generator and both runs (bench, corner,
supply, temperature, and how each cell was netlisted), from the run.sp and
cells.spice that signoff writes beside each bench's output; both runs must be
at the same corner, supply and temperature."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import noiseparams, sparams
from lna.data import MeasurementError

GENERATOR = "python3 -m lna.touchstone"

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")


@dataclass
class Options:
    """A Touchstone v1 option line: # unit parameter format R r0."""
    line: str
    unit: str = "ghz"
    parameter: str = "s"
    format: str = "ma"
    r0: float = 50.0

    @property
    def multiplier(self):
        return FREQUENCY_UNITS[self.unit]


def parse_options(line):
    """The option line's fields, Touchstone's defaults (GHz S MA R 50) where absent."""
    fields = line.split("!", 1)[0].split()
    if not fields or fields[0] != "#":
        raise MeasurementError(f"not an option line: {line!r}")
    options = Options(line=line.strip())
    words = [field.lower() for field in fields[1:]]
    i = 0
    while i < len(words):
        word = words[i]
        if word in FREQUENCY_UNITS:
            options.unit = word
        elif word in FORMATS:
            options.format = word
        elif word in ("s", "y", "z", "h", "g"):
            options.parameter = word
        elif word == "r":
            if i + 1 >= len(words):
                raise MeasurementError(f"option line {line.strip()!r}: R without a value")
            try:
                options.r0 = float(words[i + 1])
            except ValueError:
                raise MeasurementError(f"option line {line.strip()!r}: R {words[i + 1]!r} is not a number") from None
            i += 1
        else:
            raise MeasurementError(f"option line {line.strip()!r}: unknown field {word!r}")
        i += 1
    if options.parameter != "s":
        raise MeasurementError(f"option line {line.strip()!r}: {options.parameter.upper()}-parameters, expected S")
    if not options.r0 > 0:
        raise MeasurementError(f"option line {line.strip()!r}: reference resistance is not positive")
    return options


@dataclass
class TwoPort:
    """The S block of a Touchstone v1 two-port file: its option line, frequencies (Hz)
    and data rows as written."""
    options: Options
    freq: np.ndarray
    rows: list


def read_s2p(path):
    """Option line, frequencies and data rows of a two-port file without a noise block."""
    sparams.check_rows(path)
    options, freq, rows = None, [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            if options is not None:
                raise MeasurementError(f"{path}:{number}: a second option line")
            if rows:
                raise MeasurementError(f"{path}:{number}: the option line follows data rows")
            options = parse_options(text)
            continue
        if options is None:
            raise MeasurementError(f"{path}:{number}: a data row before the option line")
        freq.append(float(text.split()[0]) * options.multiplier)
        rows.append(text)
    freq = np.array(freq)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise row by row (a noise block already, or rows out of order)")
    if np.any(freq < 0):
        raise MeasurementError(f"{path}: a negative frequency")
    return TwoPort(options, freq, rows)


def run_info(path):
    """Bench, corner, run line and netlists of the signoff run folder that holds path."""
    folder = Path(path).resolve().parent
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for required in (deck, cells):
        if not required.is_file():
            raise MeasurementError(f"{required}: missing, so the run of {path} can't be named")
    title = deck.read_text().splitlines()[:1]
    match = re.match(r"\*\s*run at (.+)$", title[0].strip()) if title else None
    if not match:
        raise MeasurementError(f"{deck}: the first line does not name the run (\"* run at CORNER, ...\")")
    netlists = []
    comments = []
    for line in cells.read_text().splitlines():
        if line.startswith("*"):
            comments.append(line)
            continue
        found = re.match(r"\.subckt\s+(\S+)", line, flags=re.IGNORECASE)
        if found:
            cell = found.group(1)
            notes = [m.group(1) for m in (re.match(rf"\*\s*{re.escape(cell)},\s*(.+)$", c) for c in comments) if m]
            netlists.append(f"{cell} {notes[0] if notes else 'as the cells file gives it'}")
        if line.strip():
            comments = []
    if not netlists:
        raise MeasurementError(f"{cells}: no cells")
    # signoff's folder is .../spec/BENCH/CORNER, the corner's name with any --at values
    return {"bench": folder.parent.name, "corner": folder.name, "run": match.group(1).strip(),
            "cells": ", ".join(netlists)}


def noise_rows(freq_hz, f_min, rn_ohm, z_opt, options):
    """Rows of the noise block in the file's frequency unit and reference resistance."""
    gamma = noiseparams.gamma(np.asarray(z_opt), options.r0)
    rows = []
    for f, factor, rn, g in zip(freq_hz, f_min, rn_ohm, gamma):
        rows.append(f"{f / options.multiplier:.10g} {10 * np.log10(factor):.6f} {abs(g):.6f} "
                    f"{np.degrees(np.angle(g)):.4f} {rn / options.r0:.6f}")
    return rows


def render(name, two_port, noise_freq, f_min, rn_ohm, z_opt, runs):
    """The merged file's text: comments, option line, S rows, noise block."""
    options = two_port.options
    noise_freq = np.asarray(noise_freq, dtype=float)
    if noise_freq.size < 1 or np.any(np.diff(noise_freq) <= 0):
        raise MeasurementError("noise frequencies do not rise")
    if noise_freq[0] >= two_port.freq[-1]:
        raise MeasurementError("the first noise frequency is not below the last S frequency, "
                               "so a reader can't find the noise block")
    if noise_freq[0] < two_port.freq[0] or noise_freq[-1] > two_port.freq[-1]:
        raise MeasurementError("noise frequencies reach outside the S-parameters' sweep")
    values = [np.asarray(v, dtype=complex) for v in (f_min, rn_ohm, z_opt)]
    if any(v.shape != noise_freq.shape or not np.all(np.isfinite(v)) for v in values):
        raise MeasurementError("noise parameters are not one finite value a noise frequency")
    unit = {"hz": "Hz", "khz": "kHz", "mhz": "MHz", "ghz": "GHz"}[options.unit]
    lines = [f"! {name}  generated by {GENERATOR}; do not edit",
             f"! two-port S-parameters with the noise block (Touchstone 1.0), reference {options.r0:g} ohm"]
    for label, info, path in runs:
        lines.append(f"! {label}: bench {info['bench']}, corner {info['corner']} (run at {info['run']}); "
                     f"{info['cells']}")
        lines.append(f"!   from {path}")
    lines.append(options.line)
    lines.extend(two_port.rows)
    lines.append(f"! noise parameters: frequency ({unit}), NFmin (dB), |Gamma_opt|, "
                 f"angle Gamma_opt (deg), Rn / {options.r0:g} ohm; referred to 290 K")
    lines.extend(noise_rows(noise_freq, np.real(values[0]), np.real(values[1]), values[2], options))
    return "\n".join(lines) + "\n"


def merge(s2p, noise, out):
    """Writes out from the sparams run's s2p and the noiseparams run's noiseparams.txt."""
    s_run, noise_run = run_info(s2p), run_info(noise)
    for key in ("corner", "run"):
        if s_run[key] != noise_run[key]:
            raise MeasurementError(f"the S-parameters ran at {s_run[key]!r}, the noise at {noise_run[key]!r}")
    if s_run["cells"] != noise_run["cells"]:
        raise MeasurementError(f"the S-parameters ran on {s_run['cells']!r}, the noise on {noise_run['cells']!r}")
    two_port = read_s2p(s2p)
    data = noiseparams.read(noise)
    f_min, rn, z_opt, residual = noiseparams.fit(data)
    noise_run["cells"] += (f"; noise parameters fitted at {len(data.elements)} source impedances, "
                          f"largest miss in F {np.max(residual):.2g}")
    text = render(Path(out).name, two_port, data.freq, f_min, rn, z_opt,
                  [("S-parameters", s_run, s2p), ("noise", noise_run, noise)])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--s2p", required=True, help="lna.s2p of a sparams run")
    parser.add_argument("--noise", required=True, help="noiseparams.txt of a noiseparams run at the same corner")
    parser.add_argument("--out", required=True, help="Touchstone file to write")
    args = parser.parse_args(argv)
    try:
        merge(args.s2p, args.noise, args.out)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"Touchstone file with noise block: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
