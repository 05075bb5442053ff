# ----------------------------------------------------------------------------
# test_noiseparams.py  noise parameters over frequency against known answers
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess

import numpy as np
import pytest

from benchfiles import CASES, ROOT, figures_printed, inline, write_noiseparams
from lna import noiseparams, sourcepull
from lna.data import MeasurementError

BOLTZMANN = 1.380649e-23
SWEEP = noiseparams.sweep()
F0_INDEX = 15
INCLUDE_LINE = ".include ../netlist/lna.sp"


def profile(start, stop, freq=SWEEP):
    """A value that runs linearly from start at the first frequency to stop at the last."""
    return start + (stop - start) * (freq - freq[0]) / (freq[-1] - freq[0])


def densities(f_min, rn, z_opt, sources=noiseparams.SOURCES, freq=SWEEP):
    """V/sqrt(Hz) densities of each source and frequency for known noise parameters."""
    rows = []
    for r, l, c in sources:
        z = noiseparams.source_impedance(freq, r, l, c)
        factor = sourcepull.factor_at(z, f_min, rn, z_opt)
        rows.append(np.sqrt((factor - 1) * 4 * BOLTZMANN * 290.0 * r))
    return np.array(rows)


def write(path, f_min, rn, z_opt, sources=noiseparams.SOURCES, freq=SWEEP):
    return write_noiseparams(path, freq, sources, densities(f_min, rn, z_opt, sources, freq))


# parameters that change over the sweep
F_MIN = profile(1.3, 2.0)
RN = profile(8.0, 16.0)
Z_OPT = profile(40.0, 60.0) + 1j * profile(-10.0, 25.0)


