# ----------------------------------------------------------------------------
# test_model.py  model fit, its equations and the compiled model, against known answers
# ----------------------------------------------------------------------------
import math
import shutil

import numpy as np
import pytest

from benchfiles import CASES, ROOT, even_grid, write_wrdata
from lna import model, p1db, sourcepull, twotone
from lna.data import MeasurementError

F0 = 5.25e9
OMEGA0 = 2 * math.pi * F0
SWEEP = np.linspace(5.15e9, 5.35e9, 21)
KT0 = 4 * 1.380649e-23 * 290

# a set of the size of the fitted amplifier at tt
KNOWN = {
    "cp": 465e-15, "rin": 24.1, "lin": 2.37e-9, "cin": 496e-15,
    "gm": 0.119, "tau": 15.9e-12, "a3": -17.4, "a5": -4100.0,
    "cs": 0.598e-12, "rt": 132.3, "ct": 1.40e-12, "lt": 0.542e-9,
    "rn": 12.8, "gu": 4.09e-3, "gcor": 4.62e-3, "bcor": 4.82e-3, "fnoise": F0,
    "idd": 6.0e-3, "ioff": 70e-9, "goff": 5.2e-3, "twake": 68e-9, "vpdw": 0.03,
}


def load(freq, c=50e-15):
    return 1 / 50 + 1j * 2 * np.pi * np.asarray(freq) * c


def bench_of(freq=SWEEP):
    return {"freq": np.asarray(freq), "y_in": np.zeros(np.size(freq), dtype=complex), "y_out": load(freq)}


def series_z(freq, r, l, c):
    omega = 2 * np.pi * np.asarray(freq)
    return r + 1j * omega * l + 1 / (1j * omega * c)


# ---- linear fits ---------------------------------------------------------------

@pytest.mark.parametrize("r, l, c", [(33.0, 1.8e-9, 630e-15), (50.0, 3.1e-9, 264e-15), (12.0, 0.9e-9, 2e-12)])
def test_series_rlc_reads_back(r, l, c):
    fitted = model.series_rlc(SWEEP, series_z(SWEEP, r, l, c))
    assert fitted["r"] == pytest.approx(r, rel=0.01)
    assert fitted["l"] == pytest.approx(l, rel=0.01)
    assert fitted["c"] == pytest.approx(c, rel=0.01)


def test_series_rlc_of_negative_resistance_fails():
    with pytest.raises(MeasurementError):
        model.series_rlc(SWEEP, series_z(SWEEP, -5.0, 1.8e-9, 630e-15))


def test_f0_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        model.series_rlc(SWEEP[:8], series_z(SWEEP[:8], 33.0, 1.8e-9, 630e-15))


# shunt C beside a series R, L, C read back, with and without something beside it
@pytest.mark.parametrize("cp", [465e-15, 120e-15, 0.0])
@pytest.mark.parametrize("beside", [0.0, 1 / 5000 + 1j * 2 * np.pi * F0 * 30e-15])
def test_input_network_reads_back(cp, beside):
    known = dict(KNOWN, cp=cp)
    z = 1 / model.input_admittance(SWEEP, known)
    fitted = model.input_network(SWEEP, z, beside)
    for name in ("rin", "lin", "cin"):
        assert fitted[name] == pytest.approx(known[name], rel=0.01), name
    assert fitted["cp"] == pytest.approx(cp, abs=5e-15)
    assert fitted["s11_miss"] < 1e-4


# an input whose value and slope at f0 are no series R, L, C (a lossy loop behind a large
# shunt C, as the planted fault rgate_decimal makes it) still reads back
@pytest.mark.parametrize("cp", [380e-15, 1e-12])
def test_input_network_without_series_start_reads_back(cp):
    known = {"cp": cp, "rin": 59.5, "lin": 1.88e-9, "cin": 471e-15}
    z = 1 / model.input_admittance(SWEEP, known)
    with pytest.raises(MeasurementError):
        model.series_rlc(SWEEP, z)
    fitted = model.input_network(SWEEP, z)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name


def test_input_network_of_garbled_impedance_fails():
    with pytest.raises(MeasurementError):
        model.input_network(SWEEP, np.full(SWEEP.size, np.nan, dtype=complex))


