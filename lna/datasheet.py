# ----------------------------------------------------------------------------
# datasheet.py  datasheet runs, plots and tables
# ----------------------------------------------------------------------------
"""Runs the benches that the datasheet needs through `signoff sim` into
build/datasheet/, draws the plots into doc/ and writes the tables of figures
into doc/datasheet.md between its marker comments. Every figure comes from
signoff's spec/values.csv or from a file that a run wrote."""

import argparse
import hashlib
import json
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lna import esd, noise, p1db, p1db_long, powerdown, sparams
from lna.coils import COILS, PiCoil
from lna.data import MeasurementError, read_wrdata
from lna.results import load_limits, meets, read_values
from lna.rf import BAND_HZ, F0_HZ

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/datasheet.toml"
SIGNOFF_CONFIG = "signoff/lna.toml"
LIMITS = "signoff/lna.limits.toml"
CORE_CONFIG = "signoff/lna_core.toml"
CORE_REPORT = "build/signoff/lna_core/report.json"
PAD_CONFIG = "signoff/lna_pad.toml"
PAD_REPORT = "build/signoff/lna_pad/report.json"
PENDING = "signoff/pending"
OUT = "build/datasheet"
# seconds each run took, kept for a redraw without runs
TIMES = "times.json"
DOC = "doc/datasheet.md"
README = "README.md"
PLOTS = "doc"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
# the nine other crossings of the specification's supply and temperature ranges with
# each process, passives paired as at the sign-off corners: each has a committed
# model set (make model_sets), and the model bench runs there from this configuration
SETS_CONFIG = "benches/crossings.toml"
SET_CORNERS = ("ss_cold_hv", "ss_hot_hv", "ff_cold_lv", "ff_hot_lv", "ff_hot_hv",
               "tt_cold_lv", "tt_cold_hv", "tt_hot_lv", "tt_hot_hv")
LONG_CORNERS = ("tt", "ss_cold", "ff_cold")
IREF_CORNERS = ("ss_hot_iref160", "ss_hot_iref240")
IREF_NOMINAL_CORNER = "ss_hot"
# off current at fast and hot, at the top of the supply, outside the sign-off corners
HOT_CORNER = "ff_hot_hv"
WAKE_CORNER = "tt"
# the bench reference of benches/power.inc
REFERENCE_SOURCE = "ibg"
SAMPLES = 10
MISMATCH_CORNER = "tt"
MISMATCH_BENCHES = ("sparams", "noise")
# the HBM zaps hit an unpowered die at room temperature: tt only, as the sign-off rows
ESD_CORNER = "tt"
JOBS = 2

PLOT_SPAN_HZ = (4.5e9, 6.0e9)
PLOT_LIMIT_BYTES = 200_000
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}

MARKER = "<!-- table {name} {edge} -->"


# ---- runs --------------------------------------------------------------------

