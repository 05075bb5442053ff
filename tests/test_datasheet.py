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
    # the drain's via levels: three cuts a strip on each of 24 strips, one TopVia1 a
    # strip, four TopVia2 into the line; each cell gives all cuts, use, use with one lost
    assert rows["drain"][2] == "7.950"
    assert rows["drain"][4].startswith("72 (0.28; ") and rows["drain"][8].startswith("24 (")
    assert rows["drain"][9] == "4 (0.20; 0.40)"
    assert rows["iref"][4].startswith("2 (0.31; 0.6")
    assert rows["drain"][-1].strip("| ") == "TopVia1: open"
    assert "(0 of " in text and "items above 1 with one cut lost" in text
    assert rows["ff_cold"][1:] == ["9.00", "4.50", "7.25 |"]


# ---- the pad, the ESD zaps and runs beside the corner run ------------------------

PAD_CELLS = ("* The cells of bench {bench}\n* lna_pad, extracted by the project\n* lna_pad\n"
             ".subckt lna_pad rfin vdd vss\nCw7 rfin vss 0.13173p\nxdvss vdd rfin vss diodevss_4kv\n.ends lna_pad\n")
CORE_CELLS = ("* lna_core, extracted by Magic\n.subckt lna_core in src vss\n"
              "X0 d g s b sg13_lv_nmos w=2.4u l=0.13u pre_layout=0 rfmode=1\n.ends\n")


# the pad beside the core, or alone, in a cells file
def test_netlist_of_with_the_pad(tmp_path):
    (tmp_path / "cells.spice").write_text(PAD_CELLS.format(bench="esd") + "\n" + CORE_CELLS)
    netlist = datasheet.netlist_of(tmp_path)
    assert netlist == datasheet.Netlist("extracted", 1, "extracted")
    assert netlist.shown() == ("extracted core (Magic, capacitance), 1 transistor fingers on the kit's RF device "
                               "model (rfmode=1), and extracted pad (layout/pad_extract.py, capacitance)")
    (tmp_path / "cells.spice").write_text(PAD_CELLS.format(bench="padcap"))
    netlist = datasheet.netlist_of(tmp_path)
    assert netlist == datasheet.Netlist("none", 0, "extracted")
    assert netlist.shown() == "extracted pad (layout/pad_extract.py, capacitance), no core"
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench budget\n* lna_pad\n.subckt lna_pad rfin vdd vss\n.ends lna_pad\n\n"
        "* lna_core\n.subckt lna_core in src vss\n.ends\n")
    assert datasheet.netlist_of(tmp_path) == datasheet.Netlist("schematic", 0, "schematic")