# bench and reader agree on the sweep and the sources
def test_sweep_and_sources_match_bench():
    text = (ROOT / "benches" / "noiseparams.sp").read_text()
    match = re.search(r"^\s*noise\s+v\(rfout\)\s+vsig\s+lin\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    assert match, "noise line of benches/noiseparams.sp"
    assert (int(match.group(1)), float(match.group(2)), float(match.group(3))) == (
        noiseparams.SWEEP_POINTS, noiseparams.SWEEP_START_HZ, noiseparams.SWEEP_STOP_HZ)
    lists = {}
    for name in ("rlist", "llist", "clist"):
        found = re.search(rf"^set\s+{name}\s*=\s*\((.*)\)\s*$", text, re.MULTILINE)
        assert found, f"{name} of benches/noiseparams.sp"
        lists[name] = [float(value) for value in found.group(1).split()]
    assert list(zip(lists["rlist"], lists["llist"], lists["clist"])) == list(noiseparams.SOURCES)
    assert SWEEP[F0_INDEX] == pytest.approx(5.25e9, abs=1.0)
    assert SWEEP[14] == pytest.approx(5.15e9, abs=1.0) and SWEEP[16] == pytest.approx(5.35e9, abs=1.0)


# source impedance by hand
def test_source_impedance():
    # 1 nH and 1 pF resonate at 5.033 GHz
    f_res = 1 / (2 * np.pi * np.sqrt(1e-9 * 1e-12))
    assert noiseparams.source_impedance(f_res, 50, 1e-9, 1e-12) == pytest.approx(50 + 0j, abs=1e-9)
    # 1 nH at 5.25 GHz: +32.987 ohm (less 1 uF's 0.00003); 1 pF: -30.315 ohm (and 1 pH's +0.033)
    assert noiseparams.source_impedance(5.25e9, 50, 1e-9, 1e-6).imag == pytest.approx(32.987, abs=1e-3)
    assert noiseparams.source_impedance(5.25e9, 50, 1e-12, 1e-12).imag == pytest.approx(-30.282, abs=1e-3)
    assert noiseparams.source_impedance(5.25e9, 80, 1e-9, 1e-12).real == 80


# factor referred to each source's own R, not its |Zs|
def test_factor_uses_own_resistance():
    freq = SWEEP[:1]
    data = noiseparams.Sweep(freq, np.array([[25.0, 1e-9, 1e-6], [100.0, 1e-12, 1e-12]]),
                             np.full((2, 1), 4 * BOLTZMANN * 290.0 * 50.0))
    assert data.factors()[:, 0] == pytest.approx([3.0, 1.5])


# known parameters at every frequency
def test_fit_recovers_parameters_over_frequency(tmp_path):
    path = write(tmp_path / "noiseparams.txt", F_MIN, RN, Z_OPT)
    f_min, rn, z_opt, residual = noiseparams.fit(noiseparams.read(path))
    assert f_min == pytest.approx(F_MIN, rel=1e-6)
    assert rn == pytest.approx(RN, rel=1e-5)
    assert z_opt.real == pytest.approx(Z_OPT.real, abs=1e-3)
    assert z_opt.imag == pytest.approx(Z_OPT.imag, abs=1e-3)
    assert np.max(residual) < 1e-6


# figures at 5.25 GHz and over the band
def test_figures_at_centre(tmp_path):
    path = write(tmp_path / "noiseparams.txt", F_MIN, RN, Z_OPT)
    result = noiseparams.figures(noiseparams.read(path))
    f_min, rn, z_opt = F_MIN[F0_INDEX], RN[F0_INDEX], Z_OPT[F0_INDEX]
    assert result["nfmin_db"] == pytest.approx(10 * np.log10(f_min), abs=1e-5)
    assert result["rn_ohm"] == pytest.approx(rn, rel=1e-5)
    assert result["zopt_re_ohm"] == pytest.approx(z_opt.real, abs=1e-3)
    assert result["zopt_im_ohm"] == pytest.approx(z_opt.imag, abs=1e-3)
    gamma = (z_opt - 50) / (z_opt + 50)
    assert result["gamma_opt_mag"] == pytest.approx(abs(gamma), abs=1e-6)
    assert result["gamma_opt_deg"] == pytest.approx(np.degrees(np.angle(gamma)), abs=1e-3)
    expected_50 = 10 * np.log10(sourcepull.factor_at(50 + 0j, f_min, rn, z_opt))
    assert result["nf_50_db"] == pytest.approx(expected_50, abs=1e-5)


# reflection coefficient by hand, both signs of the reactance
@pytest.mark.parametrize("z_opt, magnitude, degrees", [
    (100 + 0j, 1 / 3, 0.0),
    (50 + 50j, np.sqrt(0.2), 63.4349),
    (50 - 50j, np.sqrt(0.2), -63.4349),
    (25 + 0j, 1 / 3, 180.0),
])
def test_gamma_by_hand(tmp_path, z_opt, magnitude, degrees):
    path = write(tmp_path / "noiseparams.txt", 1.5, 10.0, z_opt)
    result = noiseparams.figures(noiseparams.read(path))
    assert result["gamma_opt_mag"] == pytest.approx(magnitude, abs=1e-6)
    assert abs(result["gamma_opt_deg"]) == pytest.approx(abs(degrees), abs=1e-3)
    assert np.sign(result["gamma_opt_deg"]) == np.sign(degrees) or degrees in (0.0, 180.0)


# 50 ohm NF by hand: Yopt = 1/100, Ys = 1/50, F - Fmin = 10 x 50 x 0.01^2 = 0.05
def test_nf_50_by_hand(tmp_path):
    path = write(tmp_path / "noiseparams.txt", 1.5, 10.0, 100 + 0j)
    result = noiseparams.figures(noiseparams.read(path))
    assert result["nf_50_db"] == pytest.approx(10 * np.log10(1.55), abs=1e-5)
    assert result["nfmin_db"] == pytest.approx(10 * np.log10(1.5), abs=1e-5)
    assert result["rn_ohm"] == pytest.approx(10.0, rel=1e-5)


# worst over the band, both orders
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_band_maxima_both_orders(tmp_path, order):
    f_min, rn = profile(1.3, 2.0), profile(8.0, 16.0)
    if order == "falling":
        f_min, rn = f_min[::-1], rn[::-1]
    path = write(tmp_path / "noiseparams.txt", f_min, rn, 50 + 10j)
    result = noiseparams.figures(noiseparams.read(path))
    # the band's points are 14, 15 and 16; the highest is 16 rising, 14 falling
    edge = 16 if order == "rising" else 14
    assert result["nfmin_band_max_db"] == pytest.approx(10 * np.log10(f_min[edge]), abs=1e-5)
    assert result["rn_band_max_ohm"] == pytest.approx(rn[edge], rel=1e-5)
    assert result["nfmin_db"] == pytest.approx(10 * np.log10(f_min[15]), abs=1e-5)


# data off the two-port model
def test_scattered_point_fails(tmp_path):
    # 10 % more density at one source and frequency: F 0.03 to 0.1 off
    rows = densities(F_MIN, RN, Z_OPT)
    rows[3, 20] *= np.sqrt(1.1)
    path = write_noiseparams(tmp_path / "noiseparams.txt", SWEEP, noiseparams.SOURCES, rows)
    with pytest.raises(MeasurementError, match="miss a point"):
        noiseparams.fit(noiseparams.read(path))


def test_doubled_point_fails(tmp_path):
    rows = densities(F_MIN, RN, Z_OPT)
    rows[3, 20] *= np.sqrt(2)
    path = write_noiseparams(tmp_path / "noiseparams.txt", SWEEP, noiseparams.SOURCES, rows)
    assert noiseparams.main([str(path)]) != 0


# main on a good file
def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "noiseparams.txt", F_MIN, RN, Z_OPT)
    assert noiseparams.main([str(path)]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["nfmin_db"] == pytest.approx(10 * np.log10(F_MIN[F0_INDEX]), abs=1e-5)
    assert printed["rn_ohm"] == pytest.approx(RN[F0_INDEX], rel=1e-5)


# files that must fail
def good_lines(tmp_path):
    return write(tmp_path / "noiseparams.txt", F_MIN, RN, Z_OPT).read_text().splitlines()


def refuses(tmp_path, lines):
    path = tmp_path / "noiseparams.txt"
    path.write_text("\n".join(lines) + "\n")
    return noiseparams.main([str(path)]) != 0


def test_missing_file_fails(tmp_path):
    assert noiseparams.main([str(tmp_path / "absent.txt")]) != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "noiseparams.txt").write_text("")
    assert noiseparams.main([str(tmp_path / "noiseparams.txt")]) != 0


