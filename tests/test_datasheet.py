# ----------------------------------------------------------------------------
# test_datasheet.py  readers of the datasheet script
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lna import datasheet, p1db_long
from lna.data import MeasurementError
from lna.p1db import HOLD_S, STEP_S
from lna.results import read_values
from lna.rf import F0_HZ, R0_OHM

# gain flat to -20 dBm, then down 0.3 dB a dB: 1 dB down at -20 + 1 / 0.3 dBm
SMALL_GAIN_DB = 15.0
KNEE_DBM = -20.0
SLOPE = 0.3
KNOWN_P1DB_DBM = KNEE_DBM + 1 / SLOPE


def compression_curve(levels, slope=SLOPE):
    levels = np.asarray(levels, dtype=float)
    return SMALL_GAIN_DB - slope * np.maximum(0.0, levels - KNEE_DBM)


def stepped_waveform(levels, gains_db):
    """Output of an amplifier with the given gains through the long sweep's levels."""
    time = np.arange(0.0, len(levels) * HOLD_S + STEP_S / 2, STEP_S)
    level_index = np.minimum((time / HOLD_S).astype(int), len(levels) - 1)
    # window ends sit on level edges: the last sample of a level keeps its amplitude
    on_edge = np.isclose(time / HOLD_S, np.round(time / HOLD_S), rtol=0, atol=1e-6) & (time > 0)
    level_index = np.where(on_edge, level_index - 1, level_index)
    output_dbm = np.asarray(levels)[level_index] + np.asarray(gains_db)[level_index]
    amplitude = np.sqrt(2 * R0_OHM * 1e-3 * 10 ** (output_dbm / 10))
    return time, amplitude * np.sin(2 * np.pi * F0_HZ * time)


# interpolation between levels
def test_input_p1db_of_known_curve():
    levels = p1db_long.LEVELS_DBM
    point = p1db_long.input_p1db(levels, compression_curve(levels))
    assert point == pytest.approx(KNOWN_P1DB_DBM, abs=1e-9)
    assert -17 < point < -16