@pytest.mark.parametrize("cs, rt, ct, lt", [(0.65e-12, 145.0, 1.7e-12, 0.455e-9), (0.3e-12, 600.0, 0.2e-12, 2.1e-9)])
def test_output_network_reads_back(cs, rt, ct, lt):
    known = {"cs": cs, "rt": rt, "ct": ct, "lt": lt}
    fitted = model.output_network(SWEEP, model.output_impedance(SWEEP, known))
    assert (fitted["cs"], fitted["r"], fitted["c"], fitted["l"]) == pytest.approx((cs, rt, ct, lt), rel=0.01)


def test_output_network_of_other_shape_fails():
    z = 50 + 20j * np.sin(2 * np.pi * (SWEEP - SWEEP[0]) / 50e6)
    with pytest.raises(MeasurementError):
        model.output_network(SWEEP, z)


# ---- transconductance and phase ---------------------------------------------------

def test_allpass_has_unit_magnitude_and_its_lag():
    h = model.allpass(F0, 20e-12)
    assert abs(h) == pytest.approx(1.0, abs=1e-12)
    assert np.angle(h) == pytest.approx(-2 * math.atan(OMEGA0 * 20e-12), abs=1e-12)


# sign and all-pass read back from the model's own S21, both signs and three lags
@pytest.mark.parametrize("gm", [0.119, -0.119, 0.05])
@pytest.mark.parametrize("tau", [0.0, 15.9e-12, 60e-12])
def test_transconductance_reads_back(gm, tau):
    known = dict(KNOWN, gm=gm, tau=tau)
    s21 = model.s21(SWEEP, known, bench_of())
    fitted_gm, fitted_tau = model.transconductance(SWEEP, s21, dict(known, gm=1.0, tau=0.0), bench_of())
    assert fitted_gm == pytest.approx(gm, rel=1e-6)
    assert fitted_tau == pytest.approx(tau, abs=1e-16)


def test_phase_error_of_known_lag():
    reference = np.exp(1j * np.linspace(0, 1, 5))
    assert model.phase_error_deg(reference, reference * np.exp(-1j * np.radians(7))) == pytest.approx(7)
    assert model.phase_error_deg(reference, reference * np.exp(1j * np.radians(7))) == pytest.approx(7)
    with pytest.raises(MeasurementError):
        model.phase_error_deg(reference, reference[:4])


# the model_s21 row's figure: the magnitudes at 5.25 GHz in dB, in either order
def test_s21_error_of_known_ratio_both_orders():
    reference = np.full(SWEEP.size, 10.0 + 0j)
    reference[10] = 5.0 * np.exp(1j * 0.3)
    other = np.full(SWEEP.size, 10.0 + 0j)
    other[10] = 2.5 * np.exp(-1j * 2.0)
    assert model.s21_error_db(SWEEP, reference, other) == pytest.approx(20 * math.log10(2))
    assert model.s21_error_db(SWEEP, other, reference) == pytest.approx(20 * math.log10(2))
    assert model.s21_error_db(SWEEP, reference, reference * 1.1) == pytest.approx(20 * math.log10(1.1))
    zero = other.copy()
    zero[10] = 0
    for broken in (zero, np.full(SWEEP.size, np.nan + 0j)):
        with pytest.raises(MeasurementError):
            model.s21_error_db(SWEEP, reference, broken)
    with pytest.raises(MeasurementError):
        model.s21_error_db(SWEEP[:5], reference[:5], other[:5])


def test_s11_of_matched_and_open():
    assert abs(model.s11(1 / 50)) == pytest.approx(0.0, abs=1e-12)
    assert model.s11(1 / 150) == pytest.approx(0.5)
    assert model.s11(1 / 50 / 3) == pytest.approx(0.5)
    assert model.s11(3 / 50) == pytest.approx(-0.5)


# ---- range of validity ---------------------------------------------------------------

def error_curve(freq, low, high, slope=4.0):
    """A transfer whose dB error is 0 between low and high and rises slope dB/GHz outside."""
    error = slope * (np.clip(low - freq, 0, None) + np.clip(freq - high, 0, None)) / 1e9
    return np.ones_like(freq), 10 ** (error / 20)


