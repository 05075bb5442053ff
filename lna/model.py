# ----------------------------------------------------------------------------
# model.py  behavioural model fitted to the extracted amplifier
# ----------------------------------------------------------------------------
"""Command bench of the Verilog-A model (model/lna.va): fits it to the
extracted amplifier at one corner, runs it in the same benches, and prints
its S21, noise figure and IIP3 beside the transistors'."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import noise, p1db, twotone
from lna.data import MeasurementError, read_wrdata
from lna.rf import F0_HZ, R0_OHM
from lna.tone import tone_amplitude

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODEL_SOURCE = ROOT / "model" / "lna.va"

# ac and noise sweep, the noise bench's
SWEEP_POINTS = noise.SWEEP_POINTS
SWEEP_START_HZ = noise.SWEEP_START_HZ
SWEEP_STOP_HZ = noise.SWEEP_STOP_HZ

# stepped transient for the cubic term
STEP_LEVELS_DBM = (-30.0, -26.0, -22.0, -18.0)
STEP_HOLD_S = 6e-9
STEP_CYCLES = 21
STEP_S = 4e-12

# pins of the amplifier that the model drives; every other pin gets a DC path
# to vss, since the bench's supply and reference current drive them
SIGNAL_PINS = ("rfin", "rfout", "vss")
TIE_OHM = 1e3

CORE_INCLUDE = re.compile(r"^\s*\.include\s+lna_core\.sp\s*$", re.IGNORECASE | re.MULTILINE)
COILS_INCLUDE = re.compile(r"^(\s*\.include\s+)(coils\.sp)\s*$", re.IGNORECASE | re.MULTILINE)

# instance parameters of model/lna.va, in its order
PARAMETERS = ("rin", "lin", "cin", "gm", "g3", "cs", "rt", "ct", "lt", "en2")

# output fit: span of the series C searched, and the largest miss over the band
SERIES_C_SPAN_F = (10e-15, 100e-12)
OUTPUT_FIT_TOLERANCE = 0.02


# ---- fits ---------------------------------------------------------------------

def value_and_slope(freq, values, f0=F0_HZ):
    """Value and derivative in omega at f0 from a quadratic through the sweep."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.size < 3 or freq.shape != values.shape:
        raise MeasurementError("a fit needs three or more frequencies with one value each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("a fitted value is not finite")
    if not freq.min() <= f0 <= freq.max():
        raise MeasurementError(f"{f0 / 1e9:g} GHz lies outside the sweep")
    omega0 = 2 * np.pi * f0
    x = 2 * np.pi * freq / omega0 - 1
    c2, c1, c0 = np.polyfit(x, values, 2)
    return float(c0), float(c1 / omega0)


def series_rlc(freq, z, f0=F0_HZ):
    """R, L and C in series that give z and its reactance slope at f0.

    X = w L - 1 / (w C), so w0 X' + X0 = 2 w0 L and w0 X' - X0 = 2 / (w0 C)."""
    z = np.asarray(z, dtype=complex)
    r, _ = value_and_slope(freq, z.real, f0)
    x0, slope = value_and_slope(freq, z.imag, f0)
    omega0 = 2 * np.pi * f0
    inductive, capacitive = omega0 * slope + x0, omega0 * slope - x0
    if r <= 0 or inductive <= 0 or capacitive <= 0:
        raise MeasurementError(f"the input impedance ({r:.4g} {x0:+.4g}j ohm) is no series R, L, C at "
                               f"{f0 / 1e9:g} GHz")
    return {"r": r, "l": inductive / (2 * omega0), "c": 2 / (omega0 * capacitive)}


def tank_admittance(freq, z, c_series):
    """Admittance left of z once a series C is taken off."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / (np.asarray(z, dtype=complex) - 1 / (1j * omega * c_series))


def parallel_fit(freq, y):
    """G, C and 1/L of the parallel R, C, L nearest y over the sweep, by least squares.

    The susceptance is w C - 1 / (w L), linear in C and 1/L."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    g = float(np.mean(y.real))
    omega0 = np.mean(omega)
    (c_scaled, inverse_l_scaled), *_ = np.linalg.lstsq(np.column_stack([omega / omega0, -omega0 / omega]),
                                                       y.imag, rcond=None)
    c, inverse_l = c_scaled / omega0, inverse_l_scaled * omega0
    fitted = g + 1j * (omega * c - inverse_l / omega)
    return g, float(c), float(inverse_l), fitted


def output_network(freq, z):
    """Series C into a tank of R, C and L in parallel, nearest z over the sweep.

    For each series C the tank follows by linear least squares; the series C is
    searched on a log grid, then refined. Fails when the best fit misses a point
    by more than OUTPUT_FIT_TOLERANCE or holds a value that is not positive."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size < 5 or freq.shape != z.shape or not np.all(np.isfinite(z)):
        raise MeasurementError("the output fit needs five or more finite impedances")
    omega = 2 * np.pi * freq

    def miss(log_c):
        c_series = np.exp(log_c)
        g, c, inverse_l, fitted = parallel_fit(freq, tank_admittance(freq, z, c_series))
        model_z = 1 / (1j * omega * c_series) + 1 / fitted
        return float(np.max(np.abs(model_z - z) / np.abs(z)))

    grid = np.linspace(np.log(SERIES_C_SPAN_F[0]), np.log(SERIES_C_SPAN_F[1]), 400)
    misses = [miss(x) for x in grid]
    best = int(np.argmin(misses))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if miss(left) < miss(right):
            high = right
        else:
            low = left
    log_c = (low + high) / 2
    worst = miss(log_c)
    c_series = float(np.exp(log_c))
    g, c, inverse_l, _ = parallel_fit(freq, tank_admittance(freq, z, c_series))
    if worst > OUTPUT_FIT_TOLERANCE or g <= 0 or c <= 0 or inverse_l <= 0:
        raise MeasurementError(f"the output impedance is no series C into a parallel R, C, L "
                               f"(best miss {worst:.3g}, G {g:.3g} S, C {c:.3g} F, 1/L {inverse_l:.3g} 1/H)")
    return {"cs": c_series, "r": 1 / g, "c": c, "l": 1 / inverse_l, "miss": worst}


def series_impedance(freq, entry):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return entry["r"] + 1j * omega * entry["l"] + 1 / (1j * omega * entry["c"])


def output_share(freq, parameters):
    """Part of the current into the tank that leaves by the series C into a short."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series = 1j * omega * parameters["cs"]
    tank = 1 / parameters["rt"] + 1j * omega * parameters["ct"] + 1 / (1j * omega * parameters["lt"])
    return series / (tank + series)


def output_impedance(freq, parameters):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    tank = 1 / parameters["rt"] + 1j * omega * parameters["ct"] + 1 / (1j * omega * parameters["lt"])
    return 1 / (1j * omega * parameters["cs"]) + 1 / tank


def at_f0(freq, values, f0=F0_HZ):
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - f0)))
    if abs(freq[index] - f0) > 1.0:
        raise MeasurementError(f"no sweep point at {f0 / 1e9:g} GHz")
    return np.asarray(values)[index]


