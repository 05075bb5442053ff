# ----------------------------------------------------------------------------
# test_sourcepull.py  noise parameters against known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benchfiles import figures_printed
from lna import sourcepull
from lna.data import MeasurementError

BOLTZMANN = 1.380649e-23
RESISTANCES = [35, 42, 50, 60, 70]
REACTANCES = [-30, -15, 0, 15, 30]


def grid():
    return np.array([r + 1j * x for r in RESISTANCES for x in REACTANCES])


def densities(z, f_min, rn, z_opt):
    """V/sqrt(Hz) densities that give the known noise parameters."""
    factor = sourcepull.factor_at(z, f_min, rn, z_opt)
    return np.sqrt((factor - 1) * 4 * BOLTZMANN * 290.0 * z.real)


def write_pull(path, z, density):
    lines = [f"{value.real:g} {value.imag:g} {d:.9e}" for value, d in zip(z, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


# known noise parameters
@pytest.mark.parametrize("f_min, rn, z_opt", [
    (1.5, 10.0, 52 - 4j),
    (2.0, 20.0, 80 + 20j),
    (1.2, 5.0, 30 - 25j),
])
def test_fit_recovers_known_parameters(tmp_path, f_min, rn, z_opt):
    z = grid()
    path = write_pull(tmp_path / "pull.txt", z, densities(z, f_min, rn, z_opt))
    result = sourcepull.figures(*sourcepull.read(path))
    assert result["nf_min_db"] == pytest.approx(10 * np.log10(f_min), abs=1e-4)
    assert result["rn_ohm"] == pytest.approx(rn, rel=1e-4)
    assert result["zopt_re_ohm"] == pytest.approx(z_opt.real, abs=0.01)
    assert result["zopt_im_ohm"] == pytest.approx(z_opt.imag, abs=0.01)
    expected_50 = 10 * np.log10(sourcepull.factor_at(50 + 0j, f_min, rn, z_opt))
    assert result["nf_50_db"] == pytest.approx(expected_50, abs=1e-4)
    assert result["nf_excess_db"] == pytest.approx(expected_50 - 10 * np.log10(f_min), abs=1e-4)


# matched optimum has no excess
def test_optimum_at_50_ohm():
    z = grid()
    result = sourcepull.figures(z, densities(z, 1.6, 12.0, 50 + 0j) ** 2)
    assert result["nf_excess_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["zopt_im_ohm"] == pytest.approx(0.0, abs=1e-3)


# mismatched optimum: known excess by hand
def test_excess_by_hand():
    z = grid()
    # Yopt = 1/100, Ys = 1/50: F - Fmin = Rn / Gs |Ys - Yopt|^2 = 10 x 50 x 0.01^2 = 0.05
    result = sourcepull.figures(z, densities(z, 1.5, 10.0, 100 + 0j) ** 2)
    assert result["nf_50_db"] - result["nf_min_db"] == pytest.approx(10 * np.log10(1.55 / 1.5), abs=1e-5)


# sign of the optimum reactance
def test_reactance_sign():
    z = grid()
    inductive = sourcepull.figures(z, densities(z, 1.5, 10.0, 50 + 20j) ** 2)
    capacitive = sourcepull.figures(z, densities(z, 1.5, 10.0, 50 - 20j) ** 2)
    assert inductive["zopt_im_ohm"] == pytest.approx(20.0, abs=0.01)
    assert capacitive["zopt_im_ohm"] == pytest.approx(-20.0, abs=0.01)


# densities referred to each point's own resistance
def test_factor_uses_own_resistance():
    z = np.array([25 + 0j, 100 + 0j])
    density = np.full(2, 4 * BOLTZMANN * 290.0 * 50.0)
    assert sourcepull.noise_factors(z, density) == pytest.approx([3.0, 1.5])


# data off the two-port model
def test_scattered_data_fails():
    z = grid()
    density = densities(z, 1.5, 10.0, 52 - 4j) ** 2
    density[7] *= 2
    with pytest.raises(MeasurementError):
        sourcepull.figures(z, density)


# main on a good file
def test_main_prints_figures(tmp_path, capsys):
    z = grid()
    path = write_pull(tmp_path / "pull.txt", z, densities(z, 1.5, 10.0, 52 - 4j))
    assert sourcepull.main([str(path)]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["nf_min_db"] == pytest.approx(10 * np.log10(1.5), abs=1e-4)


# files that must fail
def test_missing_point_fails(tmp_path):
    z = grid()
    path = write_pull(tmp_path / "pull.txt", z[:-1], densities(z, 1.5, 10.0, 52 - 4j)[:-1])
    assert sourcepull.main([str(path)]) != 0


def test_cut_line_fails(tmp_path):
    z = grid()
    path = write_pull(tmp_path / "pull.txt", z, densities(z, 1.5, 10.0, 52 - 4j))
    path.write_text(path.read_text()[:-5])
    assert sourcepull.main([str(path)]) != 0


def test_garbled_field_fails(tmp_path):
    z = grid()
    path = write_pull(tmp_path / "pull.txt", z, densities(z, 1.5, 10.0, 52 - 4j))
    lines = path.read_text().splitlines()
    lines[3] = "42 0 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert sourcepull.main([str(path)]) != 0


def test_negative_density_fails(tmp_path):
    z = grid()
    density = densities(z, 1.5, 10.0, 52 - 4j)
    density[0] = -density[0]
    path = write_pull(tmp_path / "pull.txt", z, density)
    assert sourcepull.main([str(path)]) != 0


def test_missing_file_fails(tmp_path):
    assert sourcepull.main([str(tmp_path / "absent.txt")]) != 0
