# ----------------------------------------------------------------------------
# test_p1db.py  compression point and tone amplitude against known answers
# ----------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from benchfiles import ROOT, even_grid, figures_printed, write_wrdata
from lna import p1db
from lna.data import MeasurementError

LEVELS = np.arange(-30, -17, 1.0)
OMEGA = 2 * math.pi * 5.25e9
NAMES = ["time", "v(rfout)", "v(xdut.drain)", "v(xdut.xcore.mid)", "v(xdut.src)", "i_drain_line"]
# available power to EMF to output: G = 20 log10(Av) + 6.0206
MATCH_DB = 10 * math.log10(4.0)


def knee_gains(knee_dbm=-24.0, slope=1 / 2.6, low_db=14.0):
    """Flat gain, then falling linearly in dB above the knee."""
    return low_db - np.maximum(0.0, LEVELS - knee_dbm) * slope


# bench timing
def test_timing_matches_bench():
    text = (ROOT / "benches" / "p1db.sp").read_text()
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", text, re.MULTILINE)
    assert tran, "tran line of benches/p1db.sp"
    assert tran.group(1) == "4p" and tran.group(3) == "4p"
    assert p1db.STEP_S == pytest.approx(4e-12, rel=1e-12)
    assert tran.group(2) == "78n"
    assert len(LEVELS) * p1db.HOLD_S == pytest.approx(78e-9, rel=1e-12)
    points = re.findall(r"(\S+?)n?\s+\{emf\((-?\d+)\)\}", text)
    holds = {}
    for time_text, level in points:
        holds.setdefault(int(level), []).append(float(time_text))
    assert sorted(holds) == [int(level) for level in LEVELS]
    # each level holds up to the end of its window
    for number, level in enumerate(LEVELS[:-1], 1):
        assert max(holds[int(level)]) == pytest.approx(6.0 * number, abs=1e-9)
    assert np.array_equal(p1db.LEVELS_DBM, LEVELS)


# level windows
def test_level_windows():
    windows = p1db.level_windows()
    assert len(windows) == 13
    assert windows[0][0] == pytest.approx(2e-9, abs=1e-15)
    assert windows[0][1] == pytest.approx(6e-9, abs=1e-15)
    assert windows[-1][0] == pytest.approx(74e-9, abs=1e-15)
    assert windows[-1][1] == pytest.approx(78e-9, abs=1e-15)
    for start, stop in windows:
        assert (stop - start) * 5.25e9 == pytest.approx(21.0, abs=1e-9)


# EMF of a level
def test_source_amplitude():
    assert p1db.source_amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert p1db.source_amplitude(-18) == pytest.approx(0.02 * 10 ** (12 / 20), rel=1e-12)
    assert p1db.source_amplitude(0) == pytest.approx(math.sqrt(0.4), rel=1e-12)


# knee between grid points
def test_compression_between_levels():
    level, compressed = p1db.compression_point(LEVELS, knee_gains())
    assert compressed is True
    assert level == pytest.approx(-21.4, abs=1e-9)


# smooth compression curve
def test_compression_of_smooth_curve():
    # drop = 10 log10(1 + scale 10^(L/10))
    # 1 dB more at -21.4 than at -30
    scale = (10 ** 0.1 - 1) / (10 ** -2.14 - 10 ** 0.1 * 10 ** -3.0)
    gains = 15.0 - 10 * np.log10(1 + scale * 10 ** (LEVELS / 10))
    level, compressed = p1db.compression_point(LEVELS, gains)
    assert compressed is True
    assert level == pytest.approx(-21.4, abs=0.05)


# never compresses
def test_no_compression():
    gains = 14.0 - 0.05 * (LEVELS + 30)
    assert p1db.compression_point(LEVELS, gains) == (-18.0, False)


# judged against the lowest level
def test_rising_then_falling_gain():
    gains = np.array([15.0, 15.3, 15.6, 15.8, 15.6, 15.0, 14.5, 14.2, 13.9, 13.5, 13.0, 12.5, 12.0])
    level, compressed = p1db.compression_point(LEVELS, gains)
    assert compressed is True
    # 14.2 at -23 to 13.9 at -22 crosses 14.0 two thirds along
    assert level == pytest.approx(-23 + 2 / 3, abs=1e-9)