def test_valid_band_reads_both_edges():
    freq = np.linspace(1e9, 20e9, 191)
    reference, other = error_curve(freq, 4.12e9, 7.31e9)
    (low, high), found = model.valid_band(freq, reference, other)
    assert low == pytest.approx(4.12e9 - 0.25e9, abs=1e6)
    assert high == pytest.approx(7.31e9 + 0.25e9, abs=1e6)
    assert found == (True, True)
    # the same error of the other sign reads the same band
    (low2, high2), _ = model.valid_band(freq, other, reference)
    assert (low2, high2) == pytest.approx((low, high))


def test_valid_band_to_the_sweeps_end():
    freq = np.linspace(1e9, 20e9, 191)
    reference, other = error_curve(freq, 0.0, 30e9)
    (low, high), found = model.valid_band(freq, reference, other)
    assert (low, high) == (1e9, 20e9)
    assert found == (False, False)


def test_valid_band_off_at_f0_fails():
    freq = np.linspace(1e9, 20e9, 191)
    with pytest.raises(MeasurementError):
        model.valid_band(freq, np.ones_like(freq), 2 * np.ones_like(freq))


# ---- noise -------------------------------------------------------------------------------

Z_OPT = 50.7 + 13.2j


@pytest.mark.parametrize("f_min, rn, z_opt", [(1.59, 12.8, Z_OPT), (1.30, 9.8, 52.1 - 14.3j), (2.0, 30.0, 20 + 5j)])
def test_noise_sources_give_back_the_noise_parameters(f_min, rn, z_opt):
    p = model.noise_sources(f_min, rn, z_opt)
    assert model.noise_factor(z_opt, p) == pytest.approx(f_min, rel=1e-9)
    for z in (25.0, 50.0, 100.0, 30 - 20j, 70 + 40j):
        assert model.noise_factor(z, p) == pytest.approx(sourcepull.factor_at(z, f_min, rn, z_opt), rel=1e-9)
    # and a reactance off the optimum costs
    assert model.noise_factor(z_opt + 20j, p) > f_min


def test_noise_sources_sign_of_susceptance():
    p = model.noise_sources(1.59, 12.8, Z_OPT)
    assert p["bcor"] == pytest.approx(-(1 / Z_OPT).imag)
    assert model.noise_sources(1.59, 12.8, Z_OPT.conjugate())["bcor"] == pytest.approx(-p["bcor"])


@pytest.mark.parametrize("f_min, rn, z_opt", [(0.9, 12.8, Z_OPT), (1.5, -1.0, Z_OPT), (1.5, 12.8, -50 + 0j),
                                              (3.0, 10.0, 50 + 0j)])
def test_noise_sources_of_no_two_port_fail(f_min, rn, z_opt):
    with pytest.raises(MeasurementError):
        model.noise_sources(f_min, rn, z_opt)


def test_nf_from_density():
    assert model.nf_from_density(KT0 * 50, 50) == pytest.approx(10 * math.log10(2))
    assert model.nf_from_density(KT0 * 50, 100) == pytest.approx(10 * math.log10(1.5))
    with pytest.raises(MeasurementError):
        model.nf_from_density(-1e-19, 50)