def fake_run(tmp_path, monkeypatch, name, benches, corners, values=None, cells=None):
    """A Run whose folder lies under tmp_path, with values.csv and a cells file at each corner."""
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    run = datasheet.Run(name, datasheet.CONFIG, tuple(benches), tuple(corners))
    (run.folder / "spec").mkdir(parents=True)
    if values is not None:
        (run.folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for bench in benches:
        for corner in corners:
            run.bench_dir(bench, corner).mkdir(parents=True)
            if cells is not None:
                (run.bench_dir(bench, corner) / "cells.spice").write_text(cells.format(bench=bench))
    return run


# each zap's figures: M1's gate-source peak is largest at z1, the rail clamp's at z3
ESD_ZAP_FIGURES = {
    "vgs_m1_v": (3.3819, 1.0512, 2.1077, 0.9046),
    "vgs_m2_v": (1.34655, 0.7, 1.9, 0.5),
    "cin_v": (6.48766, 5.1, 6.2, 4.0),
    "cex_v": (3.3819, 1.0512, 2.1077, 0.9046),
    "cg2_v": (2.11877, 0.4, 2.5, 0.3),
    "cdec_v": (2.11879, 0.4, 2.5, 0.3),
    "diode_rev_v": (8.29384, 7.9, 8.1, 8.4),
    "rail_v": (2.11882, 0.4, 2.5, 0.3),
    "clamp_ma": (6.36655, 12.04, 3.0, 2.0),
    "rail_clamp_a": (1.28263, 0.01, 1.31, 0.02),
    "zap_a": (1.3333, 1.3291, 1.3312, 1.3301),
    "rise_ns": (2.81, 2.79, 2.80, 2.82),
}


def esd_post(drop=None):
    worst = {name: max(values) for name, values in ESD_ZAP_FIGURES.items() if name not in ("zap_a", "rise_ns")}
    worst["vgs_max_v"] = max(worst["vgs_m1_v"], worst["vgs_m2_v"])
    worst["mim_max_v"] = max(worst[name] for name in ("cin_v", "cex_v", "cg2_v", "cdec_v"))
    lines = [f"{name} = {value}" for name, value in worst.items()]
    for number in range(4):
        lines += [f"z{number + 1}_{name} = {values[number]}" for name, values in ESD_ZAP_FIGURES.items()]
    return "\n".join(line for line in lines if line.split(" = ")[0] != drop) + "\n"


ESD_VALUES = "esd_vgs,tt,3.3819,V,configured\nesd_mim,tt,6.48766,V,configured\nesd_diode,tt,8.4,V,configured\n"
ESD_LIMITS = {
    "esd_vgs": {"figure": "esd.vgs_max_v", "max": 4, "unit": "V", "corners": ["tt"]},
    "esd_mim": {"figure": "esd.mim_max_v", "max": 12, "unit": "V", "corners": ["tt"]},
    "esd_diode": {"figure": "esd.diode_rev_v", "max": 11.28, "unit": "V", "corners": ["tt"]},
}


def esd_run(tmp_path, monkeypatch, values=ESD_VALUES, post=None):
    run = fake_run(tmp_path, monkeypatch, "esd", ["esd"], ["tt"], values, PAD_CELLS + "\n" + CORE_CELLS)
    (run.bench_dir("esd", "tt") / "post.log").write_text(esd_post() if post is None else post)
    return run


def table_rows(text):
    """Cells of each body row of the first markdown table in text, by its first cell."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("| "):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


# each zap's column, the largest and the row's limit
def test_esd_table(tmp_path, monkeypatch):
    text = datasheet.esd_text(esd_run(tmp_path, monkeypatch), ESD_LIMITS)
    rows = table_rows(text)
    assert rows["Peak"] == ["z1: rfin to vss, positive", "z2: rfin to vss, negative", "z3: rfin to vdd, positive",
                            "z4: rfin to vdd, negative", "Largest", "Sign-off row"]
    assert rows["M1 gate-source (V)"] == ["3.38", "1.05", "2.11", "0.90", "3.38", "esd_vgs: at most 4 V"]
    assert rows["M2 gate-source (V)"] == ["1.35", "0.70", "1.90", "0.50", "1.90", "esd_vgs: at most 4 V"]
    assert rows["Cin (V)"][4:] == ["6.49", "esd_mim: at most 12 V"]
    assert rows["Idle primary diode, reverse (V)"] == ["8.29", "7.90", "8.10", "8.40", "8.40",
                                                       "esd_diode: at most 11.28 V"]
    assert rows["Die's vdd over vss (V)"][4:] == ["2.50", ""]
    assert rows["Secondary clamp at M1's gate, current (mA)"] == ["6.4", "12.0", "3.0", "2.0", "12.0", ""]
    assert rows["Rail clamp, current (A)"] == ["1.283", "0.010", "1.310", "0.020", "1.310", ""]
    assert rows["Tester, peak current (A)"] == ["1.333", "1.329", "1.331", "1.330", "", ""]
    assert rows["Tester, 10 to 90 % rise (ns)"] == ["2.81", "2.79", "2.80", "2.82", "", ""]
    assert len(rows) == 1 + len(datasheet.ESD_FIGURES)
    assert text.endswith("`signoff sim benches/datasheet.toml esd --corner tt --samples 0 -j 2 --out "
                         "build/datasheet/esd` (esd at tt), extracted core (Magic, capacitance), 1 transistor fingers "
                         "on the kit's RF device model (rfmode=1), and extracted pad (layout/pad_extract.py, "
                         "capacitance).")


# a zap's figure, a largest figure or a row missing, or post.log and values.csv apart
@pytest.mark.parametrize("drop, values, message", [
    ("z3_cdec_v", ESD_VALUES, "z3_cdec_v"),
    ("z2_rise_ns", ESD_VALUES, "z2_rise_ns"),
    ("rail_v", ESD_VALUES, "rail_v"),
    ("vgs_max_v", ESD_VALUES, "vgs_max_v"),
    (None, ESD_VALUES.replace("esd_mim,tt,6.48766", "esd_mim,tt,6.6"), "esd_mim"),
    (None, ESD_VALUES.replace("esd_diode,tt,", "esd_diode,ss_hot,"), "esd_diode"),
])
def test_esd_table_missing_or_apart_fails(tmp_path, monkeypatch, drop, values, message):
    run = esd_run(tmp_path, monkeypatch, values, esd_post(drop))
    with pytest.raises(MeasurementError, match=message):
        datasheet.esd_text(run, ESD_LIMITS)


PADCAP_LOG = ("Circuit: * run at {corner}\n\nNo. of Data Rows : 1\npad_c_ff = {value}\n"
              "Note: Simulation executed from .control section \n")


def padcap_run(tmp_path, monkeypatch, figures):
    run = fake_run(tmp_path, monkeypatch, "padcap", ["padcap"], datasheet.CORNERS, cells=PAD_CELLS)
    for corner, value in figures.items():
        (run.bench_dir("padcap", corner) / "run.log").write_text(PADCAP_LOG.format(corner=corner, value=value))
    return run


# the pad's capacitance at each corner, from the deck's own print
def test_pad_table(tmp_path, monkeypatch):
    figures = {"tt": "2.6662870838e+02", "ss_cold": "2.6134e+02", "ss_hot": "272.62", "ff_cold": "2.5968e+02"}
    text = datasheet.pad_text(padcap_run(tmp_path, monkeypatch, figures))
    rows = table_rows(text)
    assert rows["Corner"] == ["Capacitance at rfin, 5.25 GHz (fF)"]
    assert {corner: rows[corner] for corner in datasheet.CORNERS} == {
        "tt": ["266.6"], "ss_cold": ["261.3"], "ss_hot": ["272.6"], "ff_cold": ["259.7"]}
    assert text.endswith("(padcap at tt, ss_cold, ss_hot, ff_cold), extracted pad (layout/pad_extract.py, "
                         "capacitance), no core.")


# a corner without its figure, or a pad that reads inductive
@pytest.mark.parametrize("figures, message", [
    ({"tt": "266.6", "ss_cold": "261.3", "ff_cold": "259.7"}, "ss_hot"),
    ({"tt": "266.6", "ss_cold": "261.3", "ss_hot": "nan-ish", "ff_cold": "259.7"}, "not a number"),
    ({"tt": "266.6", "ss_cold": "-261.3", "ss_hot": "272.6", "ff_cold": "259.7"}, "inductive"),
])
def test_pad_table_missing_fails(tmp_path, monkeypatch, figures, message):
    run = padcap_run(tmp_path, monkeypatch, figures)
    if "ss_hot" not in figures:
        (run.bench_dir("padcap", "ss_hot") / "run.log").write_text("Circuit: * run at ss_hot\n")
    with pytest.raises(MeasurementError, match=message):
        datasheet.pad_text(run)


def pad_report():
    return {
        "version": "1.6c", "verdict": "PASS",
        "figures": {"lna_pad.area_um2": 17854.2315, "lna_pad.wiring_fF": 707.74412, "spec.s21": 12.3462},
        "checks": {
            "drc": {"status": "pass", "items": [{"name": "lna_pad", "status": "pass", "text": "no violation"}]},
            "lvs": {"status": "pass", "items": [{"name": "lna_pad", "status": "pass",
                                                 "text": "7 devices and 3 ports match"}]},
            "spec": {"status": "pass", "items": [
                {"name": "corners", "status": "pass", "text": "tt, ss_cold, ss_hot, ff_cold"},
                {"name": "s21", "status": "pass", "text": "12.3462 dB (at least 12) at ss_hot"}]},
        },
    }


# the pad's sign-off results from its report.json
def test_pad_layout_table():
    text = datasheet.pad_layout_text(pad_report(), "signoff run signoff/lna_pad.toml -j 2")
    assert table_rows(text) == {
        "Item": ["Result"],
        "Area, bounding box": ["17854 um2"],
        "DRC (kit deck)": ["pass: no violation"],
        "LVS": ["pass: 7 devices and 3 ports match"],
        "Extracted wiring": ["708 fF"],
        "S21 row with the extracted pad": ["pass: 12.3462 dB (at least 12) at ss_hot"],
        "Verdict": ["PASS"],
    }
    assert text.endswith("From build/signoff/lna_pad/report.json of `signoff run signoff/lna_pad.toml -j 2` "
                         "(signoff 1.6c).")


# an item of another cell, or a figure missing
def test_pad_layout_table_missing_fails():
    report = pad_report()
    report["checks"]["lvs"]["items"][0]["name"] = "lna_core"
    with pytest.raises(MeasurementError, match="lvs"):
        datasheet.pad_layout_text(report, "signoff run")
    report = pad_report()
    del report["figures"]["lna_pad.wiring_fF"]
    with pytest.raises(MeasurementError, match="wiring"):
        datasheet.pad_layout_text(report, "signoff run")


ELECTRICAL_LIMITS = {
    "s21": {"figure": "sparams.s21_min_db", "min": 12, "unit": "dB", "about": "S21, lowest over the band"},
    "esd_vgs": {"figure": "esd.vgs_max_v", "max": 4, "unit": "V", "corners": ["tt"], "about": "gate-source"},
}


def electrical_runs(tmp_path, monkeypatch, esd_values=ESD_VALUES):
    corners = fake_run(tmp_path, monkeypatch, "corners", ["sparams"], datasheet.CORNERS,
                       "s21,tt,15.2397,dB,configured\ns21,ss_cold,14.7202,dB,configured\n"
                       "s21,ss_hot,13.918,dB,configured\ns21,ff_cold,15.9472,dB,configured\n")
    mismatch = fake_run(tmp_path, monkeypatch, "mismatch", ["sparams"], ["tt"],
                        "s21_mismatch,tt sample 1,15.3,dB,configured\n")
    esd_values_run = fake_run(tmp_path, monkeypatch, "esd", ["esd"], ["tt"], esd_values)
    return corners, mismatch, esd_values_run


# a row whose bench is not in the corner run reads from the run that holds it
def test_electrical_table_reads_esd_rows_from_the_esd_run(tmp_path, monkeypatch):
    corners, mismatch, esd = electrical_runs(tmp_path, monkeypatch)
    text = datasheet.electrical_table(corners, mismatch, ELECTRICAL_LIMITS, ["sparams", "esd"], others=(esd,))
    rows = table_rows(text)
    assert rows["s21"] == ["S21, lowest over the band", "sparams", "at least 12 dB", "15.24", "14.72", "13.92", "15.95"]
    assert rows["esd_vgs"] == ["gate-source", "esd", "at most 4 V", "3.38", "", "", ""]


# no run holds the bench, the run lacks the row's corner, or its values.csv the row
def test_electrical_table_esd_rows_missing_fail(tmp_path, monkeypatch):
    corners, mismatch, esd = electrical_runs(tmp_path, monkeypatch, ESD_VALUES.replace("esd_vgs", "esd_other"))
    with pytest.raises(MeasurementError, match="no run holds bench esd"):
        datasheet.electrical_table(corners, mismatch, ELECTRICAL_LIMITS, ["sparams", "esd"])
    with pytest.raises(MeasurementError, match="row esd_vgs: no figure"):
        datasheet.electrical_table(corners, mismatch, ELECTRICAL_LIMITS, ["sparams", "esd"], others=(esd,))
    limits = {**ELECTRICAL_LIMITS, "esd_vgs": {**ELECTRICAL_LIMITS["esd_vgs"], "corners": ["tt", "ss_hot"]}}
    with pytest.raises(MeasurementError, match="no corner ss_hot"):
        datasheet.electrical_table(corners, mismatch, limits, ["sparams", "esd"], others=(esd,))


# ---- the model's sets at every corner ---------------------------------------------

# the thirteen corners with a set are every crossing of the supply and temperature
# ranges with each process, passives paired with the transistors, and tt at 1.2 V, 27 C
def test_set_corners_are_every_crossing():
    described = datasheet.corners_of(datasheet.SETS_CONFIG)
    corners = datasheet.CORNERS + datasheet.SET_CORNERS
    assert len(set(corners)) == 13
    pairs = {"tt": None, "ss": "wcs", "ff": "bcs"}
    seen = set()
    for name in corners:
        corner = described[name]
        assert corner.get("res") == corner.get("cap") == pairs[corner["process"]], name
        seen.add((corner["process"], corner["vdd"], corner["temp"]))
    assert seen == {(process, vdd, temp) for process in pairs for vdd in (1.08, 1.32) for temp in (-40, 85)} \
        | {("tt", 1.2, 27)}
    makefile = (datasheet.ROOT / "Makefile").read_text()
    assert f"MODEL_CROSSINGS = {' '.join(datasheet.SET_CORNERS)}\n" in makefile


def model_sets_runs(tmp_path, monkeypatch, sets_values=None, sets_s21_err=0.0102):
    described = datasheet.corners_of(datasheet.SETS_CONFIG)
    monkeypatch.setattr(datasheet, "corners_of", lambda path: described)
    monkeypatch.setattr(datasheet, "run_line", lambda run, benches, corners: f"run {run.name}")
    values = "".join(f"model_s21,{c},{0.001 * n:g},dB,configured\nmodel_params,{c},0,%,configured\n"
                     for n, c in enumerate(datasheet.CORNERS))
    corner_run = fake_run(tmp_path, monkeypatch, "corners", ["model"], datasheet.CORNERS, values)
    if sets_values is None:
        sets_values = "".join(f"model_s21,{c},{sets_s21_err if c == 'tt_hot_lv' else 0.0003:g},dB,configured\n"
                              f"model_params,{c},{0.5 if c == 'ff_hot_lv' else 0:g},%,configured\n"
                              for c in datasheet.SET_CORNERS)
    sets_run = fake_run(tmp_path, monkeypatch, "model_sets", ["model"], datasheet.SET_CORNERS, sets_values)
    for run, corners in ((corner_run, datasheet.CORNERS), (sets_run, datasheet.SET_CORNERS)):
        found = {where: value for row, entries in read_values(run.folder / "spec" / "values.csv").items()
                 if row == "model_s21" for where, value, _ in entries}
        for corner in corners:
            (run.bench_dir("model", corner) / "command.log").write_text(
                f"s21_extracted_db = 14.1\ns21_committed_db = 14.09\nnote: a note\n"
                f"s21_err_db = {found.get(corner, 9.0):g}\n")
    return corner_run, sets_run


MODEL_LIMITS = {"model_s21": {"figure": "model.s21_err_db", "max": 0.5, "unit": "dB"},
                "model_params": {"figure": "model.params_drift_pct", "max": 1, "unit": "%"},
                "iip3": {"figure": "model.iip3_dbm", "min": -10, "unit": "dBm", "stretch": True},
                "s21": {"figure": "sparams.s21_min_db", "min": 12, "unit": "dB"}}


# one row a corner, the sign-off corners from the corner run and the nine from theirs
def test_model_sets_table(tmp_path, monkeypatch):
    corner_run, sets_run = model_sets_runs(tmp_path, monkeypatch)
    text = datasheet.model_sets_text(corner_run, sets_run, MODEL_LIMITS)
    rows = table_rows(text)
    assert list(rows)[1:] == list(datasheet.CORNERS + datasheet.SET_CORNERS)
    assert rows["Corner"][6:8] == ["model_s21 (dB), at most 0.5 dB", "model_params (%), at most 1 %"]
    assert rows["ss_cold"] == ["ss", "wcs", "1.08", "-40", "14.10", "14.09", "0.0010", "0.00000", "corners"]
    assert rows["tt_hot_lv"] == ["tt", "typical", "1.08", "85", "14.10", "14.09", "0.0102", "0.00000", "model_sets"]
    assert rows["ff_hot_lv"][1:4] == ["bcs", "1.08", "85"] and rows["ff_hot_lv"][7] == "0.50000"
    assert "Every binding model row is met at each of the nine corners in the run model_sets." in text


# a model row missed at one of the nine corners is named from values.csv, a stretch row is not
def test_model_sets_table_names_a_miss(tmp_path, monkeypatch):
    corner_run, sets_run = model_sets_runs(tmp_path, monkeypatch, sets_s21_err=0.77)
    text = datasheet.model_sets_text(corner_run, sets_run, MODEL_LIMITS)
    assert "Missed in the run model_sets: model_s21 0.77 at tt_hot_lv (at most 0.5 dB)." in text
    assert "Every binding" not in text and "iip3" not in text


# a corner with no figure, or a log that values.csv contradicts, fails
def test_model_sets_table_missing_or_apart_fails(tmp_path, monkeypatch):
    values = "".join(f"model_s21,{c},0.0003,dB,configured\nmodel_params,{c},0,%,configured\n"
                     for c in datasheet.SET_CORNERS if c != "tt_cold_hv")
    corner_run, sets_run = model_sets_runs(tmp_path / "a", monkeypatch, values)
    with pytest.raises(MeasurementError, match="no figure at tt_cold_hv"):
        datasheet.model_sets_text(corner_run, sets_run, MODEL_LIMITS)
    corner_run, sets_run = model_sets_runs(tmp_path / "b", monkeypatch)
    (sets_run.bench_dir("model", "ss_hot_hv") / "command.log").write_text(
        "s21_extracted_db = 14.1\ns21_committed_db = 14.09\ns21_err_db = 0.2\n")
    with pytest.raises(MeasurementError, match="ss_hot_hv"):
        datasheet.model_sets_text(corner_run, sets_run, MODEL_LIMITS)