def transconductance(i_out, i_in, c, share=1.0, f0=F0_HZ):
    """Short-circuit output current over the voltage that i_in puts on c.

    The model's gate voltage is the input loop current through its C, so the
    transistors' transconductance is referred to the same voltage. share is
    the part of the tank's current that reaches the shorted output."""
    i_out, i_in, share = complex(i_out), complex(i_in), complex(share)
    if not all(np.isfinite(x) for x in (i_out, i_in, share)) or abs(i_in) == 0 or abs(share) == 0 or c <= 0:
        raise MeasurementError("the input current or the output share is zero, or a current is not finite")
    return abs(i_out) * 2 * np.pi * f0 * c / (abs(i_in) * abs(share))


def gate_transfer(r, l, c, f_hz=F0_HZ, r_source=R0_OHM):
    """Gate voltage over the source EMF of the series R, L, C input."""
    omega = 2 * np.pi * np.asarray(f_hz, dtype=float)
    z = r + 1j * omega * l + 1 / (1j * omega * c)
    return 1 / (1j * omega * c * (r_source + z))


def cubic_ratio(gate_amplitudes, out_amplitudes):
    """g3 / gm from the fundamental's compression against the gate amplitude.

    The fundamental of gm v + g3 v^3 at amplitude A is gm A (1 + 3/4 g3/gm A^2);
    a term in A^4 takes up the fifth order, so that g3 is the small-signal one."""
    a = np.asarray(gate_amplitudes, dtype=float)
    out = np.asarray(out_amplitudes, dtype=float)
    if a.size < 4 or a.shape != out.shape:
        raise MeasurementError("the cubic term needs four or more levels with an output each")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(out))) or np.any(a <= 0) or np.any(out <= 0):
        raise MeasurementError("a level or an output amplitude is not positive")
    if np.any(np.diff(a) <= 0):
        raise MeasurementError("levels must rise")
    c4, c2, c0 = np.polyfit(a ** 2, out / a, 2)
    return float(4 / 3 * c2 / c0)


