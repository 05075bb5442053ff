# ----------------------------------------------------------------------------
# test_sparams.py  Touchstone figures against known two-ports
# ----------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from benchfiles import ROOT, figures_printed
from lna import sparams
from lna.data import MeasurementError

STEP_HZ = 10e6
LOW_EDGE = 505
CENTRE = 515
HIGH_EDGE = 525


def index_of(frequency_hz):
    return int(round((frequency_hz - sparams.SWEEP_START_HZ) / STEP_HZ))


def two_port(s11, s21, s12, s22, points=sparams.SWEEP_POINTS):
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def write_touchstone(path, frequency, s, option="# Hz S RI R 50"):
    lines = ["! two-port written by the tests", option,
             "! freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for frequency_hz, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        fields = [f"{frequency_hz:.10e}"] + [f"{part: .15e}" for value in values for part in (value.real, value.imag)]
        lines.append("  ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def amplifier(worst_edge, least_k_ghz):
    """A two-port whose worst band values sit on one edge and whose least K is at a known point."""
    points = sparams.SWEEP_POINTS
    # out of band, K = 3.761
    s11 = np.full(points, 0.6 + 0j)
    s21 = np.full(points, 1.0 + 0j)
    s12 = np.full(points, 0.05 + 0j)
    s22 = np.full(points, 0.6 + 0j)
    band = np.arange(LOW_EDGE, HIGH_EDGE + 1)
    # |S21| 8 at the worst edge to 10 at the other
    ramp = np.linspace(8.0, 10.0, band.size)
    if worst_edge == "high":
        ramp = ramp[::-1]
    edge = LOW_EDGE if worst_edge == "low" else HIGH_EDGE
    s21[band] = ramp * np.exp(-2.0j)
    s11[band] = 0.2 * np.exp(1.0j)
    s12[band] = 0.01 * np.exp(0.5j)
    s22[band] = 0.25 * np.exp(-0.7j)
    s11[edge] = 0.3 * np.exp(1.0j)
    s12[edge] = 0.02 * np.exp(0.5j)
    s22[edge] = 0.4 * np.exp(-0.7j)
    # matched pads: K = 2.125 and K = 3.205
    for ghz, through in ((least_k_ghz, 0.5), ({3.0: 12.34, 12.34: 3.0}[least_k_ghz], 0.4)):
        index = index_of(ghz * 1e9)
        s11[index], s21[index], s12[index], s22[index] = 0, through, through, 0
    return two_port(s11, s21, s12, s22)


# bench sweep
def test_sweep_matches_bench():
    text = (ROOT / "benches" / "sparams.sp").read_text()
    match = re.search(r"^sp\s+lin\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    assert match, "sp line of benches/sparams.sp"
    assert int(match.group(1)) == sparams.SWEEP_POINTS
    assert float(match.group(2)) == sparams.SWEEP_START_HZ
    assert float(match.group(3)) == sparams.SWEEP_STOP_HZ
    frequency = sparams.sweep()
    assert frequency[1] - frequency[0] == pytest.approx(STEP_HZ)
    assert frequency[LOW_EDGE] == pytest.approx(5.15e9, abs=1.0)
    assert frequency[CENTRE] == pytest.approx(5.25e9, abs=1.0)
    assert frequency[HIGH_EDGE] == pytest.approx(5.35e9, abs=1.0)


# Rollett K by hand
@pytest.mark.parametrize("s11, s21, s12, s22, expected", [
    # delta = -0.25: (1 + 0.0625) / 0.5
    (0, 0.5, 0.5, 0, 2.125),
    # delta = 0.06 - 0.1: (1 - 0.04 - 0.09 + 0.0016) / 0.2
    (0.2, 10, 0.01, 0.3, 4.358),
    # delta = -0.06 - 0.1: (1 - 0.04 - 0.09 + 0.0256) / 0.2
    (0.2j, 10, 0.01, 0.3j, 4.478),
    # delta = 0.81 - 0.2: (1 - 0.81 - 0.81 + 0.3721) / 0.4
    (0.9, 2, 0.1, 0.9, -0.61975),
])
def test_rollett_k(s11, s21, s12, s22, expected):
    k = sparams.rollett_k(two_port(s11, s21, s12, s22, points=1))
    assert k[0] == pytest.approx(expected, abs=1e-12)


# Edwards-Sinsky mu by hand
@pytest.mark.parametrize("s11, s21, s12, s22, expected", [
    # matched pad: 1 / |S12 S21|
    (0, 0.5, 0.5, 0, 4.0),
    # isolator-like, unilateral: 1 / |S22|
    (0.2, 3.0, 0, 0.25, 4.0),
    (0.6j, 3.0, 0, -0.5, 2.0),
    # |S22| > 1: 1 / (1.2 + 0.02)
    (0, 2.0, 0.01, 1.2, 1 / 1.22),
    # delta = -0.2 + 0.2j, |S22 - delta S11*| = |0.1 + 0.3j|: 0.75 / (0.316228 + 0.2)
    (0.5, 2.0, 0.1, 0.4j, 1.452847),
    # delta = 0.61, |0.9 - 0.549| = 0.351: 0.19 / (0.351 + 0.2)
    (0.9, 2.0, 0.1, 0.9, 0.344828),
])
def test_edwards_sinsky_mu(s11, s21, s12, s22, expected):
    mu = sparams.edwards_sinsky_mu(two_port(s11, s21, s12, s22, points=1))
    assert mu[0] == pytest.approx(expected, abs=1e-6)


# S11 and S22 do not swap in mu
def test_mu_is_the_load_plane():
    # mu' of this two-port is 1 / |S11| = 2.5, mu is 1 / |S22| = 4
    s = two_port(0.4, 3.0, 0, 0.25, points=1)
    assert sparams.edwards_sinsky_mu(s)[0] == pytest.approx(4.0, abs=1e-12)


# unilateral and matched at the output
def test_mu_of_isolator_is_infinite():
    assert sparams.edwards_sinsky_mu(two_port(0.3, 3.0, 0, 0, points=1))[0] == math.inf


# lossless reflection on a unilateral two-port
def test_mu_undefined_fails():
    with pytest.raises(MeasurementError):
        sparams.edwards_sinsky_mu(two_port(1.0, 3.0, 0, 0, points=1))


def flat():
    """S11 1e-6, S21 2, S12 0.01, S22 0.1: mu = 1 / 0.12, K = 24.76, S22 -20 dB."""
    return two_port(1e-6, 2.0, 0.01, 0.1)


def place(s, index, s11, s21, s12, s22):
    s[index] = [[s11, s12], [s21, s22]]
    return s


# stability figures at the sweep's ends, both orders
@pytest.mark.parametrize("order", ["low_last", "low_first"])
def test_stability_worst_of_both_ends(tmp_path, order):
    frequency = sparams.sweep()
    stable, unstable = (0.5, 2.0, 0.1, 0.4j), (0.9, 2.0, 0.1, 0.9)
    first, last = (stable, unstable) if order == "low_last" else (unstable, stable)
    s = place(place(flat(), 0, *first), -1, *last)
    result = sparams.figures(*sparams.read(write_touchstone(tmp_path / "ends.s2p", frequency, s)))
    worst_ghz = 40.0 if order == "low_last" else 0.1
    assert result["mu_min"] == pytest.approx(0.344828, abs=1e-6)
    assert result["mu_min_ghz"] == pytest.approx(worst_ghz, abs=1e-9)
    assert result["s22_peak_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-6)
    assert result["s22_peak_ghz"] == pytest.approx(worst_ghz, abs=1e-9)
    # K only up to 20 GHz: K = 1.675 at 0.1 GHz, or -0.61975 there
    if order == "low_last":
        assert result["k_min"] == pytest.approx(1.675, abs=1e-6)
    else:
        assert result["k_min"] == pytest.approx(-0.61975, abs=1e-6)
    assert result["k_min_ghz"] == pytest.approx(0.1, abs=1e-9)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-6)


# |S22| > 1 above 20 GHz
def test_output_gain_beyond_k_span(tmp_path):
    s = place(flat(), index_of(30e9), 0, 2.0, 0.01, 1.2)
    result = sparams.figures(*sparams.read(write_touchstone(tmp_path / "s22.s2p", sparams.sweep(), s)))
    assert result["mu_min"] == pytest.approx(1 / 1.22, abs=1e-6)
    assert result["mu_min"] < 1
    assert result["mu_min_ghz"] == pytest.approx(30.0, abs=1e-9)
    assert result["s22_peak_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-6)
    assert result["s22_peak_ghz"] == pytest.approx(30.0, abs=1e-9)
    # K there is -10.99, outside the row's span
    assert result["k_min"] == pytest.approx(24.76, abs=1e-6)


# K span ends at 20 GHz, included
@pytest.mark.parametrize("ghz, expected_k", [(20.0, 1.675), (20.01, 24.76)])
def test_k_span_edge(tmp_path, ghz, expected_k):
    s = place(flat(), index_of(ghz * 1e9), 0.5, 2.0, 0.1, 0.4j)
    result = sparams.figures(*sparams.read(write_touchstone(tmp_path / "edge.s2p", sparams.sweep(), s)))
    assert result["k_min"] == pytest.approx(expected_k, abs=1e-6)
    assert result["mu_min"] == pytest.approx(1.452847, abs=1e-6)
    assert result["mu_min_ghz"] == pytest.approx(ghz, abs=1e-9)


# matched pad file
def test_matched_pad_file(tmp_path):
    frequency = sparams.sweep()
    s = two_port(1e-6, 0.5, 0.5, 1e-6)
    path = write_touchstone(tmp_path / "pad.s2p", frequency, s)
    result = sparams.figures(*sparams.read(path))
    assert result["s21_min_db"] == pytest.approx(-6.020600, abs=1e-6)
    assert result["s12_max_db"] == pytest.approx(-6.020600, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(-120.0, abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(-120.0, abs=1e-6)
    assert result["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert result["mu_min"] == pytest.approx(4.0, abs=1e-4)


# worst on either band edge
@pytest.mark.parametrize("worst_edge", ["low", "high"])
@pytest.mark.parametrize("least_k_ghz", [3.0, 12.34])
def test_amplifier_figures(tmp_path, worst_edge, least_k_ghz):
    frequency = sparams.sweep()
    path = write_touchstone(tmp_path / "lna.s2p", frequency, amplifier(worst_edge, least_k_ghz))
    read_frequency, s = sparams.read(path)
    assert np.allclose(read_frequency, frequency, rtol=0, atol=1e-3)
    result = sparams.figures(read_frequency, s)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(8.0), abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert result["s12_max_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    # centre of the ramp
    assert result["s21_f0_db"] == pytest.approx(20 * math.log10(9.0), abs=1e-6)
    assert result["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert result["k_min_ghz"] == pytest.approx(least_k_ghz, abs=1e-9)


# S21 and S12 exchanged
def test_swapped_transmission_changes_figures(tmp_path):
    frequency = sparams.sweep()
    s = amplifier("low", 12.34)
    swapped = s.copy()
    swapped[:, 1, 0], swapped[:, 0, 1] = s[:, 0, 1], s[:, 1, 0]
    right = sparams.figures(*sparams.read(write_touchstone(tmp_path / "right.s2p", frequency, s)))
    wrong = sparams.figures(*sparams.read(write_touchstone(tmp_path / "wrong.s2p", frequency, swapped)))
    assert right["s21_min_db"] == pytest.approx(18.061800, abs=1e-6)
    assert wrong["s21_min_db"] == pytest.approx(-40.0, abs=1e-6)
    assert wrong["s12_max_db"] == pytest.approx(20.0, abs=1e-6)
    assert wrong["k_min"] == pytest.approx(right["k_min"], abs=1e-9)


# S11 and S22 exchanged
def test_swapped_reflection_changes_figures(tmp_path):
    frequency = sparams.sweep()
    s = amplifier("high", 3.0)
    swapped = s.copy()
    swapped[:, 0, 0], swapped[:, 1, 1] = s[:, 1, 1], s[:, 0, 0]
    wrong = sparams.figures(*sparams.read(write_touchstone(tmp_path / "wrong.s2p", frequency, swapped)))
    assert wrong["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert wrong["s22_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)


# main prints the figures
def test_main_prints_figures(tmp_path, capsys):
    path = write_touchstone(tmp_path / "lna.s2p", sparams.sweep(), amplifier("low", 12.34))
    assert sparams.main([str(path)]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["s21_min_db"] == pytest.approx(18.0618, abs=1e-4)
    assert printed["k_min"] == pytest.approx(2.125, abs=1e-4)
    assert printed["k_min_ghz"] == pytest.approx(12.34, abs=1e-4)


# main reads SIGNOFF_DIR
def test_main_default_path(tmp_path, capsys, monkeypatch):
    write_touchstone(tmp_path / "lna.s2p", sparams.sweep(), amplifier("high", 3.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sparams.main([]) == 0
    assert figures_printed(capsys.readouterr().out)["k_min_ghz"] == pytest.approx(3.0, abs=1e-4)


# missing file
def test_main_missing_file_fails(tmp_path):
    assert sparams.main([str(tmp_path / "absent.s2p")]) != 0


def good_text(tmp_path):
    return write_touchstone(tmp_path / "good.s2p", sparams.sweep(), amplifier("low", 12.34)).read_text()


# cut inside a row
@pytest.mark.parametrize("ending", ["", "\n"])
def test_cut_inside_row_fails(tmp_path, ending):
    text = good_text(tmp_path)
    lines = text.splitlines()
    cut = "\n".join(lines[:-1]) + "\n" + "  ".join(lines[-1].split()[:5]) + ending
    path = tmp_path / "cut.s2p"
    path.write_text(cut)
    with pytest.raises(MeasurementError):
        sparams.read(path)
    assert sparams.main([str(path)]) != 0


# cut inside a number
def test_cut_inside_number_fails(tmp_path):
    text = good_text(tmp_path)
    path = tmp_path / "cut.s2p"
    path.write_text(text[:len(text) - 9])
    with pytest.raises(MeasurementError):
        sparams.read(path)
    assert sparams.main([str(path)]) != 0


# cut at a row boundary
def test_cut_at_row_boundary_fails(tmp_path):
    lines = good_text(tmp_path).splitlines()
    path = tmp_path / "short.s2p"
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(MeasurementError, match="3981 frequencies"):
        sparams.read(path)
    assert sparams.main([str(path)]) != 0


# one frequency shifted
def test_shifted_frequency_fails(tmp_path):
    frequency = sparams.sweep().copy()
    frequency[CENTRE] += 1e6
    path = write_touchstone(tmp_path / "shifted.s2p", frequency, amplifier("low", 12.34))
    with pytest.raises(MeasurementError, match="frequency"):
        sparams.read(path)
    assert sparams.main([str(path)]) != 0


# extra field in a row
def test_wrong_column_count_fails(tmp_path):
    lines = good_text(tmp_path).splitlines()
    lines[100] += "  0.0"
    path = tmp_path / "wide.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="10 fields"):
        sparams.read(path)
    assert sparams.main([str(path)]) != 0


# non-numeric field
def test_garbled_field_fails(tmp_path):
    lines = good_text(tmp_path).splitlines()
    fields = lines[200].split()
    fields[3] = "0.5x"
    lines[200] = "  ".join(fields)
    path = tmp_path / "garbled.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        sparams.read(path)
    assert sparams.main([str(path)]) != 0


# no data rows
def test_no_rows_fails(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("! nothing\n# Hz S RI R 50\n")
    with pytest.raises(MeasurementError, match="no data rows"):
        sparams.read(path)
    assert sparams.main([str(path)]) != 0


# reference impedance not 50 ohm
def test_other_reference_fails(tmp_path):
    path = write_touchstone(tmp_path / "z75.s2p", sparams.sweep(), amplifier("low", 12.34), option="# Hz S RI R 75")
    with pytest.raises(MeasurementError, match="50 ohm"):
        sparams.read(path)


# not finite
def test_non_finite_value_fails(tmp_path):
    s = amplifier("low", 12.34)
    s[CENTRE, 1, 0] = complex(float("nan"), 0)
    path = write_touchstone(tmp_path / "nan.s2p", sparams.sweep(), s)
    assert sparams.main([str(path)]) != 0