def test_read_noise(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("25 1e-9\n50 1.2e-9\n100 2e-9\n")
    nf = model.read_noise(path)
    assert nf[50.0] == pytest.approx(model.nf_from_density(1.44e-18, 50))
    assert nf[25.0] == pytest.approx(model.nf_from_density(1e-18, 25))
    for text in ("25 1e-9\n100 2e-9\n50 1.2e-9\n", "25 1e-9\n50 x\n100 2e-9\n", "25 1e-9\n50 1.2e-9\n",
                 "25 1e-9\n50 1.2e-9\n100 2e-9"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            model.read_noise(path)
    with pytest.raises(MeasurementError):
        model.read_noise(tmp_path / "absent.txt")


# ---- nonlinearity ------------------------------------------------------------------------

def test_knee_of_pure_cubic_and_none():
    assert model.knee(-3.0, 0.0) == pytest.approx(1 / 3)
    assert model.knee(3.0, 0.0) is None
    assert model.knee(3.0, -5.0) == pytest.approx(math.sqrt((9 + math.sqrt(81 + 100)) / 50))
    # f' is zero there
    x = model.knee(-17.4, -4100.0)
    assert 1 + 3 * -17.4 * x * x + 5 * -4100.0 * x ** 4 == pytest.approx(0, abs=1e-9)
    assert model.knee(-1.0, 1.0) is None


def test_shape_holds_its_peak_beyond_the_knee():
    x = model.knee(-3.0, 0.0)
    values = model.shape(np.array([-10.0, -x, 0.0, x, 10.0]), -3.0, 0.0)
    assert values == pytest.approx([-2 * x / 3, -2 * x / 3, 0, 2 * x / 3, 2 * x / 3])
    with pytest.raises(MeasurementError):
        model.shape(1.0, 3.0, 0.0)


@pytest.mark.parametrize("a3", [-17.4, 17.4])
def test_describing_function_of_small_cubic(a3):
    a = 0.01
    assert model.describing(a, a3, -1e-9 if a3 > 0 else 0.0)[0] == pytest.approx(a + 0.75 * a3 * a ** 3, rel=1e-9)


def test_two_tone_components_of_a_cubic():
    x1, x2, a3 = 0.012, 0.010, -17.4
    f1, f2, low, high = model.two_tone_components(x1, x2, a3, 0.0)
    assert low == pytest.approx(0.75 * abs(a3) * x1 * x1 * x2, rel=1e-9)
    assert high == pytest.approx(0.75 * abs(a3) * x2 * x2 * x1, rel=1e-9)
    assert f1 == pytest.approx(x1 + 0.75 * a3 * x1 ** 3 + 1.5 * a3 * x1 * x2 * x2, rel=1e-9)
    assert f2 == pytest.approx(x2 + 0.75 * a3 * x2 ** 3 + 1.5 * a3 * x2 * x1 * x1, rel=1e-9)


# the model's intercept by hand, and twice the cubic term about 3 dB lower
def test_model_intercept_of_known_cubic():
    p, bench = dict(KNOWN, a5=0.0), bench_of()
    freq = np.array([5.25e9, 5.27e9, 5.23e9, 5.29e9])
    t = np.abs(model.gate_transfer(freq, p))
    g = np.abs(model.output_transfer(freq, p, load(freq)))
    x1, x2 = t[0] * p1db.source_amplitude(-30.0), t[1] * p1db.source_amplitude(-30.0)
    a3 = -17.4
    fund_low = g[0] * (x1 + 0.75 * a3 * x1 ** 3 + 1.5 * a3 * x1 * x2 * x2)
    fund_high = g[1] * (x2 + 0.75 * a3 * x2 ** 3 + 1.5 * a3 * x2 * x1 * x1)
    low = -30 + 10 * math.log10(fund_low / (g[2] * 0.75 * abs(a3) * x1 * x1 * x2))
    high = -30 + 10 * math.log10(fund_high / (g[3] * 0.75 * abs(a3) * x2 * x2 * x1))
    right = model.model_intercept(p, bench, a3, 0.0)
    assert right == pytest.approx(min(low, high), abs=1e-6)
    assert 2.9 < right - model.model_intercept(p, bench, 2 * a3, 0.0) < 3.1


# the fit finds a model with the data's intercept and compression, for both signs of a3
@pytest.mark.parametrize("a3, a5", [(-17.4, -4100.0), (10.0, -6000.0)])
def test_fit_nonlinearity_reads_back(a3, a5):
    p, bench = KNOWN, bench_of()
    transfer = model.at_f0(SWEEP, model.gate_transfer(SWEEP, p))
    levels = np.array(model.COMP_LEVELS_DBM)
    gains = model.compression_gains(levels, transfer, a3, a5) + 14.8
    iip3 = model.model_intercept(p, bench, a3, a5)
    fitted = model.fit_nonlinearity(levels, gains, iip3, p, bench, transfer)
    assert model.model_intercept(p, bench, fitted["a3"], fitted["a5"]) == pytest.approx(iip3, abs=0.02)
    assert fitted["gain_miss_db"] < 0.1
    if a3 < 0:
        # a compressive cubic term is the one answer; an expansive one with a
        # strong fifth-order term may share its intercept and 1 dB point with another
        assert fitted["a3"] == pytest.approx(a3, rel=0.02)
        assert fitted["a5"] == pytest.approx(a5, rel=0.05)


def test_fit_nonlinearity_without_compression_fails():
    levels = np.array(model.COMP_LEVELS_DBM)
    with pytest.raises(MeasurementError):
        model.fit_nonlinearity(levels, np.full(levels.size, 14.8), -3.0, KNOWN, bench_of(), 0.6)


def test_output_excess_both_orders_and_floor():
    high, low = np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0, 1.5])
    assert model.output_excess_db(high, low) == pytest.approx(20 * math.log10(2))
    assert model.output_excess_db(low, high) == 0.0
    with pytest.raises(MeasurementError):
        model.output_excess_db(high, low[:2])