def iip3_dbm(gm, g3, transfer, r_source=R0_OHM):
    """IIP3 of gm v + g3 v^3 behind a gate transfer v / EMF, as available power a tone."""
    if g3 == 0 or gm == 0:
        raise MeasurementError("no cubic term or no transconductance")
    gate = np.sqrt(4 / 3 * abs(gm / g3))
    emf = gate / abs(transfer)
    return float(10 * np.log10(emf ** 2 / (8 * r_source) / 1e-3))


def band_error_db(reference, other):
    """Largest difference in dB between two transfers over the sweep."""
    reference, other = np.asarray(reference, dtype=complex), np.asarray(other, dtype=complex)
    if reference.shape != other.shape or np.any(reference == 0) or np.any(other == 0):
        raise MeasurementError("transfers of unequal sweeps, or a zero transfer")
    return float(np.max(np.abs(20 * np.log10(np.abs(other) / np.abs(reference)))))


def input_noise(density_v2_hz):
    """Series noise voltage of the model: the input-referred density itself.

    In series with a noiseless source it is referred to the source unchanged."""
    density = float(density_v2_hz)
    if not np.isfinite(density) or density < 0:
        raise MeasurementError("input-referred noise density is negative or not finite")
    return density


# ---- decks ---------------------------------------------------------------------

def amplifier_copy(text, coils):
    """netlist/lna.sp without its core include, its coils included from coils."""
    if len(CORE_INCLUDE.findall(text)) != 1 or len(COILS_INCLUDE.findall(text)) != 1:
        raise MeasurementError("the amplifier's netlist has no single core include and coils include")
    text = CORE_INCLUDE.sub("", text)
    return COILS_INCLUDE.sub(lambda match: match.group(1) + str(coils), text)


