# ----------------------------------------------------------------------------
# test_noise.py  noise figure against known answers
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from benchfiles import CASES, ROOT, figures_printed, inline, write_wrdata
from lna import noise
from lna.data import MeasurementError

BOLTZMANN = 1.380649e-23
KT0_50 = 4 * BOLTZMANN * 290.0 * 50.0
SWEEP = np.linspace(5.15e9, 5.35e9, 21)
INCLUDE_LINE = ".include ../netlist/lna.sp"


def density_for(factor):
    """Input-referred density in V^2/Hz for a noise factor."""
    return KT0_50 * (np.asarray(factor, dtype=float) - 1)


def write_spectrum(path, frequency, spectrum):
    return write_wrdata(path, ["frequency", "inoise_spectrum"], frequency, [spectrum])


# known noise figures
@pytest.mark.parametrize("factor, expected_db", [
    (1.0, 0.0),
    (2.0, 3.010300),
    (4.0, 6.020600),
    (10.0, 10.0),
    (10 ** 0.6, 6.0),
])
def test_nf_of_known_density(factor, expected_db):
    assert noise.nf_db(density_for(factor)) == pytest.approx(expected_db, abs=1e-5)


# density doubled reads apart
def test_doubled_density_is_distinct():
    right = noise.nf_db(density_for(4.0))
    doubled = noise.nf_db(2 * density_for(4.0))
    # F = 7 against F = 4
    assert doubled - right == pytest.approx(10 * math.log10(7 / 4), abs=1e-6)


# noise factor by hand
def test_noise_factor_of_known_density():
    assert noise.noise_factor(3 * KT0_50) == pytest.approx(4.0, rel=1e-12)
    assert noise.noise_factor(3 * KT0_50 * 2, r_source=100.0) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("density", [-1e-20, float("nan"), float("inf"), float("-inf")])
def test_bad_density_fails(density):
    with pytest.raises(MeasurementError):
        noise.nf_db(density)
    with pytest.raises(MeasurementError):
        noise.nf_db(np.array([KT0_50, density]))