def test_cut_line_fails(tmp_path):
    path = write(tmp_path / "noiseparams.txt", F_MIN, RN, Z_OPT)
    path.write_text(path.read_text()[:-7])
    assert noiseparams.main([str(path)]) != 0


def test_missing_source_fails(tmp_path):
    lines = good_lines(tmp_path)
    assert refuses(tmp_path, lines[:-(SWEEP.size + 1)])


def test_extra_source_fails(tmp_path):
    lines = good_lines(tmp_path)
    assert refuses(tmp_path, lines + lines[:SWEEP.size + 1])


def test_missing_row_fails(tmp_path):
    lines = good_lines(tmp_path)
    del lines[40]
    assert refuses(tmp_path, lines)


def test_garbled_field_fails(tmp_path):
    lines = good_lines(tmp_path)
    lines[5] = lines[5].replace("e-10", "e-1O", 1)
    assert refuses(tmp_path, lines)


def test_data_before_header_fails(tmp_path):
    lines = good_lines(tmp_path)
    assert refuses(tmp_path, lines[1:])


def test_wrong_frequency_fails(tmp_path):
    freq = SWEEP.copy()
    freq[10] += 50e6
    path = write_noiseparams(tmp_path / "noiseparams.txt", freq, noiseparams.SOURCES, densities(F_MIN, RN, Z_OPT))
    assert noiseparams.main([str(path)]) != 0


def test_source_not_the_benchs_fails(tmp_path):
    sources = list(noiseparams.SOURCES)
    sources[2] = (60.0, 1e-12, 1e-6)
    path = write(tmp_path / "noiseparams.txt", F_MIN, RN, Z_OPT, sources=sources)
    assert noiseparams.main([str(path)]) != 0


def test_negative_density_fails(tmp_path):
    rows = densities(F_MIN, RN, Z_OPT)
    rows[1, 3] = -rows[1, 3]
    path = write_noiseparams(tmp_path / "noiseparams.txt", SWEEP, noiseparams.SOURCES, rows)
    assert noiseparams.main([str(path)]) != 0


def test_nan_density_fails(tmp_path):
    rows = densities(F_MIN, RN, Z_OPT)
    rows[6, 30] = np.nan
    path = write_noiseparams(tmp_path / "noiseparams.txt", SWEEP, noiseparams.SOURCES, rows)
    assert noiseparams.main([str(path)]) != 0


# the bench itself on a two-port of known noise parameters (tests/cases/noisy_twoport.sp)
def test_bench_on_known_two_port(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = (ROOT / "benches" / "noiseparams.sp").read_text().splitlines()
    assert lines.count(INCLUDE_LINE) == 1, "benches/noiseparams.sp includes the amplifier once"
    deck = []
    for line in lines:
        if line == INCLUDE_LINE:
            # resistors at 290 K
            deck.append((CASES / "noisy_twoport.sp").read_text().rstrip("\n") + "\n.temp 16.85")
        elif line.startswith(".include "):
            deck.append(inline(ROOT / "benches" / line.split()[1]))
        else:
            deck.append(line)
    (tmp_path / "noiseparams.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "noiseparams.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    f_min, rn, z_opt, residual = noiseparams.fit(noiseparams.read(tmp_path / "noiseparams.txt"))
    ra, rb, lx = 10.0, 200.0, 0.5e-9
    r_opt = np.sqrt(ra * (ra + rb))
    x_opt = -2 * np.pi * SWEEP * lx
    assert f_min == pytest.approx(np.full(SWEEP.size, 1 + 2 * (ra + r_opt) / rb), rel=1e-5)
    assert z_opt.real == pytest.approx(np.full(SWEEP.size, r_opt), abs=0.01)
    assert z_opt.imag == pytest.approx(x_opt, abs=0.01)
    assert rn == pytest.approx((r_opt ** 2 + x_opt ** 2) / rb, rel=1e-4)
    assert rn[F0_INDEX] == pytest.approx(11.860, abs=0.001)
    assert np.max(residual) < 1e-5