def subckt_pins(text, name="lna"):
    """Pins of a subcircuit, as its .subckt line names them."""
    lines = re.findall(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if len(lines) != 1:
        raise MeasurementError(f"no single .subckt {name}")
    pins = [pin for pin in lines[0].split() if "=" not in pin]
    missing = [pin for pin in SIGNAL_PINS if pin not in pins]
    if missing:
        raise MeasurementError(f".subckt {name} has no pin {', '.join(missing)}")
    return pins


def model_wrapper(pins, parameters=None):
    """The subcircuit lna around the model, with the pins of the amplifier.

    Without parameters it holds the ties alone: the bench around an empty amplifier."""
    lines = [".subckt lna " + " ".join(pins)]
    for pin in pins:
        if pin not in SIGNAL_PINS:
            lines.append(f"rtie_{pin} {pin} vss {TIE_OHM:g} noisy=0")
    if parameters is not None:
        values = " ".join(f"{name}={parameters[name]:.10g}" for name in PARAMETERS)
        lines.append(f"nmodel rfin rfout vss lna_va {values}")
    lines.append(".ends lna")
    if parameters is not None:
        lines.append(".model lna_va lna")
    return "\n".join(lines) + "\n"


def ac_deck(includes, noise_run=True):
    """Input, short-circuit and output runs, then .noise, over the band."""
    sweep = f"lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}"
    head = "".join(f".include {path}\n" for path in includes)
    noise_lines = f"""
alter @vsig[acmag] = 1
alter @iout[acmag] = 0
noise v(rfout) vsig {sweep}
setplot previous
wrdata inoise.txt inoise_spectrum""" if noise_run else ""
    return f"""* ac.sp  input, transfer and output of the amplifier, and its noise
{head}
vsig src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout sink 50 noisy=0
vload sink 0 dc 0
iout 0 rfout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac {sweep}
let vin_re = real(v(rfin))
let vin_im = imag(v(rfin))
let vout_re = real(v(rfout))
let vout_im = imag(v(rfout))
wrdata loaded.txt vin_re vin_im vout_re vout_im

alter rload = 1e-3
ac {sweep}
let vin_re = real(v(rfin))
let vin_im = imag(v(rfin))
let isc_re = real(i(vload))
let isc_im = imag(i(vload))
wrdata shorted.txt vin_re vin_im isc_re isc_im

alter rload = 50
alter @vsig[acmag] = 0
alter @iout[acmag] = 1
ac {sweep}
let vout_re = real(v(rfout))
let vout_im = imag(v(rfout))
wrdata output.txt vout_re vout_im
{noise_lines}
.endc
.end
"""


def steps_deck(includes):
    """Stepped levels at 5.25 GHz, as the compression bench drives them."""
    head = "".join(f".include {path}\n" for path in includes)
    points = []
    for k, level in enumerate(STEP_LEVELS_DBM):
        start = 0.0 if k == 0 else k * STEP_HOLD_S + 0.1e-9
        points += [f"{start:.4g} {{emf({level:g})}}", f"{(k + 1) * STEP_HOLD_S:.4g} {{emf({level:g})}}"]
    stop = len(STEP_LEVELS_DBM) * STEP_HOLD_S
    return f"""* steps.sp  stepped levels at 5.25 GHz for the cubic term
{head}
.func emf(p) {{sqrt(8*50*1e-3*pow(10, p/10))}}
vamp amp 0 pwl({" ".join(points)})
bsig src 0 v = v(amp) * sin(2 * pi * {F0_HZ:g} * time)
rsrc src rfin 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)
tran {STEP_S:g} {stop:g} 0 {STEP_S:g}
wrdata steps.txt v(rfout)
.endc
.end
"""


def tone_deck(includes, bench_text, benches=ROOT / "benches"):
    """benches/twotone.sp with the given includes in the amplifier's place, its own from `benches`."""
    lines = bench_text.splitlines()
    amplifier = [k for k, line in enumerate(lines) if line.strip() == ".include ../netlist/lna.sp"]
    if len(amplifier) != 1:
        raise MeasurementError("the two-tone bench has no single include of the amplifier")
    deck = []
    for k, line in enumerate(lines):
        if k == amplifier[0]:
            deck += [f".include {path}" for path in includes]
        elif line.strip().startswith(".include "):
            deck.append(f".include {Path(benches) / line.split()[1]}")
        else:
            deck.append(line)
    return "\n".join(deck) + "\n"


# ---- reading -------------------------------------------------------------------

def sweep():
    return np.linspace(SWEEP_START_HZ, SWEEP_STOP_HZ, SWEEP_POINTS)


def read_complex(path, pairs):
    """Complex columns of a file written by the ac deck, on its sweep."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: missing")
    names = [name for pair in pairs for name in (pair + "_re", pair + "_im")]
    freq, columns = read_wrdata(path, names)
    if freq.shape != sweep().shape or not np.allclose(freq, sweep(), rtol=1e-9, atol=1.0):
        raise MeasurementError(f"{path}: frequencies are not the sweep of {SWEEP_POINTS} points")
    return freq, [columns[:, 2 * k] + 1j * columns[:, 2 * k + 1] for k in range(len(pairs))]


def read_ac(folder):
    """Input admittance, S21, short-circuit current over input current, output admittance."""
    folder = Path(folder)
    freq, (v_in, v_out) = read_complex(folder / "loaded.txt", ["vin", "vout"])
    _, (v_short, i_short) = read_complex(folder / "shorted.txt", ["vin", "isc"])
    _, (z_out,) = read_complex(folder / "output.txt", ["vout"])
    if np.any(v_in == 0) or np.any(z_out == 0) or np.any(v_short == 0):
        raise MeasurementError(f"{folder}: a node voltage is zero")
    # the source is 1 V behind 50 ohm
    return {
        "freq": freq,
        "y_in": (1 - v_in) / R0_OHM / v_in,
        "s21": 2 * v_out,
        "i_in_short": (1 - v_short) / R0_OHM,
        "v_in_short": v_short,
        "i_short": i_short,
        "y_out": 1 / z_out,
    }


def read_steps(path):
    """Output amplitude at each level of the stepped transient."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: missing")
    time, columns = read_wrdata(path, ["v(rfout)"])
    windows = p1db.level_windows(np.array(STEP_LEVELS_DBM), STEP_HOLD_S, STEP_CYCLES, F0_HZ)
    return np.array([tone_amplitude(time, columns[:, 0], start, stop, STEP_S) for start, stop in windows])