# first crossing counts
def test_first_crossing():
    gains = np.full(13, 15.0)
    gains[5] = 13.5
    gains[9:] = 13.0
    level, compressed = p1db.compression_point(LEVELS, gains)
    assert compressed is True
    # 15.0 at -26 to 13.5 at -25 crosses 14.0 two thirds along
    assert level == pytest.approx(-26 + 2 / 3, abs=1e-9)


# exact drop on a level
def test_drop_on_a_level():
    gains = np.full(13, 15.0)
    gains[7:] = 14.0
    assert p1db.compression_point(LEVELS, gains) == (pytest.approx(-23.0, abs=1e-12), True)


# other drop
def test_three_decibel_drop():
    gains = knee_gains(knee_dbm=-26.0, slope=1.0)
    level, compressed = p1db.compression_point(LEVELS, gains, drop_db=3.0)
    assert compressed is True
    assert level == pytest.approx(-23.0, abs=1e-9)
    assert p1db.compression_point(LEVELS, gains)[0] == pytest.approx(-25.0, abs=1e-9)


@pytest.mark.parametrize("levels, gains", [
    ([-30.0], [14.0]),
    ([-30.0, -29.0], [14.0]),
    ([-30.0, -30.0, -28.0], [14.0, 14.0, 14.0]),
    ([-28.0, -29.0, -30.0], [14.0, 14.0, 14.0]),
    ([-30.0, -29.0, -28.0], [14.0, float("nan"), 14.0]),
])
def test_bad_sweep_fails(levels, gains):
    with pytest.raises(MeasurementError):
        p1db.compression_point(levels, gains)


def stepped_waveform(gains_db, step=4e-12):
    """Output, drain, mid, src and the drain line's current for known gains per level.

    The line carries 6 mA and a tone of 4 mA at -22 dBm, in step with the input."""
    time = even_grid(78e-9, step)
    emf = p1db.source_amplitude(LEVELS)
    output = emf * 10 ** ((np.asarray(gains_db) - MATCH_DB) / 20)
    drain = 0.2 * emf / p1db.source_amplitude(-22.0)
    # bench breakpoints, 100 ps ramps
    corners = [0.0]
    for number in range(1, 13):
        corners += [6e-9 * number, 6e-9 * number + 0.1e-9]
    corners.append(78e-9)
    index = [0] + [level for number in range(1, 13) for level in (number - 1, number)] + [12]
    output_envelope = np.interp(time, corners, output[index])
    drain_envelope = np.interp(time, corners, drain[index])
    out = 0.05 + output_envelope * np.sin(OMEGA * time) + 0.1 * output_envelope * np.sin(2 * OMEGA * time + 0.3)
    drain_node = 1.1 - drain_envelope * np.sin(OMEGA * time)
    mid_node = 0.4 - 0.05 * np.sin(OMEGA * time)
    src_node = np.full(time.size, 0.05)
    line = 6e-3 + 4e-3 * drain_envelope / 0.2 * np.sin(OMEGA * time + 0.7)
    return time, out, drain_node, mid_node, src_node, line


def write_stepped(path, gains_db, step=4e-12):
    time, *nodes = stepped_waveform(gains_db, step)
    return write_wrdata(path, NAMES, time, nodes)