# gain read from a stepped waveform
def test_input_p1db_from_waveform():
    levels = p1db_long.LEVELS_DBM
    time, out = stepped_waveform(levels, compression_curve(levels))
    gains = p1db_long.level_gains(time, out)
    # resampling 4 ps steps onto the DFT grid reads about 0.013 dB low at every level
    assert gains[0] == pytest.approx(SMALL_GAIN_DB, abs=0.03)
    assert gains[-1] == pytest.approx(SMALL_GAIN_DB - SLOPE * 14, abs=0.03)
    figures = p1db_long.figures(levels, gains)
    assert figures["compressed"] == 1
    assert figures["ip1db_dbm"] == pytest.approx(KNOWN_P1DB_DBM, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(KNOWN_P1DB_DBM + SMALL_GAIN_DB - 1, abs=0.02)


# no 1 dB compression
def test_curve_without_compression_reports_none():
    levels = p1db_long.LEVELS_DBM
    gains = compression_curve(levels, slope=0.06)
    assert SMALL_GAIN_DB - gains[-1] == pytest.approx(0.84)
    assert p1db_long.input_p1db(levels, gains) is None
    figures = p1db_long.figures(levels, gains)
    assert figures["compressed"] == 0
    assert "ip1db_dbm" not in figures and "op1db_dbm" not in figures


# a run cut short
def test_waveform_short_of_last_level_fails():
    levels = p1db_long.LEVELS_DBM
    time, out = stepped_waveform(levels, compression_curve(levels))
    keep = time < 140e-9
    with pytest.raises(MeasurementError):
        p1db_long.level_gains(time[keep], out[keep])


VALUES = "\n".join([
    "row,where,value,unit,netlist",
    "s21,tt,15.2397,dB,configured",
    "s21,ss_cold,14.7202,dB,configured",
    "nf,ss_hot,2.5612,dB,configured",
    "s21,ss_hot,13.918,dB,configured",
    "nf,tt,2.05577,dB,configured",
    "s21,ff_cold,15.9472,dB,configured",
    "nf_mismatch,tt sample 2,2.05343,dB,configured",
    "nf_mismatch,tt sample 1,2.06147,dB,configured",
]) + "\n"


def values_file(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return read_values(path)


# figure per corner
def test_corner_figures_pick_each_corner(tmp_path):
    values = values_file(tmp_path)
    s21 = datasheet.corner_figures(values, "s21", ("tt", "ss_cold", "ss_hot", "ff_cold"))
    assert s21 == {"tt": 15.2397, "ss_cold": 14.7202, "ss_hot": 13.918, "ff_cold": 15.9472}
    assert datasheet.corner_figures(values, "nf", ("ss_hot", "tt")) == {"ss_hot": 2.5612, "tt": 2.05577}
    assert datasheet.corner_figures(values, "nf", ("tt", "ss_hot")) == {"tt": 2.05577, "ss_hot": 2.5612}


# missing corner or row
def test_corner_figures_missing_fails(tmp_path):
    values = values_file(tmp_path)
    with pytest.raises(MeasurementError, match="ss_cold"):
        datasheet.corner_figures(values, "nf", ("tt", "ss_cold"))
    with pytest.raises(MeasurementError):
        datasheet.corner_figures(values, "s11", ("tt",))


# the same corner twice
def test_corner_figures_twice_fails(tmp_path):
    values = values_file(tmp_path, VALUES + "s21,tt,15.0,dB,configured\n")
    with pytest.raises(MeasurementError, match="two figures"):
        datasheet.corner_figures(values, "s21", ("tt",))


@pytest.mark.parametrize("line", [
    "s21,tt,fifteen,dB,configured",
    "s21,tt,15.2,dB",
    "s21,tt,15.2,dB,configured,extra",
])
def test_garbled_values_line_fails(tmp_path, line):
    with pytest.raises(MeasurementError):
        values_file(tmp_path, VALUES + line + "\n")


# a cut file
def test_cut_values_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        values_file(tmp_path, VALUES[:-5])


# samples in order
def test_sample_figures(tmp_path):
    values = values_file(tmp_path)
    assert datasheet.sample_figures(values, "nf_mismatch", "tt", 2) == [2.06147, 2.05343]
    with pytest.raises(MeasurementError, match="sample 3"):
        datasheet.sample_figures(values, "nf_mismatch", "tt", 3)


# printed figures
def test_read_printed(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("note: a remark\nk_min = 5.17936\nmu_min = 1.00003\n")
    assert datasheet.read_printed(path) == {"k_min": 5.17936, "mu_min": 1.00003}
    path.write_text("k_min = 5.17936\nmu_min = one\n")
    with pytest.raises(MeasurementError):
        datasheet.read_printed(path)
    path.write_text("k_min = 5.17936\nsomething else\n")
    with pytest.raises(MeasurementError):
        datasheet.read_printed(path)
    with pytest.raises(MeasurementError):
        datasheet.read_printed(tmp_path / "absent.log")


# coil Q at 1 nH
def test_coil_quality_at_one_nanohenry():
    [(name, l_nh, rs, q)] = datasheet.coil_rows({"coil_test": 1.0})
    assert (name, l_nh) == ("coil_test", 1.0)
    assert rs == pytest.approx(2.48, abs=0.005)
    assert q == pytest.approx(10.8, abs=0.1)


# netlist of a run
def test_netlist_of(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench sparams\n* lna_core, extracted by Magic\n.subckt lna_core a b\n"
        "X0 d g s b sg13_lv_nmos w=2.4u l=0.13u pre_layout=0 rfmode=1\n"
        "X1 d g s b sg13_lv_nmos w=2.4u l=0.13u pre_layout=0 rfmode=1\n"
        "X2 d g s b sg13_lv_nmos w=2.4u l=0.13u pre_layout=0\n.ends\n")
    assert datasheet.netlist_of(tmp_path) == datasheet.Netlist("extracted", 2)
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench budget\n* lna_core\n.subckt lna_core a b\n"
        "xm1 d g s b sg13_lv_nmos w=2.4u l=0.13u ng=1 m=68 rfmode=1\n"
        "xm2 d g s b sg13_lv_nmos w=2.4u l=0.13u ng=1 m=48 rfmode=1\n.ends\n")
    assert datasheet.netlist_of(tmp_path) == datasheet.Netlist("schematic", 116)


# marked tables
def test_fill_replaces_between_markers():
    text = "a\n<!-- table x begin -->\nold\n<!-- table x end -->\nb\n"
    assert datasheet.fill(text, {"x": "new"}) == "a\n<!-- table x begin -->\nnew\n<!-- table x end -->\nb\n"
    with pytest.raises(MeasurementError):
        datasheet.fill(text, {"y": "new"})
    with pytest.raises(MeasurementError):
        datasheet.fill("<!-- table x end -->\n<!-- table x begin -->\n", {"x": "new"})


# open items
def test_read_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\nmodel      not built yet\nlna:spec:x  tool: seen\n")
    assert datasheet.read_pending(path) == [("model", "not built yet"), ("lna:spec:x", "tool: seen")]
    path.write_text("# only a comment\n")
    with pytest.raises(MeasurementError):
        datasheet.read_pending(path)


# reference source of a run's deck
def test_source_value(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\nvsup vdd 0 {vdd}\niref vdd iref 200u\nxdut rfin rfout vdd 0 iref lna\n")
    assert datasheet.source_value(deck, "iref") == pytest.approx(200e-6, rel=1e-12)
    deck.write_text("* run\niref vdd iref dc 0.24m\n")
    assert datasheet.source_value(deck, "iref") == pytest.approx(240e-6, rel=1e-12)
    deck.write_text("* run\niref vdd iref pwl(0 0 10n 200u)\n")
    with pytest.raises(MeasurementError):
        datasheet.source_value(deck, "iref")
    deck.write_text("* run\nvsup vdd 0 1.2\n")
    with pytest.raises(MeasurementError):
        datasheet.source_value(deck, "iref")


class FakeRun:
    """A run whose bench folders are given, for the table writers."""

    name = "corners"

    def __init__(self, folders):
        self.folders = folders

    def bench_dir(self, bench, corner):
        return self.folders[corner]

    def shown(self):
        return "signoff sim nokit"


def touchstone_of(s11_at_f0, s11_elsewhere=0.0):
    freq = np.linspace(5.0e9, 5.5e9, 51)
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11_elsewhere
    s[np.argmin(abs(freq - F0_HZ)), 0, 0] = s11_at_f0
    return freq, s


# input impedance from S11: 1/3 is 100 ohm, -1/3 is 25 ohm, j is a pure reactance
@pytest.mark.parametrize("s11, cell", [(1 / 3, "100.0 + j0.0"), (-1 / 3, "25.0 + j0.0"), (1j, "0.0 + j50.0"),
                                       (-1j, "0.0 - j50.0")])
def test_zin_known_answers(monkeypatch, s11, cell):
    monkeypatch.setattr(datasheet, "run_line", lambda *args: "run")
    text = datasheet.zin_text(None, {corner: touchstone_of(s11) for corner in datasheet.CORNERS})
    rows = [line for line in text.splitlines() if line.startswith("| tt |")]
    assert rows[0].split(" | ")[1] == cell
    assert rows[0].split(" | ")[2] == f"{min(50.0, complex(50 * (1 + s11) / (1 - s11)).real):.1f} to " \
                                      f"{max(50.0, complex(50 * (1 + s11) / (1 - s11)).real):.1f}"


def test_zin_without_the_centre_point_fails():
    freq = np.linspace(5.0e9, 5.5e9, 50)
    data = (freq, np.zeros((freq.size, 2, 2), dtype=complex))
    with pytest.raises(MeasurementError, match="no point"):
        datasheet.zin_text(None, {corner: data for corner in datasheet.CORNERS})


# the current table: a fresh layout, drain line figures from each corner's post.log
def test_currents_table(tmp_path, monkeypatch):
    import subprocess
    import sys
    gds = tmp_path / "lna_core.gds"
    drawn = subprocess.run([sys.executable, str(datasheet.ROOT / "layout" / "lna_core.py"), "--out", str(gds)],
                           capture_output=True, text=True, timeout=120)
    assert drawn.returncode == 0, drawn.stderr
    folders = {}
    for number, corner in enumerate(datasheet.CORNERS):
        folders[corner] = tmp_path / corner
        folders[corner].mkdir()
        (folders[corner] / "post.log").write_text(
            f"drain_line_dc_ma = {6 + number}\ndrain_line_rf_rms_ma = 4.5\ndrain_line_rms_ma = 7.25\n")
    monkeypatch.setattr(datasheet, "run_line", lambda *args: "run")
    text = datasheet.currents_text(FakeRun(folders), gds=str(gds))
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ") for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| Path") and not line.startswith("| Corner")}
    assert set(rows) >= {"vdd", "vddc", "drain", "mid", "src", "iref", "mbs", "vss", "tt", "ff_cold"}
    # the drain's via levels: three cuts a strip, one TopVia1
    assert rows["drain"][2] == "7.950"
    assert rows["drain"][4].startswith("3 (") and rows["drain"][8].startswith("1 (")
    assert "(0 of " in text
    assert rows["ff_cold"][1:] == ["9.00", "4.50", "7.25 |"]