@dataclass
class Run:
    name: str
    config: str
    benches: tuple
    corners: tuple
    samples: int = 0
    schematic: bool = False
    seconds: float = 0.0
    missed: list = field(default_factory=list)

    @property
    def folder(self):
        return ROOT / OUT / self.name

    def command(self):
        command = ["signoff", "sim", self.config, *self.benches, "--corner", ",".join(self.corners),
                   "--samples", str(self.samples), "-j", str(JOBS), "--out", f"{OUT}/{self.name}"]
        if self.schematic:
            command.append("--schematic")
        return command

    def shown(self):
        return " ".join(self.command())

    def bench_dir(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def values(self):
        return read_values(self.folder / "spec" / "values.csv")


def runs(benches_available):
    """The datasheet's runs; the model bench joins the corner run once it exists."""
    corner_benches = ["sparams", "noise", "p1db", "function", "sourcepull", "powerdown"]
    if "model" in benches_available:
        corner_benches.append("model")
    return {
        "corners": Run("corners", CONFIG, tuple(corner_benches), CORNERS),
        # --samples reaches every bench and corner of a run, so mismatch runs on its own
        "mismatch": Run("mismatch", CONFIG, MISMATCH_BENCHES, (MISMATCH_CORNER,), samples=SAMPLES),
        "long": Run("p1db_long", CONFIG, ("p1db_long",), LONG_CORNERS),
        "iref": Run("iref", CONFIG, ("sparams_iref",), IREF_CORNERS),
        "hot": Run("powerdown_hot", CONFIG, ("powerdown",), (HOT_CORNER,)),
        "budget": Run("budget", SIGNOFF_CONFIG, ("budget",), CORNERS, schematic=True),
        "esd": Run("esd", CONFIG, ("esd",), (ESD_CORNER,)),
        "padcap": Run("padcap", CONFIG, ("padcap",), CORNERS),
        "model_sets": Run("model_sets", SETS_CONFIG, ("model",), SET_CORNERS),
    }


def execute(run):
    """One `signoff sim`; a missed row is a figure for the datasheet, any other failure stops."""
    print(f"== {run.shown()}", flush=True)
    start = time.monotonic()
    result = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    log = run.folder.parent / f"{run.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    run.missed = [line for line in result.stdout.splitlines() if line.startswith("row ") and ", missed:" in line]
    if result.returncode != 0 and not (result.returncode == 1 and run.missed):
        raise MeasurementError(f"{run.name}: signoff sim exited {result.returncode}, see {log}")
    if not (run.folder / "spec" / "values.csv").is_file():
        raise MeasurementError(f"{run.name}: signoff sim left no spec/values.csv")
    for line in run.missed:
        print(f"   {line}")
    print(f"   {run.seconds:.0f} s", flush=True)
    times = ROOT / OUT / TIMES
    recorded = json.loads(times.read_text()) if times.is_file() else {}
    recorded[run.name] = round(run.seconds)
    times.write_text(json.dumps(recorded, indent=1) + "\n")


def corners_of(config_path):
    """{name: corner table} of a configuration and of the files it includes; a name twice fails."""
    config = tomllib.loads((ROOT / config_path).read_text())
    included = config.get("include", [])
    corners = {}
    for path in [included] if isinstance(included, str) else included:
        corners.update(corners_of(path))
    for corner in config.get("corner", []):
        if corner["name"] in corners:
            raise MeasurementError(f"{config_path}: corner {corner['name']} twice")
        corners[corner["name"]] = corner
    return corners


def benches_of(config_path):
    """Bench names of a configuration and of the files it includes."""
    config = tomllib.loads((ROOT / config_path).read_text())
    included = config.get("include", [])
    names = []
    for path in [included] if isinstance(included, str) else included:
        names += benches_of(path)
    return names + [bench["name"] for bench in config.get("bench", [])]


# ---- readers -----------------------------------------------------------------

def corner_figures(values, row, corners):
    """{corner: value} of one row, from read_values' result; a corner without its figure fails."""
    if row not in values:
        raise MeasurementError(f"row {row}: no figure in values.csv")
    found = {}
    for where, value, _ in values[row]:
        if where in found:
            raise MeasurementError(f"row {row}: two figures at {where}")
        found[where] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasurementError(f"row {row}: no figure at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def sample_figures(values, row, corner, samples):
    """Values of a mismatch row at one corner, one a sample; a missing sample fails."""
    if row not in values:
        raise MeasurementError(f"row {row}: no figure in values.csv")
    pattern = re.compile(rf"{re.escape(corner)} sample (\d+)$")
    found = {}
    for where, value, _ in values[row]:
        match = pattern.match(where)
        if match:
            found[int(match.group(1))] = value
    missing = [number for number in range(1, samples + 1) if number not in found]
    if missing:
        raise MeasurementError(f"row {row}: no figure for sample {missing[0]} at {corner}")
    return [found[number] for number in range(1, samples + 1)]


def read_printed(path):
    """Figures a post script printed as "name = number"; notes are skipped, a garbled figure fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("note:"):
            continue
        name, sign, value = line.partition(" = ")
        if not sign or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
            raise MeasurementError(f"{path}:{number}: not a figure: {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {value!r} is not a number") from None
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def printed_figure(path, name):
    """A figure the deck printed in its log ("name = number")."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), flags=re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path}: no figure {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasurementError(f"{path}: {name} = {match.group(1)!r} is not a number") from None


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def source_value(deck, name):
    """DC value of a plain two-node source in a run's deck, in its unit."""
    path = Path(deck)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = re.findall(rf"^{re.escape(name)}\s+\S+\s+\S+\s+(?:dc\s+)?(\S+)\s*$", path.read_text(),
                       flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} sources named {name}, expected one with a plain value")
    return spice_number(found[0])


@dataclass(frozen=True)
class Netlist:
    kind: str
    rf_devices: int
    # the input pad's netlist: extracted, schematic, or none where the bench has no pad
    pad: str = "none"

    def shown(self):
        pad = "extracted pad (layout/pad_extract.py, capacitance)" if self.pad == "extracted" else "schematic pad"
        if self.kind == "none":
            return f"{pad}, no core" if self.pad != "none" else "no core and no pad"
        where = "extracted core (Magic, capacitance)" if self.kind == "extracted" else "schematic core"
        core = f"{where}, {self.rf_devices} transistor fingers on the kit's RF device model (rfmode=1)"
        return core if self.pad == "none" else f"{core}, and {pad}"


def cell_kinds(text):
    """{cell: extracted or schematic} of a cells file: a cell is extracted when a comment
    line just above its .subckt names it "CELL, extracted by ..."."""
    kinds = {}
    comments = []
    for line in text.splitlines():
        if line.startswith("*"):
            comments.append(line)
            continue
        match = re.match(r"\.subckt\s+(\S+)", line, flags=re.IGNORECASE)
        if match:
            cell = match.group(1)
            extracted = any(re.match(rf"\*\s*{re.escape(cell)}, extracted by ", comment) for comment in comments)
            kinds[cell] = "extracted" if extracted else "schematic"
        if line.strip():
            comments = []
    return kinds


def netlist_of(bench_dir):
    """Netlists a run simulated, from the cells file signoff wrote beside its deck."""
    path = Path(bench_dir) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    text = path.read_text()
    kinds = cell_kinds(text)
    fingers = 0
    for line in text.splitlines():
        if line.startswith("*") or "rfmode=1" not in line:
            continue
        count = re.search(r"\bm=(\d+)", line)
        fingers += int(count.group(1)) if count else 1
    return Netlist(kinds.get("lna_core", "none"), fingers, kinds.get("lna_pad", "none"))


def run_netlist(run, bench, corners):
    """The one netlist that every corner of a bench ran on; a mixture fails."""
    kinds = {netlist_of(run.bench_dir(bench, corner)) for corner in corners}
    if len(kinds) != 1:
        raise MeasurementError(f"{run.name}: {bench} ran on different netlists at different corners")
    return kinds.pop()


def p1db_bench_point(bench_dir):
    """(ip1db, compressed) of the sign-off p1db bench from its own waveform file."""
    time_s, columns = read_wrdata(Path(bench_dir) / "p1db.txt", p1db.COLUMNS)
    result, compressed = p1db.figures(time_s, *columns.T)
    return result["ip1db_dbm"], compressed


def long_sweep(bench_dir):
    """Levels, gains and the input P1dB (None without 1 dB compression) of the longer sweep."""
    time_s, columns = read_wrdata(Path(bench_dir) / "p1db_long.txt", ["v(rfout)"])
    gains = p1db_long.level_gains(time_s, columns[:, 0])
    return p1db_long.LEVELS_DBM, gains, p1db_long.input_p1db(p1db_long.LEVELS_DBM, gains)


def coil_rows(coils=COILS, f_hz=F0_HZ):
    """(name, L in nH, series resistance, Q) of each coil at f_hz with one end grounded."""
    return [(name, l_nh, PiCoil(l_nh).rs_ohm, PiCoil(l_nh).q(f_hz)) for name, l_nh in coils.items()]


def read_pending(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    if not rows:
        raise MeasurementError(f"{path}: no open items")
    return rows


def core_report(path=CORE_REPORT):
    """report.json of a block's sign-off (the core's by default), or None when it is missing or
    older than its inputs."""
    path = ROOT / path
    if not path.is_file():
        return None
    report = json.loads(path.read_text())
    for name, digest in report.get("inputs", {}).items():
        source = (ROOT / name).resolve()
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            return None
    return report


# ---- plots -------------------------------------------------------------------

def _axes(title, ylabel, xlabel="Frequency (GHz)"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return figure, axes


def _save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, more than {PLOT_LIMIT_BYTES}")
    return path


def _band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def plot_sparam(curves, index, title, limit, path):
    """One S-parameter in dB over the plot span, a curve a corner."""
    figure, axes = _axes(f"{title} at each corner", f"{title} (dB)")
    _band(axes)
    for corner, (freq, s) in curves.items():
        span = (freq >= PLOT_SPAN_HZ[0]) & (freq <= PLOT_SPAN_HZ[1])
        axes.plot(freq[span] / 1e9, sparams.db(s[span, index[0], index[1]]), label=corner,
                  color=CORNER_COLOURS.get(corner))
    if limit is not None:
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xlim(PLOT_SPAN_HZ[0] / 1e9, PLOT_SPAN_HZ[1] / 1e9)
    axes.legend(fontsize=8)
    return _save(figure, path)


def plot_nf(curves, limit, path):
    figure, axes = _axes("Noise figure, 50 ohm source at 290 K", "NF (dB)")
    for corner, (freq, nf) in curves.items():
        axes.plot(freq / 1e9, nf, marker=".", label=corner, color=CORNER_COLOURS.get(corner))
    axes.axhline(limit, color="0.4", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_ylim(0, limit + 0.5)
    axes.legend(fontsize=8, ncol=2)
    return _save(figure, path)


def plot_compression(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (power, gain) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for corner, (levels, gains, point) in sweeps.items():
        colour = CORNER_COLOURS.get(corner)
        power.plot(levels, levels + gains, marker=".", label=corner, color=colour)
        gain.plot(levels, gains, marker=".", label=corner, color=colour)
        if point is not None:
            gain.plot([point], [gains[0] - 1], marker="o", fillstyle="none", color=colour)
    power.set_title("Output power at 5.25 GHz", fontsize=10)
    power.set_ylabel("Output power (dBm)")
    gain.set_title("Gain; circles mark the input P1dB", fontsize=10)
    gain.set_ylabel("Transducer gain (dB)")
    for axes in (power, gain):
        axes.set_xlabel("Available input power (dBm)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    return _save(figure, path)


def plot_iref(curves, path):
    figure, axes = _axes("S21 at ss_hot against the bench reference current", "S21 (dB)")
    _band(axes)
    for label, (freq, s) in curves.items():
        span = (freq >= PLOT_SPAN_HZ[0]) & (freq <= PLOT_SPAN_HZ[1])
        axes.plot(freq[span] / 1e9, sparams.db(s[span, 1, 0]), label=label)
    axes.set_xlim(PLOT_SPAN_HZ[0] / 1e9, PLOT_SPAN_HZ[1] / 1e9)
    axes.legend(fontsize=8)
    return _save(figure, path)


# ---- tables ------------------------------------------------------------------

def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def run_line(run, benches, corners):
    netlist = run_netlist(run, benches[0], corners)
    return (f"Run: `{run.shown()}` ({', '.join(benches)} at {', '.join(corners)}), "
            f"{netlist.shown()}.")


def bound_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


# places of the rows whose figures are small or whole
PLACES = {"mu_min": 5, "model_s21": 4, "pd_current": 3, "wake": 0, "model_s11_err": 4, "model_nf_err": 4,
          "model_params": 5, "model_iip3_err": 3, "model_p1db_err": 3, "model_bound": 3}


def number(value, row=""):
    return f"{value:.{PLACES.get(row, 2)}f}"


def electrical_table(run, mismatch, limits, benches_available, others=()):
    """Every row at each corner from the corner run; a row whose bench the corner run lacks reads
    from the one of others that holds it (the ESD rows from the esd run at tt)."""
    values = {run.name: run.values()}
    mismatch_values = mismatch.values()
    rows = []
    for name, spec in limits.items():
        bench, figure_name = spec["figure"].split(".", 1)
        about = spec.get("about", "").split(":")[0]
        limit = bound_text(spec) + (" (stretch)" if spec.get("stretch") else "")
        if bench not in benches_available:
            rows.append([name, about, bench, limit, "not built", "", "", ""])
            continue
        if "samples" in spec:
            if bench not in mismatch.benches:
                raise MeasurementError(f"row {name}: bench {bench} has no mismatch run")
            figures = sample_figures(mismatch_values, name, MISMATCH_CORNER, spec["samples"])
            cells = [f"{min(figures):.2f} to {max(figures):.2f} ({len(figures)} samples)", "", "", ""]
            rows.append([name, about, bench, limit, *cells])
            continue
        corners = tuple(spec.get("corners", CORNERS))
        source = run
        if bench not in run.benches:
            holding = [other for other in others if bench in other.benches]
            if not holding:
                raise MeasurementError(f"row {name}: no run holds bench {bench}")
            source = holding[0]
            outside = [corner for corner in corners if corner not in source.corners]
            if outside:
                raise MeasurementError(f"row {name}: run {source.name} has no corner {', '.join(outside)}")
            if source.name not in values:
                values[source.name] = source.values()
        figures = corner_figures(values[source.name], name, corners)
        cells = []
        for corner in CORNERS:
            if corner not in figures:
                cells.append("")
            elif bench == "p1db":
                point, compressed = p1db_bench_point(run.bench_dir("p1db", corner))
                if abs(point - figures[corner]) > 1e-3:
                    raise MeasurementError(f"p1db at {corner}: {point:.4g} from the waveform, "
                                           f"{figures[corner]:.4g} in values.csv")
                cells.append(number(point) if compressed else f"> {point:g} (bound)")
            else:
                cells.append(number(figures[corner], name))
        rows.append([name, about, bench, limit, *cells])
    return markdown(["Row", "Figure", "Bench", "Limit", *CORNERS], rows)


def electrical_text(run, mismatch, limits, benches_available, esd_run):
    benches = [bench for bench in run.benches if bench in benches_available]
    return "\n\n".join([
        electrical_table(run, mismatch, limits, benches_available, others=(esd_run,)),
        run_line(run, benches, CORNERS),
        f"Mismatch rows: {run_line(mismatch, list(mismatch.benches), (MISMATCH_CORNER,))[5:]}",
        f"ESD rows: {run_line(esd_run, list(esd_run.benches), esd_run.corners)[5:]}",
    ])


def zin_text(run, touchstone):
    """Input impedance at rfin, with port 2 in 50 ohm and the 50 fF beside it."""
    rows = []
    for corner in CORNERS:
        freq, s = touchstone[corner]
        centre = int(np.argmin(abs(freq - F0_HZ)))
        if abs(freq[centre] - F0_HZ) > 1.0:
            raise MeasurementError(f"sparams at {corner}: no point at {F0_HZ / 1e9:g} GHz")
        band = (freq >= BAND_HZ[0] - 1.0) & (freq <= BAND_HZ[1] + 1.0)
        z = sparams.R0_OHM * (1 + s[:, 0, 0]) / (1 - s[:, 0, 0])
        rows.append([corner, f"{z[centre].real:.1f} {'+' if z[centre].imag >= 0 else '-'} "
                     f"j{abs(z[centre].imag):.1f}", f"{z[band].real.min():.1f} to {z[band].real.max():.1f}",
                     f"{z[band].imag.min():.1f} to {z[band].imag.max():.1f}"])
    header = ["Corner", "Zin at 5.25 GHz (ohm)", "Re Zin over the band (ohm)", "Im Zin over the band (ohm)"]
    return markdown(header, rows) + "\n\n" + run_line(run, ["sparams"], CORNERS)


def stability_text(run):
    rows = []
    for corner in CORNERS:
        figures = read_printed(run.bench_dir("sparams", corner) / "post.log")
        rows.append([corner, f"{figures['k_min']:.2f}", f"{figures['k_min_ghz']:.2f}",
                     f"{figures['mu_min']:.5f}", f"{figures['mu_min_ghz']:.2f}",
                     f"{figures['s22_peak_db']:.4f}"])
    header = ["Corner", "K min, 0.1 to 20 GHz", "at (GHz)", "mu min, 0.1 to 40 GHz", "at (GHz)",
              "peak abs S22 (dB)"]
    return markdown(header, rows) + "\n\n" + run_line(run, ["sparams"], CORNERS)


def budget_text(run):
    groups = [
        ("lg_series_f1", "Lg, series resistance"),
        ("lg_rfin_sub_f1", "Lg, substrate at rfin"),
        ("lg_gate_sub_f1", "Lg, substrate at the gate side"),
        ("input_line_f1", "line from Lg to the core"),
        ("gate_estimate_f1", "gate resistance estimate"),
        ("m1_f1", "M1, input device"),
        ("m2_f1", "M2, cascode"),
        ("cascode_gate_f1", "cascode gate bypass"),
        ("tank_f1", "load tank, tap, Rq and lines"),
        ("bias_f1", "bias network"),
        ("reference_f1", "the bench's reference mirror"),
        ("power_down_f1", "pd driver, inverter and gate switch"),
        ("esd_f1", "ESD diodes, rail clamp and secondary clamp"),
        ("other_f1", "Ls, bond wire, capacitors, Rd"),
        ("sum_f1", "sum of the groups"),
        ("total_f1", "total from .noise"),
    ]
    figures = {corner: read_printed(run.bench_dir("budget", corner) / "post.log") for corner in CORNERS}
    rows = []
    for key, label in groups:
        cells = []
        for corner in CORNERS:
            if key not in figures[corner]:
                raise MeasurementError(f"budget at {corner}: no figure {key}")
            cells.append(f"{figures[corner][key]:.4f}")
        rows.append([label, *cells])
    rows.append(["NF at 5.25 GHz (dB)", *[f"{figures[corner]['nf_db']:.2f}" for corner in CORNERS]])
    return markdown(["Share of F - 1 at 5.25 GHz", *CORNERS], rows) + "\n\n" + run_line(run, ["budget"], CORNERS)


def coils_text():
    rows = [[name, f"{l_nh:.2f}", f"{rs:.2f}", f"{q:.1f}"] for name, l_nh, rs, q in coil_rows()]
    return (markdown(["Coil", "L (nH)", "Series resistance (ohm)", "Q at 5.25 GHz, one end grounded"], rows)
            + "\n\nComputed by lna/coils.py (PiCoil) from the Pi model's quadratic fits in L.")


def p1db_text(run, sweeps, limit):
    values = run.values()
    figures = corner_figures(values, "ip1db_long", LONG_CORNERS)
    rows = []
    for corner in LONG_CORNERS:
        levels, gains, point = sweeps[corner]
        if point is None:
            shown = f"no 1 dB compression up to {levels[-1]:g} dBm"
            output = ""
        else:
            if abs(point - figures[corner]) > 1e-3:
                raise MeasurementError(f"p1db_long at {corner}: {point:.4g} from the waveform, "
                                       f"{figures[corner]:.4g} in values.csv")
            shown = f"{point:.2f}"
            output = f"{point + gains[0] - 1:.2f}"
        rows.append([corner, f"{gains[0]:.2f}", shown, output, f"{gains[0] - gains[-1]:.2f}",
                     bound_text(limit)])
    header = ["Corner", "Gain at -30 dBm (dB)", "Input P1dB (dBm)", "Output P1dB (dBm)",
              "Compression at -6 dBm (dB)", "Limit"]
    return markdown(header, rows) + "\n\n" + run_line(run, ["p1db_long"], LONG_CORNERS)


def iip3_text(run, benches_available):
    """The transistors' two-tone IIP3 at each corner beside the model's, both from the model bench."""
    header = ["Corner", "IIP3, transistors (dBm)", "IIP3, model (dBm)", "Difference (dB)", "Limit of the difference"]
    if "model" not in benches_available:
        raise MeasurementError("the configuration has no model bench")
    rows = []
    for corner in CORNERS:
        figures = read_printed(run.bench_dir("model", corner) / "command.log")
        rows.append([corner, f"{figures['iip3_extracted_dbm']:.2f}", f"{figures['iip3_dbm']:.2f}",
                     f"{figures['iip3_err_db']:.2f}", "at most 1 dB"])
    return markdown(header, rows) + "\n\n" + run_line(run, ["model"], CORNERS) + (
        " Two tones at 5.25 and 5.27 GHz, -30 dBm each, 50 ns after 5 ns; the transistors' run is the"
        " extracted amplifier's, inside the model bench.")


def iref_text(iref_run, corner_run):
    curves = {}
    rows = []
    nominal_dir = corner_run.bench_dir("sparams", IREF_NOMINAL_CORNER)
    entries = [(corner, iref_run.bench_dir("sparams_iref", corner)) for corner in IREF_CORNERS]
    entries.insert(1, (IREF_NOMINAL_CORNER, nominal_dir))
    values = iref_run.values()
    s21_rows = corner_figures(values, "s21_iref", IREF_CORNERS)
    for corner, folder in entries:
        figures = read_printed(folder / "post.log")
        if corner == IREF_NOMINAL_CORNER:
            current_ua = source_value(folder / "run.sp", REFERENCE_SOURCE) * 1e6
        else:
            current_ua = printed_figure(folder / "run.log", "iref_ua")
            if abs(figures["s21_min_db"] - s21_rows[corner]) > 1e-3:
                raise MeasurementError(f"{corner}: S21 in post.log and values.csv differ")
        rows.append([corner, f"{current_ua:.0f}", f"{figures['s21_min_db']:.2f}", f"{figures['s21_f0_db']:.2f}",
                     f"{figures['s11_max_db']:.2f}", f"{figures['s22_max_db']:.2f}", f"{figures['k_min']:.2f}"])
        curves[f"{current_ua:.0f} uA"] = sparams.read(folder / "lna.s2p")
    header = ["Corner", "Reference (uA)", "S21 min (dB)", "S21 at 5.25 GHz (dB)", "S11 max (dB)",
              "S22 max (dB)", "K min"]
    text = "\n\n".join([
        markdown(header, rows),
        run_line(iref_run, ["sparams_iref"], IREF_CORNERS),
        f"The 200 uA row is the sparams bench at {IREF_NOMINAL_CORNER} from `{corner_run.shown()}`.",
    ])
    return text, curves


def report_item(report, check, name):
    """Text of one item of a sign-off check in report.json; a missing check or item fails."""
    if check not in report.get("checks", {}):
        raise MeasurementError(f"report.json: no check {check}")
    found = [item for item in report["checks"][check].get("items", []) if item.get("name") == name]
    if len(found) != 1:
        raise MeasurementError(f"report.json: check {check} has {len(found)} items named {name}")
    return f"{report['checks'][check]['status']}: {found[0]['text']}"


def report_figure(report, name):
    if name not in report.get("figures", {}):
        raise MeasurementError(f"report.json: no figure {name}")
    return report["figures"][name]


def layout_text(report, command, cell="lna_core", source=CORE_REPORT, spec_row="S21 row on the extracted core"):
    """A block's sign-off results from its report.json: the core's, or the pad's with the core
    beside it."""
    rows = [
        ["Area, bounding box", f"{report_figure(report, f'{cell}.area_um2'):.0f} um2"],
        ["DRC (kit deck)", report_item(report, "drc", cell)],
        ["LVS", report_item(report, "lvs", cell)],
        ["Extracted wiring", f"{report_figure(report, f'{cell}.wiring_fF'):.0f} fF"],
        [spec_row, report_item(report, "spec", "s21")],
        ["Verdict", report["verdict"]],
    ]
    return (markdown(["Item", "Result"], rows)
            + f"\n\nFrom {source} of `{command}` (signoff {report['version']}).")


def pad_layout_text(report, command):
    return layout_text(report, command, "lna_pad", PAD_REPORT, "S21 row with the extracted pad")


CORE_GDS = "build/gds/lna_core.gds"
# the p1db bench's level for the drain line's RF current
LINE_LEVEL_DBM = -22


def currents_text(run, gds=CORE_GDS):
    """The current-density measure of layout/rules.py on the core's paths, and the
    drain line's current at -22 dBm from the p1db bench."""
    from layout import em, rules
    layout, cell = rules.load(ROOT / gds, "lna_core")
    paths = em.TABLES["lna_core"]
    rows = em.measure(layout, cell, paths)
    levels = ["Cont"] + [level[0] for level in em.LEVELS]

    def lost(row):
        return "open" if row.lost_ma == float("inf") else f"{row.lost_use:.2f}"

    table = []
    for path in paths:
        mine = [row for row in rows if row.path == path.name]
        cells = []
        for level in levels:
            found = [row for row in mine if row.item == level]
            cells.append(f"{found[0].total} ({found[0].use:.2f}; {lost(found[0])})" if found else "")
        lines = [row for row in mine if row.width_um]
        narrow = min(lines, key=lambda row: row.width_um)
        worst = max(mine, key=lambda row: row.use)
        cut = max((row for row in mine if row.total), key=lambda row: row.lost_use)
        table.append([path.name, path.about, f"{path.current_ma:.3f}", *cells,
                      f"{narrow.width_um:.2f} {narrow.item} ({narrow.use:.2f})",
                      f"{worst.item}: {worst.carried_ma:.3f} of {worst.limit_ma:.3f} mA",
                      f"{worst.use:.2f}", f"{cut.item}: {lost(cut)}"])
    misses = sum(not row.ok for row in rows)
    short = sum(not row.holds_one_lost for row in rows)
    header = ["Path", "From, to", "Current (mA)", "Contacts", *levels[1:], "Narrowest (um)",
              "Most loaded", "Use of the limit", "Worst with one cut lost"]
    line_rows = []
    for corner in CORNERS:
        figures = read_printed(run.bench_dir("p1db", corner) / "post.log")
        line_rows.append([corner, f"{figures['drain_line_dc_ma']:.2f}", f"{figures['drain_line_rf_rms_ma']:.2f}",
                          f"{figures['drain_line_rms_ma']:.2f}"])
    return "\n\n".join([
        markdown(header, table),
        f"From `python3 layout/rules.py {gds} --cell lna_core --currents lna_core` ({misses} of "
        f"{len(rows)} items above {em.DERATE:g} of the limit), on the GDS that `make layout` draws, "
        "each item the worst with the current entering each port at its label or at either end. "
        "A level's cell gives all its cuts on the path (contacts: on the device's strips or head), "
        "the worst array's use of the limit, and the worst use with any one cut of the level lost "
        f"(open: a lone cut whose loss opens that way; {short} items above {em.LOST:g} with one cut lost).",
        f"The drain line's current with {LINE_LEVEL_DBM} dBm at the input, over that level's 21 cycles "
        "(p1db bench, not gated):",
        markdown(["Corner", "DC (mA)", "RF, RMS (mA)", "Total, RMS (mA)"], line_rows),
        run_line(run, ["p1db"], CORNERS),
    ])


MODEL_PARAMETERS = [
    # (name in the parameter file, shown as, scale, digits)
    ("cp", "cp (fF)", 1e15, 1), ("rin", "rin (ohm)", 1, 2), ("lin", "lin (nH)", 1e9, 3),
    ("cin", "cin (fF)", 1e15, 1), ("gm", "gm (mS)", 1e3, 2), ("tau", "tau (ps)", 1e12, 2),
    ("a3", "a3 (1/V^2)", 1, 2), ("a5", "a5 (1/V^4)", 1, 0), ("cs", "cs (fF)", 1e15, 1),
    ("rt", "rt (ohm)", 1, 1), ("ct", "ct (fF)", 1e15, 0), ("lt", "lt (nH)", 1e9, 3),
    ("rn", "rn (ohm)", 1, 2), ("gu", "gu (mS)", 1e3, 3), ("gcor", "gcor (mS)", 1e3, 3),
    ("bcor", "bcor (mS)", 1e3, 3), ("idd", "idd (mA)", 1e3, 3), ("ioff", "ioff (nA)", 1e9, 2),
    ("goff", "goff", 1, 5), ("twake", "twake (ns)", 1e9, 1),
]

MODEL_FIGURES = [
    # (figure, shown as, digits)
    ("s21_extracted_db", "S21 at 5.25 GHz, transistors (dB)", 2),
    ("s21_db", "S21 at 5.25 GHz, model, fresh fit (dB)", 2),
    ("s21_committed_db", "S21 at 5.25 GHz, model, committed set (dB)", 2),
    ("s21_err_db", "model_s21: S21 error at 5.25 GHz, committed set (dB, at most 0.5)", 4),
    ("s21_band_err_db", "S21 error over the band (dB)", 3),
    ("phase_err_deg", "model_phase_err: S21 phase error over the band (deg, at most 10)", 2),
    ("s11_err", "model_s11_err: S11 error over the band (at most 0.05)", 4),
    ("valid_low_ghz", "model_valid_low: S21 within 1 dB from (GHz, at most 4)", 2),
    ("valid_high_ghz", "model_valid_high: S21 within 1 dB up to (GHz, at least 7)", 2),
    ("nf_25ohm_extracted_db", "NF, 25 ohm source, transistors (dB)", 2), ("nf_25ohm_db", "NF, 25 ohm source, model (dB)", 2),
    ("nf_100ohm_extracted_db", "NF, 100 ohm source, transistors (dB)", 2),
    ("nf_100ohm_db", "NF, 100 ohm source, model (dB)", 2),
    ("nf_err_db", "model_nf_err: NF error, 25, 50 and 100 ohm (dB, at most 0.3)", 3),
    ("iip3_err_db", "model_iip3_err: IIP3 error (dB, at most 1)", 2),
    ("ip1db_extracted_dbm", "Input P1dB, transistors (dBm)", 2), ("ip1db_dbm", "Input P1dB, model (dBm)", 2),
    ("p1db_err_db", "model_p1db_err: P1dB error (dB, at most 1)", 2),
    ("pout_0dbm_extracted_dbm", "Output at 0 dBm in, transistors (dBm)", 2),
    ("pout_0dbm_dbm", "Output at 0 dBm in, model (dBm)", 2),
    ("out_excess_db", "model_bound: model output above the transistors' to 0 dBm (dB, at most 1)", 2),
    ("wake_extracted_ns", "Supply current within 5.6 % after pd falls, transistors (ns)", 0),
    ("wake_model_ns", "Same, model (ns)", 0),
    ("params_drift_pct", "model_params: fresh fit against model/lna_CORNER.mod (%, at most 1)", 4),
]


def model_text(run, benches_available):
    """The fitted parameters at each corner, then the model's figures beside the transistors'."""
    if "model" not in benches_available:
        raise MeasurementError("the configuration has no model bench")
    values = run.values()
    error = corner_figures(values, "model_s21", CORNERS)
    printed, parameters = {}, {}
    for corner in CORNERS:
        folder = run.bench_dir("model", corner)
        printed[corner] = read_printed(folder / "command.log")
        if abs(printed[corner]["s21_err_db"] - error[corner]) > 1e-6:
            raise MeasurementError(f"model at {corner}: S21 error in command.log and values.csv differ")
        parameters[corner] = model_parameters(folder / f"lna_{corner}.mod")
    header = ["Parameter"] + list(CORNERS)
    rows = [[shown] + [f"{parameters[c][name] * scale:.{digits}f}" for c in CORNERS]
            for name, shown, scale, digits in MODEL_PARAMETERS]
    table = markdown(header, rows)
    rows = [[shown] + [f"{printed[c][name]:.{digits}f}" for c in CORNERS] for name, shown, digits in MODEL_FIGURES]
    return (table + "\n\n" + markdown(["Figure"] + list(CORNERS), rows) + "\n\n" + run_line(run, ["model"], CORNERS)
            + " The model bench includes the pad's own extraction (build/pex/lna_pad.spice, layout/pad_extract.py)."
            " Parameters: the fresh fit of each run (lna_CORNER.mod in its run folder), which the"
            " model_params row holds to the committed model/lna_CORNER.mod; the model_s21 row is the"
            " committed set's own run.")


def model_sets_text(corner_run, sets_run, limits):
    """The committed set's S21 error and the fresh fit's drift from it at each corner that has a
    set: the sign-off corners from the corner run, the others from the run of SETS_CONFIG, and each
    binding model row that the latter's values.csv misses at its corners. A corner without a figure
    of a model row, or with a command.log that values.csv contradicts, fails."""
    described = corners_of(SETS_CONFIG)
    rows = []
    for run, corners in ((corner_run, CORNERS), (sets_run, SET_CORNERS)):
        values = run.values()
        error = corner_figures(values, "model_s21", corners)
        drift = corner_figures(values, "model_params", corners)
        for corner in corners:
            printed = read_printed(run.bench_dir("model", corner) / "command.log")
            if abs(printed["s21_err_db"] - error[corner]) > 1e-6:
                raise MeasurementError(f"model at {corner}: S21 error in command.log and values.csv differ")
            if corner not in described:
                raise MeasurementError(f"{SETS_CONFIG}: no corner {corner}")
            where = described[corner]
            rows.append([corner, where["process"], where.get("res", "typical"), f"{where['vdd']:g}",
                         f"{where['temp']:g}", f"{printed['s21_extracted_db']:.2f}",
                         f"{printed['s21_committed_db']:.2f}", number(error[corner], "model_s21"),
                         number(drift[corner], "model_params"), run.name])
    header = ["Corner", "Transistors", "Passives", "Supply (V)", "Temperature (C)", "S21, transistors (dB)",
              "S21, committed set (dB)", f"model_s21 (dB), {bound_text(limits['model_s21'])}",
              f"model_params (%), {bound_text(limits['model_params'])}", "Run"]
    sets_values = sets_run.values()
    missed = []
    for name, spec in limits.items():
        if not spec["figure"].startswith("model.") or spec.get("stretch"):
            continue
        for corner, value in corner_figures(sets_values, name, SET_CORNERS).items():
            if not meets(value, spec):
                missed.append(f"{name} {value:.4g} at {corner} ({bound_text(spec)})")
    held = (f"Every binding model row is met at each of the nine corners in the run {sets_run.name}."
            if not missed else f"Missed in the run {sets_run.name}: " + "; ".join(missed) + ".")
    return "\n\n".join([markdown(header, rows), held] +
                       [run_line(run, ["model"], corners).replace("Run:", f"Run {run.name}:", 1)
                        for run, corners in ((corner_run, CORNERS), (sets_run, SET_CORNERS))])


def model_parameters(path):
    from lna import model
    return model.read_parameter_file(path)


def powerdown_text(run, hot):
    rows = []
    for source, corner in [(run, corner) for corner in CORNERS] + [(hot, HOT_CORNER)]:
        figures = read_printed(source.bench_dir("powerdown", corner) / "post.log")
        rows.append([corner, f"{figures['pd_current_ua']:.3f}", f"{figures['wake_ns']:.0f}",
                     f"{figures['band_ma']:.2f}", f"{figures['wake_gain_drop_db']:.2f}"])
    header = ["Corner", "Supply current, pd high (uA)", "Wake-up (ns)", "Band of core current (mA)",
              "Gain short of its value while on, at the wake-up time (dB)"]
    return "\n\n".join([
        markdown(header, rows),
        run_line(run, ["powerdown"], CORNERS),
        f"{HOT_CORNER} (ff, bcs, 1.32 V, 85 C): {run_line(hot, ['powerdown'], (HOT_CORNER,))[5:]}",
    ])


def plot_wake(folder, path):
    """Core current and pd through the wake-up, with the time the bench reports."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    (icore_on, gain_on, icore_low, gain_low), (time_s, pd, _, icore), _ = powerdown.read(folder)
    band = powerdown.band_from_gain(icore_on, gain_on, icore_low, gain_low)
    wake = read_printed(Path(folder) / "post.log")["wake_ns"]
    since = (time_s - powerdown.PD_FALL_S) * 1e9
    shown = (since >= -50) & (since <= 600)
    figure, current = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    current.plot(since[shown], icore[shown] * 1e3, color="black", label="core current")
    current.axhspan((icore_on - band) * 1e3, (icore_on + band) * 1e3, color="0.9", zorder=0,
                    label="change worth 0.5 dB")
    current.axvline(wake, color="tab:red", linestyle="--", linewidth=1, label=f"wake-up, {wake:.0f} ns")
    current.set_xlabel("Time from pd falling (ns)")
    current.set_ylabel("Core current (mA)")
    current.grid(True, alpha=0.3)
    level = current.twinx()
    level.plot(since[shown], pd[shown], color="tab:blue", linewidth=1, label="pd")
    level.set_ylabel("pd (V)")
    current.set_title(f"Wake-up at {WAKE_CORNER}", fontsize=10)
    handles = current.get_legend_handles_labels()
    extra = level.get_legend_handles_labels()
    current.legend(handles[0] + extra[0], handles[1] + extra[1], fontsize=8, loc="center right")
    return _save(figure, path)


# the rows of the ESD table: figure of lna/esd.py, label, places, sign-off row that holds it
ESD_FIGURES = [
    ("vgs_m1_v", "M1 gate-source (V)", 2, "esd_vgs"),
    ("vgs_m2_v", "M2 gate-source (V)", 2, "esd_vgs"),
    ("cin_v", "Cin (V)", 2, "esd_mim"),
    ("cex_v", "Cex (V)", 2, "esd_mim"),
    ("cg2_v", "Cg2 (V)", 2, "esd_mim"),
    ("cdec_v", "Cdec (V)", 2, "esd_mim"),
    ("diode_rev_v", "Idle primary diode, reverse (V)", 2, "esd_diode"),
    ("rail_v", "Die's vdd over vss (V)", 2, None),
    ("clamp_ma", "Secondary clamp at M1's gate, current (mA)", 1, None),
    ("rail_clamp_a", "Rail clamp, current (A)", 3, None),
    ("zap_a", "Tester, peak current (A)", 3, None),
    ("rise_ns", "Tester, 10 to 90 % rise (ns)", 2, None),
]
# the tester's own figures, which lna/esd.py prints for each zap only
ESD_TESTER = ("zap_a", "rise_ns")
# the sign-off rows and the worst-over-zaps figures they judge
ESD_ROWS = {"esd_vgs": "vgs_max_v", "esd_mim": "mim_max_v", "esd_diode": "diode_rev_v"}


def esd_text(run, limits):
    """Peaks of each HBM zap of the esd bench, from its post.log, beside the worst over the zaps
    and the sign-off row's limit; the rows' figures in values.csv must agree with post.log."""
    figures = read_printed(run.bench_dir("esd", ESD_CORNER) / "post.log")
    values = run.values()
    for row, name in ESD_ROWS.items():
        if name not in figures:
            raise MeasurementError(f"esd at {ESD_CORNER}: no figure {name} in post.log")
        value = corner_figures(values, row, (ESD_CORNER,))[ESD_CORNER]
        if abs(value - figures[name]) > 1e-3 * max(1.0, abs(value)):
            raise MeasurementError(f"esd at {ESD_CORNER}: {row} is {value:.6g} in values.csv and "
                                   f"{figures[name]:.6g} in post.log")
    rows = []
    for name, label, places, row in ESD_FIGURES:
        cells = []
        for zap, _, _ in esd.ZAPS:
            key = f"{zap}_{name}"
            if key not in figures:
                raise MeasurementError(f"esd at {ESD_CORNER}: no figure {key} in post.log")
            cells.append(f"{figures[key]:.{places}f}")
        worst = ""
        if name not in ESD_TESTER:
            if name not in figures:
                raise MeasurementError(f"esd at {ESD_CORNER}: no figure {name} in post.log")
            worst = f"{figures[name]:.{places}f}"
        limit = f"{row}: {bound_text(limits[row])}" if row else ""
        rows.append([label, *cells, worst, limit])
    header = ["Peak", *[f"{zap}: {label}" for zap, label, _ in esd.ZAPS], "Largest", "Sign-off row"]
    return markdown(header, rows) + "\n\n" + run_line(run, ["esd"], (ESD_CORNER,))


def pad_text(run):
    """Capacitance of the input pad at rfin at 5.25 GHz, at each corner, as the padcap deck printed it."""
    rows = []
    for corner in CORNERS:
        capacitance = printed_figure(run.bench_dir("padcap", corner) / "run.log", "pad_c_ff")
        if capacitance <= 0:
            raise MeasurementError(f"padcap at {corner}: {capacitance:g} fF, the pad reads inductive")
        rows.append([corner, f"{capacitance:.1f}"])
    header = ["Corner", "Capacitance at rfin, 5.25 GHz (fF)"]
    return markdown(header, rows) + "\n\n" + run_line(run, ["padcap"], CORNERS)


def pending_text():
    rows = [[f"`{key}`", reason] for key, reason in read_pending(ROOT / PENDING)]
    return markdown(["Item", "Reason"], rows) + "\n\nRead from signoff/pending."


def runs_text(all_runs, reports):
    """The runs with their times; reports holds (command, key in times.json) of each block's sign-off."""
    times = ROOT / OUT / TIMES
    if not times.is_file():
        raise MeasurementError(f"{times}: missing, the runs have not been made")
    recorded = json.loads(times.read_text())
    missing = [run.name for run in all_runs if run.name not in recorded]
    if missing:
        raise MeasurementError(f"{times}: no time for {', '.join(missing)}")
    rows = [[f"`{run.shown()}`", str(recorded[run.name])] for run in all_runs]
    for command, key in reports:
        rows.append([f"`{command}`", str(recorded[key]) if key in recorded else "report reused"])
    return markdown(["Run", "Time (s)"], rows)


# ---- document ----------------------------------------------------------------

def fill(text, tables, where=DOC):
    """Replaces each marked table of text; a marker missing or out of order fails."""
    for name, body in tables.items():
        begin = MARKER.format(name=name, edge="begin")
        end = MARKER.format(name=name, edge="end")
        if text.count(begin) != 1 or text.count(end) != 1:
            raise MeasurementError(f"{where}: table {name} needs one begin and one end marker")
        if text.index(end) < text.index(begin):
            raise MeasurementError(f"{where}: table {name}'s end marker comes first")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n{body}\n{end}{tail}"
    return text


def signoff_report(config, path, key):
    """(report.json, command) of a block's sign-off: the report when it is fresh, else a new
    `signoff run`, timed in times.json under key."""
    report = core_report(path)
    if report is not None:
        return report, f"signoff run {config}"
    command = f"signoff run {config} -j {JOBS}"
    print(f"== {command}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
    times = ROOT / OUT / TIMES
    recorded = json.loads(times.read_text()) if times.is_file() else {}
    recorded[key] = round(time.monotonic() - start)
    times.write_text(json.dumps(recorded, indent=1) + "\n")
    if result.returncode != 0:
        raise MeasurementError(f"{command} exited {result.returncode}:\n{result.stdout[-2000:]}")
    report = core_report(path)
    if report is None:
        raise MeasurementError(f"{path}: missing or stale after {command}")
    return report, command


def build(run_benches=True):
    available = benches_of(CONFIG)
    plan = runs(available)
    if run_benches:
        (ROOT / OUT / TIMES).unlink(missing_ok=True)
        for run in plan.values():
            execute(run)
    report, shown_core = signoff_report(CORE_CONFIG, CORE_REPORT, "core")
    pad_report, shown_pad = signoff_report(PAD_CONFIG, PAD_REPORT, "pad")

    limits = load_limits(ROOT / LIMITS)
    limits.update(load_limits(ROOT / SIGNOFF_CONFIG))
    long_limit = load_limits(ROOT / CONFIG)["ip1db_long"]
    corners, mismatch, long = plan["corners"], plan["mismatch"], plan["long"]
    iref, budget, hot = plan["iref"], plan["budget"], plan["hot"]
    esd_run, padcap = plan["esd"], plan["padcap"]

    # plots
    touchstone = {corner: sparams.read(corners.bench_dir("sparams", corner) / "lna.s2p") for corner in CORNERS}
    plot_sparam(touchstone, (1, 0), "S21", limits["s21"]["min"], ROOT / PLOTS / "datasheet_s21.png")
    plot_sparam(touchstone, (0, 0), "S11", limits["s11"]["max"], ROOT / PLOTS / "datasheet_s11.png")
    plot_sparam(touchstone, (1, 1), "S22", limits["s22"]["max"], ROOT / PLOTS / "datasheet_s22.png")
    nf_curves = {}
    for corner in CORNERS:
        freq, density = noise.read_density(corners.bench_dir("noise", corner) / "inoise.txt")
        nf_curves[corner] = (freq, noise.nf_db(density))
    plot_nf(nf_curves, limits["nf"]["max"], ROOT / PLOTS / "datasheet_nf.png")
    sweeps = {corner: long_sweep(long.bench_dir("p1db_long", corner)) for corner in LONG_CORNERS}
    plot_compression(sweeps, ROOT / PLOTS / "datasheet_p1db.png")
    iref_table, iref_curves = iref_text(iref, corners)
    plot_iref(iref_curves, ROOT / PLOTS / "datasheet_iref.png")
    plot_wake(corners.bench_dir("powerdown", WAKE_CORNER), ROOT / PLOTS / "datasheet_wake.png")

    tables = {
        "electrical": electrical_text(corners, mismatch, limits, available, esd_run),
        "budget": budget_text(budget),
        "coils": coils_text(),
        "p1db": p1db_text(long, sweeps, long_limit),
        "iip3": iip3_text(corners, available),
        "stability": stability_text(corners),
        "zin": zin_text(corners, touchstone),
        "powerdown": powerdown_text(corners, hot),
        "iref": iref_table,
        "esd": esd_text(esd_run, limits),
        "pad": pad_text(padcap),
        "layout": layout_text(report, shown_core),
        "pad_layout": pad_layout_text(pad_report, shown_pad),
        "currents": currents_text(corners),
        "model": model_text(corners, available),
        "model_sets": model_sets_text(corners, plan["model_sets"], limits),
        "pending": pending_text(),
    }
    tables["runs"] = runs_text(list(plan.values()), [(shown_core, "core"), (shown_pad, "pad")])
    path = ROOT / DOC
    text = fill(path.read_text(), tables)
    path.write_text(text)
    readme = ROOT / README
    readme.write_text(fill(readme.read_text(), {"results": tables["electrical"]}, README))
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true",
                        help="draw and write from the runs already in build/datasheet")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        build(run_benches=not args.no_run)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet written in {time.monotonic() - start:.0f} s: {DOC}, {PLOTS}/datasheet_*.png and "
          f"the results table of {README}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