# ---- two-tone reading ------------------------------------------------------------------

def two_tone_wave(product_low, product_high, step=4e-12):
    time = even_grid(model.TONE_SETTLE_S + model.TONE_WINDOW_S, step)
    low, high = model.TONES_HZ
    im_low, im_high = twotone.products_hz()
    out = (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.3)
           + product_low * np.cos(2 * np.pi * im_low * time + 1.0)
           + product_high * np.cos(2 * np.pi * im_high * time - 0.4) + 0.2 * np.cos(2 * np.pi * 10.5e9 * time)
           + 0.05 + 0.01 * np.cos(2 * np.pi * 20e6 * time))
    return time, out


@pytest.mark.parametrize("products", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_two_tone_reads_each_side_and_the_lower(products):
    result = model.two_tone(*two_tone_wave(*products))
    assert result["iip3_low_dbm"] == pytest.approx(-30 + 10 * math.log10(1 / products[0]), abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(-30 + 10 * math.log10(1 / products[1]), abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(0.0, abs=0.01)


def test_two_tone_short_or_coarse_run_fails():
    time, out = two_tone_wave(1e-3, 1e-3)
    keep = time < 40e-9
    with pytest.raises(MeasurementError):
        model.two_tone(time[keep], out[keep])
    with pytest.raises(MeasurementError):
        model.two_tone(time[::3], out[::3])


# ---- wake-up ----------------------------------------------------------------------

def test_wake_constant_of_an_exponential():
    time = even_grid(700e-9, 1e-9)
    tau = 60e-9
    idd = np.where(time < 20e-9, 70e-9, 70e-9 + 6e-3 * (1 - np.exp(-(time - 20e-9) / tau)))
    expected = tau * math.log(1 / (1 - model.WAKE_SHARE))
    assert model.wake_constant(time, idd) == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasurementError):
        model.wake_constant(time, np.full(time.size, 6e-3))


# ---- parameter files -------------------------------------------------------------

def test_parameter_file_round_trip_and_drift(tmp_path):
    path = tmp_path / "lna_tt.mod"
    path.write_text(model.parameter_file(KNOWN, "tt"))
    text = path.read_text()
    assert text.startswith("* lna_tt.mod") and "Generated by `make model`" in text and ".model lna_tt lna" in text
    read = model.read_parameter_file(path)
    assert read == pytest.approx(KNOWN, rel=1e-8)
    assert model.parameter_drift(read, read) == (0.0, model.PARAMETERS[0])
    moved = dict(read, rt=read["rt"] * 1.02)
    assert model.parameter_drift(moved, read) == pytest.approx((0.02, "rt"))
    assert model.parameter_drift(read, moved)[0] == pytest.approx(0.02 / 1.02)
    # a parameter near zero is held to its floor
    assert model.parameter_drift(dict(read, tau=1e-15), dict(read, tau=0.0))[0] == pytest.approx(0.01)


@pytest.mark.parametrize("change", ["+ rt=1.3e+02x", "+ nosuch=1", "garbage"])
def test_parameter_file_garbled_fails(tmp_path, change):
    lines = model.parameter_file(KNOWN, "tt").splitlines()
    lines[-1] = change
    path = tmp_path / "lna_tt.mod"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model.read_parameter_file(path)
    with pytest.raises(MeasurementError):
        model.read_parameter_file(tmp_path / "absent.mod")


def test_committed_set_missing_garbled_or_misnamed(tmp_path):
    assert model.committed_set("tt", tmp_path) is None
    text = model.parameter_file(KNOWN, "tt")
    (tmp_path / "lna_tt.mod").write_text(text)
    assert model.committed_set("tt", tmp_path) == text
    (tmp_path / "lna_ss_hot.mod").write_text(text)
    with pytest.raises(MeasurementError):
        model.committed_set("ss_hot", tmp_path)
    (tmp_path / "lna_tt.mod").write_text(text.replace("+ rt=", "+ rt=x"))
    with pytest.raises(MeasurementError):
        model.committed_set("tt", tmp_path)


# with no committed set the command prints no model_s21 figure and fails; with one
# it prints the figure and the drift
def test_command_without_committed_set_fails_the_s21_row(tmp_path, monkeypatch, capsys):
    fresh = model.parameter_file(KNOWN, "tt")
    printed = {"s21_db": 14.8, "s21_fit_err_db": 0.0, "s11_err": 0.001}
    monkeypatch.setattr(model, "MODEL_FOLDER", tmp_path)
    monkeypatch.setattr(model, "measure", lambda work, corner: (dict(printed), fresh))
    assert model.main(["--work", str(tmp_path), "--corner", "tt"]) == 1
    out, err = capsys.readouterr()
    assert "s21_db = 14.8" in out and "s21_err_db" not in out and "params_drift_pct" not in out
    assert "no committed model/lna_tt.mod" in err
    (tmp_path / "lna_tt.mod").write_text(fresh)
    monkeypatch.setattr(model, "measure", lambda work, corner: (dict(printed, s21_err_db=0.02), fresh))
    assert model.main(["--work", str(tmp_path), "--corner", "tt"]) == 0
    out, _ = capsys.readouterr()
    assert "s21_err_db = 0.02" in out and "params_drift_pct = 0" in out


# a set at each of the thirteen corners, and none beside them
def test_committed_parameter_files_read():
    from lna.datasheet import CORNERS, SET_CORNERS
    for corner in CORNERS + SET_CORNERS:
        assert model.committed_set(corner) is not None, corner
        values = model.read_parameter_file(ROOT / "model" / f"lna_{corner}.mod")
        assert model.knee(values["a3"], values["a5"]) is not None, corner
        assert model.committed_set(corner) == model.parameter_file(values, corner), corner
    assert sorted(path.name for path in (ROOT / "model").glob("lna_*.mod")) == \
        sorted(f"lna_{corner}.mod" for corner in CORNERS + SET_CORNERS)
    assert CORNERS == model.SIGNOFF_CORNERS
    assert "Generated by `make model_sets`" in model.parameter_file(KNOWN, "tt_hot_lv")


# ---- decks and the example ---------------------------------------------------------

def test_amplifier_copy_drops_core_and_fixes_includes():
    text = model.amplifier_copy((ROOT / "netlist" / "lna.sp").read_text(), "/x/coils.sp", "/x/pad.spice")
    assert "lna_core.sp" not in text and ".include /x/coils.sp" in text and ".include /x/pad.spice" in text
    with pytest.raises(MeasurementError):
        model.amplifier_copy("* nothing\n", "/x/coils.sp", "/x/pad.spice")


def test_example_figures_parse():
    text = "idd_ma = 5.996460e+00\ns21_db = 1.479804e+01\ns11_db = -1.48950e+01\nnf_db = 2.061420e+00\n"
    assert model.example_figures(text) == pytest.approx({"idd_ma": 5.99646, "s21_db": 14.79804,
                                                         "s11_db": -14.895, "nf_db": 2.06142})
    for broken in (text.replace("nf_db = 2.061420e+00\n", ""), text + "s21_db = 1\n", text.replace("5.99", "x.99"),
                   text.replace("2.061420e+00", "nan")):
        with pytest.raises(MeasurementError):
            model.example_figures(broken)


def test_command_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert model.main([]) != 0


def test_command_without_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["--work", str(tmp_path), "--corner", "tt"]) != 0


# ---- the compiled model in ngspice ---------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    osdi = model.compile_model(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi.name}\n")
    (folder / "supply.sp").write_text(".param vdd=1.2\n.option reltol=1e-4 method=gear\n")
    (folder / "lna_tt.mod").write_text(model.parameter_file(KNOWN, "tt"))
    pins = model.subckt_pins((ROOT / "netlist" / "lna.sp").read_text())
    empty = folder / "empty"
    empty.mkdir()
    (empty / ".spiceinit").write_text("set num_threads=1\n")
    (empty / "lna.sp").write_text(model.model_wrapper(pins))
    (folder / "lna.sp").write_text(model.model_wrapper(pins, "lna_tt"))
    return folder


def stand_in_benches(folder):
    """benches/power.inc and dut.inc, with the chip's bias block by its stand-in: no kit here."""
    text = (ROOT / "benches" / "power.inc").read_text()
    assert text.count(".include bias.inc") == 1, "benches/power.inc includes the bias block once"
    (folder / "power.inc").write_text(text.replace(".include bias.inc", f".include {CASES / 'bias_stand_in.inc'}"))
    shutil.copy(ROOT / "benches" / "dut.inc", folder / "dut.inc")
    return [folder / "power.inc", folder / "dut.inc"]


# the model through the ac deck: the fit reads its own parameters back, and
# its NF with each source is the two-port noise model's
def test_model_in_ac_deck_reads_back(compiled):
    benches = stand_in_benches(compiled)
    (compiled / "empty" / "ac.sp").write_text(model.ac_deck([compiled / "supply.sp", compiled / "empty" / "lna.sp"]
                                                            + benches, 1.2))
    files = ["op.txt", "loaded.txt", "wide.txt", "output.txt", "noise.txt", "off_op.txt", "off_ac.txt"]
    model.run_ngspice(compiled / "empty", "ac.sp", files[:4], 120)
    bench = model.read_bench(compiled / "empty")
    (compiled / "ac.sp").write_text(model.ac_deck([compiled / "supply.sp", compiled / "lna_tt.mod",
                                                   compiled / "lna.sp"] + benches, 1.2))
    model.run_ngspice(compiled, "ac.sp", files, 120)
    result = model.read_ac(compiled)
    fitted = model.input_network(SWEEP, 1 / (result["y_in"] - bench["y_in"]), bench["y_in"])
    for name in ("cp", "rin", "lin", "cin"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.01), name
    exit_ = model.output_network(SWEEP, 1 / (result["y_out"] - bench["y_out"]))
    assert (exit_["cs"], exit_["r"], exit_["c"], exit_["l"]) == pytest.approx(
        (KNOWN["cs"], KNOWN["rt"], KNOWN["ct"], KNOWN["lt"]), rel=0.01)
    gm, tau = model.transconductance(SWEEP, result["s21"], dict(KNOWN, gm=1.0, tau=0.0), bench)
    assert gm == pytest.approx(KNOWN["gm"], rel=0.01)
    assert tau == pytest.approx(KNOWN["tau"], rel=0.02)
    for r in model.NOISE_SOURCES_OHM:
        assert result["nf"][r] == pytest.approx(10 * math.log10(model.noise_factor(r, KNOWN)), abs=0.01), r
    assert result["idd"] - bench["idd"] == pytest.approx(KNOWN["idd"], rel=1e-3)
    assert result["ioff"] - bench["ioff"] == pytest.approx(KNOWN["ioff"], rel=0.05)
    assert abs(result["s21_off"]) / abs(model.at_f0(SWEEP, result["s21"])) == pytest.approx(KNOWN["goff"], rel=0.01)


# its two-tone gives the intercept of its equations, its sweep compresses where
# they say, and its wake-up follows twake
def test_model_transients_follow_its_equations(compiled):
    benches = stand_in_benches(compiled)
    includes = [compiled / "supply.sp", compiled / "lna_tt.mod", compiled / "lna.sp"] + benches
    (compiled / "tone.sp").write_text(model.tone_deck(includes))
    for part, levels in enumerate(model.COMP_PARTS, 1):
        (compiled / f"comp{part}.sp").write_text(model.comp_deck(includes, levels, part))
    (compiled / "wake.sp").write_text(model.wake_deck([compiled / "supply.sp", compiled / "lna_tt.mod",
                                                       compiled / "lna.sp", CASES / "bias_stand_in.inc",
                                                       benches[1]], 1.2))
    model.run_all([(compiled, "tone.sp", ["tone.txt"], 300), (compiled, "comp1.sp", ["comp1.txt"], 300),
                   (compiled, "comp2.sp", ["comp2.txt"], 300), (compiled, "wake.sp", ["wake.txt"], 300)])
    from lna.data import read_wrdata
    time, out = read_wrdata(compiled / "tone.txt", ["v(rfout)"])
    bench = bench_of()
    expected = model.model_intercept(KNOWN, bench, KNOWN["a3"], KNOWN["a5"])
    assert model.two_tone(time, out[:, 0])["iip3_dbm"] == pytest.approx(expected, abs=0.3)
    outputs = []
    for part, levels in enumerate(model.COMP_PARTS, 1):
        time, out = read_wrdata(compiled / f"comp{part}.txt", ["v(rfout)"])
        outputs.extend(model.comp_outputs(time, out[:, 0], levels))
    gains = model.comp_gains(np.array(outputs))
    transfer = model.at_f0(SWEEP, model.gate_transfer(SWEEP, KNOWN))
    levels = np.array(model.COMP_LEVELS_DBM)
    expected_gains = model.compression_gains(levels, transfer, KNOWN["a3"], KNOWN["a5"])
    upto = levels <= -4
    assert (gains - gains[0])[upto] == pytest.approx((expected_gains - expected_gains[0])[upto], abs=0.1)
    time, idd = read_wrdata(compiled / "wake.txt", ["idd"])
    assert model.wake_constant(time, idd[:, 0]) == pytest.approx(
        KNOWN["twake"] * math.log(1 / (1 - model.WAKE_SHARE)), rel=0.03)


# ngspice errors fail the run
@pytest.mark.parametrize("body, outputs", [
    ("r1 a 0 1k\nv1 a 0 1\nx1 a nosuch\n.control\nop\nwrdata out.txt v(a)\n.endc\n", ["out.txt"]),
    ("r1 a 0 1k\nv1 a 0 1\n.control\nop\nsetplot nosuch\nwrdata out.txt v(a)\n.endc\n", ["out.txt"]),
    ("r1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n", ["out.txt"]),
])
def test_failed_run_fails(compiled, body, outputs):
    (compiled / "bad.sp").write_text("* bad\n" + body + ".end\n")
    with pytest.raises(MeasurementError):
        model.run_ngspice(compiled, "bad.sp", outputs, 60)


# the example deck's figures are those of the model's equations
def test_example_deck_prints_the_equations(compiled, tmp_path):
    shutil.copy(compiled / "lna.osdi", tmp_path / "lna.osdi")
    (tmp_path / "lna_tt.mod").write_text(model.parameter_file(KNOWN, "tt"))
    deck = (ROOT / "model" / "example.sp").read_text()
    (tmp_path / "example.sp").write_text(deck)
    import subprocess
    run = subprocess.run(["ngspice", "-b", "example.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = model.example_figures(run.stdout)
    expected = model.example_expected(KNOWN)
    for name in model.EXAMPLE_FIGURES:
        assert printed[name] == pytest.approx(expected[name], abs=0.02 if name != "idd_ma" else 0.01), name


# ---- the intercept of one side ----------------------------------------------------

def test_intercept_of_known_ratio_and_refusals():
    assert twotone.intercept_dbm(-30.0, 1.0, 1e-3) == pytest.approx(0.0)
    assert twotone.intercept_dbm(-30.0, 1.0, 2e-3) == pytest.approx(-10 * math.log10(2))
    assert twotone.products_hz() == (5.23e9, 5.29e9)
    for fundamental, product in ((1.0, 0.0), (1.0, 2.0), (float("nan"), 1e-3)):
        with pytest.raises(MeasurementError):
            twotone.intercept_dbm(-30.0, fundamental, product)