# ---- fit -------------------------------------------------------------------------

def fit(transistors, bench, step_outputs, density_f0):
    """Model parameters from the transistors' ac runs and those of the empty bench.

    The input impedance and the transconductance come from the run with the
    output shorted, and the output admittance from the run with the source's
    50 ohm at the input. The model is unilateral, and split this way it still
    gives the transistors' transfer into any load from that source: the reverse
    coupling is held in the output admittance. The empty bench's admittances
    (the load beside the output, anything beside the input) are taken off, so
    that the model placed in the bench sees them once."""
    freq = transistors["freq"]
    i_in = transistors["i_in_short"] - bench["y_in"] * transistors["v_in_short"]
    if np.any(i_in == 0):
        raise MeasurementError("the input current is zero")
    z_in = transistors["v_in_short"] / i_in
    entry = series_rlc(freq, z_in)
    y_out = transistors["y_out"] - bench["y_out"]
    if np.any(y_out == 0):
        raise MeasurementError("the output admittance is zero")
    exit_ = output_network(freq, 1 / y_out)
    network = {"cs": exit_["cs"], "rt": exit_["r"], "ct": exit_["c"], "lt": exit_["l"]}
    share = output_share(F0_HZ, network)
    gm = transconductance(at_f0(freq, transistors["i_short"]), at_f0(freq, i_in), entry["c"], share)
    transfer = abs(gate_transfer(entry["r"], entry["l"], entry["c"]))
    gates = transfer * p1db.source_amplitude(np.array(STEP_LEVELS_DBM))
    g3 = cubic_ratio(gates, step_outputs) * gm
    return {
        "rin": entry["r"], "lin": entry["l"], "cin": entry["c"],
        "gm": gm, "g3": g3,
        "cs": exit_["cs"], "rt": exit_["r"], "ct": exit_["c"], "lt": exit_["l"],
        "en2": input_noise(density_f0),
        "zin_miss": float(np.max(np.abs(series_impedance(freq, entry) - z_in) / np.abs(z_in))),
        "zout_miss": exit_["miss"],
    }


# ---- runs ------------------------------------------------------------------------

def run_ngspice(folder, deck, outputs, timeout):
    """One ngspice run in folder; fails on a non-zero exit, an error line or a missing output."""
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")
    environment = dict(os.environ, PDK=KIT)
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck}: ngspice ran longer than {timeout} s") from None
    log.write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "simulation interrupted" in line.lower() or "timestep too small" in line.lower()]
    if run.returncode != 0 or errors:
        raise MeasurementError(f"{folder / deck}: ngspice failed (exit {run.returncode}): "
                               + "; ".join(errors[:3]) + f" (log {log})")
    missing = [name for name in outputs if not (folder / name).exists()]
    if missing:
        raise MeasurementError(f"{folder / deck}: no {', '.join(missing)} (log {log})")


def spiceinit(folder, osdi=None):
    """The kit's .spiceinit, one thread, and the compiled model where given."""
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.exists():
        raise MeasurementError(f"no {kit_init}")
    text = kit_init.read_text() + "\nset num_threads=1\n"
    if osdi is not None:
        text += f"osdi {osdi}\n"
    (Path(folder) / ".spiceinit").write_text(text)


def compile_model(folder):
    target = Path(folder) / "lna.osdi"
    target.unlink(missing_ok=True)
    run = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                         capture_output=True, text=True, timeout=120)
    (Path(folder) / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.exists():
        raise MeasurementError(f"openvaf failed on {MODEL_SOURCE}: {run.stderr.strip()[:300]}")
    return target


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).exists():
        raise MeasurementError(f"${name} is not set or names no file")
    return Path(value)