# bench sweep
def test_sweep_matches_bench():
    text = (ROOT / "benches" / "noise.sp").read_text()
    match = re.search(r"^noise\s+v\(rfout\)\s+vsig\s+lin\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    assert match, "noise line of benches/noise.sp"
    points, start, stop = int(match.group(1)), float(match.group(2)), float(match.group(3))
    assert (points, start, stop) == (noise.SWEEP_POINTS, noise.SWEEP_START_HZ, noise.SWEEP_STOP_HZ)


# worst over the band, both orders
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_figures_pick_highest(order):
    factor = np.linspace(2.0, 4.0, 21)
    if order == "falling":
        factor = factor[::-1]
    result = noise.figures(SWEEP, density_for(factor))
    assert result["nf_max_db"] == pytest.approx(6.020600, abs=1e-5)
    assert result["nf_f0_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-5)


# worst inside the band
def test_figures_pick_highest_in_middle():
    factor = np.full(21, 2.0)
    factor[7] = 5.0
    result = noise.figures(SWEEP, density_for(factor))
    assert result["nf_max_db"] == pytest.approx(10 * math.log10(5.0), abs=1e-5)
    assert result["nf_f0_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-5)


# file reads as V/sqrt(Hz)
def test_read_density_squares_spectrum(tmp_path):
    spectrum = np.sqrt(density_for(np.linspace(1.5, 2.5, 21)))
    path = write_spectrum(tmp_path / "inoise.txt", SWEEP, spectrum)
    frequency, density = noise.read_density(path)
    assert np.allclose(frequency, SWEEP, rtol=1e-12)
    assert np.allclose(density, spectrum ** 2, rtol=1e-9)
    assert noise.figures(frequency, density)["nf_max_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-6)


# main prints the figures
def test_main_prints_figures(tmp_path, capsys):
    path = write_spectrum(tmp_path / "inoise.txt", SWEEP, np.sqrt(np.full(21, density_for(4.0))))
    assert noise.main([str(path)]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["nf_max_db"] == pytest.approx(6.0206, abs=1e-4)
    assert printed["nf_f0_db"] == pytest.approx(6.0206, abs=1e-4)


# missing file
def test_main_missing_file_fails(tmp_path):
    assert noise.main([str(tmp_path / "absent.txt")]) != 0


# truncated at a row boundary
def test_fewer_frequencies_fail(tmp_path):
    path = write_spectrum(tmp_path / "inoise.txt", SWEEP[:20], np.full(20, 1e-9))
    with pytest.raises(MeasurementError):
        noise.read_density(path)
    assert noise.main([str(path)]) != 0


# truncated inside a row
def test_cut_row_fails(tmp_path):
    path = write_spectrum(tmp_path / "inoise.txt", SWEEP, np.full(21, 1e-9))
    text = path.read_text()
    path.write_text(text[:text.rstrip().rfind(" ")])
    with pytest.raises(MeasurementError):
        noise.read_density(path)
    assert noise.main([str(path)]) != 0


# one frequency shifted
def test_shifted_frequency_fails(tmp_path):
    frequency = SWEEP.copy()
    frequency[5] += 1e6
    path = write_spectrum(tmp_path / "inoise.txt", frequency, np.full(21, 1e-9))
    with pytest.raises(MeasurementError):
        noise.read_density(path)


# garbled field
def test_garbled_field_fails(tmp_path):
    path = write_spectrum(tmp_path / "inoise.txt", SWEEP, np.full(21, 1e-9))
    lines = path.read_text().splitlines()
    assert "e-09" in lines[4]
    lines[4] = lines[4].replace("e-09", "e-O9")
    path.write_text("\n".join(lines) + "\n")
    assert noise.main([str(path)]) != 0


# wrong column name
def test_wrong_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "inoise.txt", ["frequency", "onoise_spectrum"], SWEEP, [np.full(21, 1e-9)])
    assert noise.main([str(path)]) != 0


# negative spectrum in the file
def test_negative_spectrum_fails(tmp_path):
    spectrum = np.full(21, 1e-9)
    spectrum[3] = -1e-9
    path = write_spectrum(tmp_path / "inoise.txt", SWEEP, spectrum)
    with pytest.raises(MeasurementError):
        noise.read_density(path)


def pad_deck(celsius, case="pad_6db.sp"):
    """benches/noise.sp with a pad in the amplifier's place and the bench's own includes inlined."""
    bench = (ROOT / "benches" / "noise.sp").read_text()
    lines = bench.splitlines()
    assert lines.count(INCLUDE_LINE) == 1, "benches/noise.sp includes the amplifier once"
    pad = (CASES / case).read_text()
    deck = []
    for line in lines:
        if line == INCLUDE_LINE:
            deck.append(pad.rstrip("\n") + f"\n.temp {celsius}")
        elif line.startswith(".include "):
            deck.append(inline(ROOT / "benches" / line.split()[1]))
        else:
            deck.append(line)
    return "\n".join(deck) + "\n"


def run_pad(tmp_path, celsius, case="pad_6db.sp"):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "noise.sp").write_text(pad_deck(celsius, case))
    run = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "inoise.txt").exists(), run.stdout + run.stderr
    return noise.figures(*noise.read_density(tmp_path / "inoise.txt"))


# pad at 290 K
def test_pad_at_290_kelvin(tmp_path):
    result = run_pad(tmp_path, 16.85)
    # F = L = 10^0.6
    assert result["nf_max_db"] == pytest.approx(6.00, abs=0.005)
    assert result["nf_f0_db"] == pytest.approx(6.00, abs=0.005)


# pad at 85 C
def test_pad_at_85_celsius(tmp_path):
    result = run_pad(tmp_path, 85)
    # F = 1 + (L - 1) 358.15 / 290
    expected = 10 * math.log10(1 + (10 ** 0.6 - 1) * 358.15 / 290.0)
    assert expected == pytest.approx(6.704, abs=0.001)
    assert result["nf_max_db"] == pytest.approx(expected, abs=0.005)
    assert result["nf_f0_db"] == pytest.approx(expected, abs=0.005)


# quarter-power pad at 290 K and 85 C
@pytest.mark.parametrize("celsius, expected", [(16.85, 6.021), (85, 6.726)])
def test_quarter_power_pad(tmp_path, celsius, expected):
    result = run_pad(tmp_path, celsius, "pad_quarter_power.sp")
    # F = 1 + 3 T / 290 K
    assert 10 * math.log10(1 + 3 * (celsius + 273.15) / 290.0) == pytest.approx(expected, abs=0.001)
    assert result["nf_max_db"] == pytest.approx(expected, abs=0.005)


# pad through main
def test_pad_through_main(tmp_path, capsys):
    run_pad(tmp_path, 16.85)
    assert noise.main([str(tmp_path / "inoise.txt")]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["nf_max_db"] == pytest.approx(6.00, abs=0.02)