# figures on the stepped waveform
def test_figures_of_stepped_waveform():
    time, out, drain, mid, src, line = stepped_waveform(knee_gains())
    result, compressed = p1db.figures(time, out, drain, mid, src, line)
    assert compressed is True
    assert result["ip1db_dbm"] == pytest.approx(-21.4, abs=0.01)
    assert result["gain_low_db"] == pytest.approx(14.0, abs=0.02)
    assert result["gain_high_db"] == pytest.approx(14.0 - 6 / 2.6, abs=0.02)
    assert result["drain_pk_v"] == pytest.approx(0.2, rel=3e-3)
    # least drain - mid at the top level's trough
    assert result["m2_vds_min_v"] == pytest.approx(0.7 - (0.2 * 10 ** (4 / 20) - 0.05), abs=1e-6)
    # at the top level's crest: 0.45 - 0.05, 1.1 + 0.317, 0.7 + 0.317 - 0.05
    assert result["m1_vds_max_v"] == pytest.approx(0.40, abs=1e-6)
    assert result["drain_max_v"] == pytest.approx(1.1 + 0.2 * 10 ** (4 / 20), abs=1e-6)
    assert result["m2_vds_max_v"] == pytest.approx(0.65 + 0.2 * 10 ** (4 / 20), abs=1e-6)
    # the drain line at -22 dBm: 6 mA with 4 mA peak, 1 dB more at -21 dBm
    assert result["drain_line_dc_ma"] == pytest.approx(6.0, abs=1e-3)
    assert result["drain_line_rf_rms_ma"] == pytest.approx(4 / math.sqrt(2), rel=2e-3)
    assert result["drain_line_rms_ma"] == pytest.approx(math.sqrt(36 + 8), rel=2e-3)


# the drain line's current over a window, both signs of its mean
@pytest.mark.parametrize("mean", [5e-3, -5e-3])
def test_line_current_known_answer(mean):
    time = even_grid(78e-9, 4e-12)
    current = mean + 3e-3 * np.sin(OMEGA * time) + 1e-3 * np.sin(2 * OMEGA * time)
    result = p1db.line_current(time, current, 50e-9, 50e-9 + 21 / 5.25e9)
    assert result["drain_line_dc_ma"] == pytest.approx(mean * 1e3, abs=1e-3)
    assert result["drain_line_rf_rms_ma"] == pytest.approx(math.sqrt(10 / 2), rel=1e-3)
    assert result["drain_line_rms_ma"] == pytest.approx(math.sqrt(25 + 10 / 2), rel=1e-3)


def spikes(order):
    """Flat nodes (drain 1.1, mid 0.4, src 0.05 V) with one-sample spikes.

    In the last level's window (74 to 78 ns): drain +0.3 and +0.2 V, a mid
    step of +0.06 V and a src dip of -0.04 or -0.08 V, placed in the given
    order. Outside it, larger ones that must not count."""
    time = even_grid(78e-9, 4e-12)
    drain, mid, src = np.full(time.size, 1.1), np.full(time.size, 0.4), np.full(time.size, 0.05)

    def at(t):
        return int(round(t / 4e-12))

    first, second = (0.3, 0.2) if order == "high_first" else (0.2, 0.3)
    drain[at(74.5e-9)] += first
    drain[at(77.9e-9)] += second
    mid[at(75.0e-9)] += 0.06
    src[at(76.0e-9)] -= 0.04 if order == "high_first" else 0.08
    # before the window, one sample out
    drain[at(73.996e-9)] += 1.0
    mid[at(40e-9)] += 0.5
    src[at(20e-9)] -= 0.5
    return time, drain, mid, src


# stress over the last window, both orders
@pytest.mark.parametrize("order", ["high_first", "high_last"])
def test_stress_known_peaks(order):
    time, drain, mid, src = spikes(order)
    result = p1db.stress(time, drain, mid, src, *p1db.level_windows()[-1])
    assert result["drain_max_v"] == pytest.approx(1.4, abs=1e-12)
    assert result["m2_vds_max_v"] == pytest.approx(1.0, abs=1e-12)
    # mid step: 0.46 - 0.05; src dip: 0.4 - 0.01 or 0.4 + 0.03
    assert result["m1_vds_max_v"] == pytest.approx(0.41 if order == "high_first" else 0.43, abs=1e-12)