def measure(work, tone=True):
    """All runs of one corner in work; returns the figures."""
    work = Path(work)
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    amplifier_text = amplifier_copy((ROOT / "netlist" / "lna.sp").read_text(), ROOT / "netlist" / "coils.sp")
    pins = subckt_pins(amplifier_text)
    benches = [ROOT / "benches" / "power.inc", ROOT / "benches" / "dut.inc"]

    extracted, behavioural, empty = work / "extracted", work / "model", work / "bench"
    for folder in (extracted, behavioural, empty):
        folder.mkdir(parents=True, exist_ok=True)
    (extracted / "lna.sp").write_text(amplifier_text)
    spiceinit(extracted)
    osdi = compile_model(behavioural)
    spiceinit(behavioural, osdi.name)
    spiceinit(empty)

    # empty bench
    (empty / "lna.sp").write_text(model_wrapper(pins))
    (empty / "ac.sp").write_text(ac_deck([header, empty / "lna.sp"] + benches, noise_run=False))
    ac_files = ["loaded.txt", "shorted.txt", "output.txt"]
    run_ngspice(empty, "ac.sp", ac_files, 300)
    bench = read_ac(empty)

    # transistors
    includes = [header, netlist, extracted / "lna.sp"] + benches
    (extracted / "ac.sp").write_text(ac_deck(includes))
    run_ngspice(extracted, "ac.sp", ac_files + ["inoise.txt"], 900)
    transistors = read_ac(extracted)
    freq, density = noise.read_density(extracted / "inoise.txt")
    (extracted / "steps.sp").write_text(steps_deck(includes))
    run_ngspice(extracted, "steps.sp", ["steps.txt"], 1800)
    step_outputs = read_steps(extracted / "steps.txt")

    parameters = fit(transistors, bench, step_outputs, at_f0(freq, density))

    # the model in the same benches
    (behavioural / "lna.sp").write_text(model_wrapper(pins, parameters))
    model_includes = [header, behavioural / "lna.sp"]
    (behavioural / "ac.sp").write_text(ac_deck(model_includes + benches))
    run_ngspice(behavioural, "ac.sp", ac_files + ["inoise.txt"], 300)
    model = read_ac(behavioural)
    model_freq, model_density = noise.read_density(behavioural / "inoise.txt")

    s21_extracted = 20 * np.log10(abs(at_f0(freq, transistors["s21"])))
    s21_model = 20 * np.log10(abs(at_f0(freq, model["s21"])))
    nf_extracted = float(noise.nf_db(at_f0(freq, density)))
    nf_model = float(noise.nf_db(at_f0(model_freq, model_density)))
    entry_transfer = gate_transfer(parameters["rin"], parameters["lin"], parameters["cin"])
    result = {
        "rin_ohm": parameters["rin"],
        "lin_nh": parameters["lin"] * 1e9,
        "cin_ff": parameters["cin"] * 1e15,
        "gm_ms": parameters["gm"] * 1e3,
        "g3_ma_v3": parameters["g3"] * 1e3,
        "cs_ff": parameters["cs"] * 1e15,
        "rt_ohm": parameters["rt"],
        "ct_ff": parameters["ct"] * 1e15,
        "lt_nh": parameters["lt"] * 1e9,
        "en_nv_rthz": np.sqrt(parameters["en2"]) * 1e9,
        "zin_fit_miss_pct": 100 * parameters["zin_miss"],
        "zout_fit_miss_pct": 100 * parameters["zout_miss"],
        "s21_extracted_db": s21_extracted,
        "s21_db": s21_model,
        "s21_err_db": abs(s21_model - s21_extracted),
        "s21_band_err_db": band_error_db(transistors["s21"], model["s21"]),
        "nf_extracted_db": nf_extracted,
        "nf_db": nf_model,
        "nf_err_db": abs(nf_model - nf_extracted),
        "iip3_fit_dbm": iip3_dbm(parameters["gm"], parameters["g3"], entry_transfer),
    }
    if tone:
        bench_text = (ROOT / "benches" / "twotone.sp").read_text()
        (behavioural / "twotone.sp").write_text(tone_deck(model_includes, bench_text))
        run_ngspice(behavioural, "twotone.sp", ["twotone.txt"], 600)
        tones = twotone.measure(behavioural / "twotone.txt")
        result["iip3_dbm"] = tones["iip3_dbm"]
        result["im3_dbc"] = tones["im3_dbc"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--no-tone", action="store_true", help="leave out the model's two-tone run")
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("error: no run folder ($SIGNOFF_DIR or --work)", file=sys.stderr)
        return 2
    try:
        result = measure(work, tone=not args.no_tone)
    except (MeasurementError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