# stress on a file through main
def test_main_prints_stress(tmp_path, capsys):
    time, out, *_, line = stepped_waveform(knee_gains())
    _, drain, mid, src = spikes("high_last")
    path = write_wrdata(tmp_path / "p1db.txt", NAMES, time, [out, drain, mid, src, line])
    assert p1db.main([str(path)]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["drain_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert printed["m2_vds_max_v"] == pytest.approx(1.0, abs=1e-6)
    assert printed["m1_vds_max_v"] == pytest.approx(0.43, abs=1e-6)
    # the whole run: 1.1 - 0.9 at 40 ns
    assert printed["m2_vds_min_v"] == pytest.approx(0.2, abs=1e-6)
    assert printed["ip1db_dbm"] == pytest.approx(-21.4, abs=0.01)


# stress window past the data
def test_stress_window_past_data_fails():
    time, drain, mid, src = spikes("high_first")
    keep = time <= 77e-9
    with pytest.raises(MeasurementError):
        p1db.stress(time[keep], drain[keep], mid[keep], src[keep], *p1db.level_windows()[-1])


# main on the stepped file
def test_main_prints_ip1db(tmp_path, capsys):
    path = write_stepped(tmp_path / "p1db.txt", knee_gains())
    assert p1db.main([str(path)]) == 0
    text = capsys.readouterr().out
    assert "note:" not in text
    printed = figures_printed(text)
    assert printed["ip1db_dbm"] == pytest.approx(-21.4, abs=0.01)
    assert printed["gain_low_db"] == pytest.approx(14.0, abs=0.02)


# main on a later knee
def test_main_prints_later_knee(tmp_path, capsys):
    path = write_stepped(tmp_path / "p1db.txt", knee_gains(knee_dbm=-21.0, slope=0.5))
    assert p1db.main([str(path)]) == 0
    assert figures_printed(capsys.readouterr().out)["ip1db_dbm"] == pytest.approx(-19.0, abs=0.01)


# main without compression
def test_main_notes_no_compression(tmp_path, capsys):
    path = write_stepped(tmp_path / "p1db.txt", np.full(13, 13.0))
    assert p1db.main([str(path)]) == 0
    text = capsys.readouterr().out
    assert "note:" in text
    printed = figures_printed(text)
    assert printed["ip1db_dbm"] == -18.0
    assert printed["gain_low_db"] == pytest.approx(13.0, abs=0.02)


# coarse grid in the file
def test_main_coarse_grid_fails(tmp_path):
    path = write_stepped(tmp_path / "p1db.txt", knee_gains(), step=5e-12)
    assert p1db.main([str(path)]) != 0


# one sample dropped
def test_gap_in_window_fails():
    time, out, drain, mid, src, line = stepped_waveform(knee_gains())
    keep = np.ones(time.size, dtype=bool)
    keep[int(round(40e-9 / 4e-12))] = False
    with pytest.raises(MeasurementError, match="step"):
        p1db.figures(time[keep], out[keep], drain[keep], mid[keep], src[keep], line[keep])


# truncated at a row boundary
def test_main_truncated_run_fails(tmp_path):
    path = write_stepped(tmp_path / "p1db.txt", knee_gains())
    lines = path.read_text().splitlines()
    # ends at 76 ns
    path.write_text("\n".join(lines[:1 + int(round(76e-9 / 4e-12)) + 1]) + "\n")
    assert p1db.main([str(path)]) != 0


# truncated inside a row
def test_main_cut_row_fails(tmp_path):
    path = write_stepped(tmp_path / "p1db.txt", knee_gains())
    text = path.read_text()
    path.write_text(text[:len(text) - 20])
    assert p1db.main([str(path)]) != 0


# missing column
@pytest.mark.parametrize("missing", NAMES[1:])
def test_main_missing_column_fails(tmp_path, capsys, missing):
    time, *nodes = stepped_waveform(knee_gains())
    names = [name for name in NAMES if name != missing]
    kept = [node for name, node in zip(NAMES[1:], nodes) if name != missing]
    path = write_wrdata(tmp_path / "p1db.txt", names, time, kept)
    assert p1db.main([str(path)]) != 0
    assert missing in capsys.readouterr().err


# missing file
def test_main_missing_file_fails(tmp_path):
    assert p1db.main([str(tmp_path / "absent.txt")]) != 0
