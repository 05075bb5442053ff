# ----------------------------------------------------------------------------
# test_powerdown.py  off current and wake-up time of the powerdown run
# ----------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from benchfiles import ROOT, even_grid, figures_printed, write_wrdata
from lna import powerdown
from lna.data import MeasurementError

OMEGA = 2 * math.pi * 5.25e9
VDD = 1.2
FINAL = 6e-3
BAND = 0.8e-3
TAU = 40e-9
OFF = 20e-9


def gain_pair(band=BAND, final=FINAL):
    """Two ac points whose secant puts 0.5 dB on `band`: 1 dB over twice the band."""
    return final, 5.0, final - 2 * band, 5.0 / 10 ** (1 / 20)


def wake_run(step=0.5e-9, stop=1900e-9, approach=-1, tau=TAU, off=OFF, off_slope=0.0):
    """On, off from 20 ns, on again from 400.05 ns with exponential settling.

    approach -1 rises from zero current to the final; +1 falls onto it from 2x."""
    # pd falls in 100 ps, through VDD / 2 at 400.05 ns
    time = np.union1d(np.arange(0, stop + step / 2, step), [400e-9, 400.1e-9])
    pd = np.where(time > 20.05e-9, VDD * np.clip((400.1e-9 - time) / 0.1e-9, 0, 1), 0.0)
    since = np.clip(time - powerdown.PD_FALL_S, 0, None)
    icore = np.where(time < 20.05e-9, FINAL,
                     np.where(time < powerdown.PD_FALL_S, 0.0,
                              FINAL * (1 + approach * np.exp(-since / tau))))
    idd = np.where(time < powerdown.PD_FALL_S, off + off_slope * time, 0.0) + icore
    return time, pd, idd, icore


def wake_answer(tau=TAU, band=BAND):
    # FINAL exp(-t / tau) = band
    return tau * math.log(FINAL / band)


def tone_run(start_on=0.0, start_wake=560e-9, amplitude_on=0.05, amplitude_wake=0.05 / 10 ** (0.3 / 20)):
    """4 ps steps through both tones, a coarse step between."""
    fine_on = start_on + even_grid(20e-9, 4e-12)
    fine_wake = start_wake + even_grid(20e-9, 4e-12)
    between = np.arange(fine_on[-1] + 1e-9, fine_wake[0] - 1e-10, 1e-9)
    time = np.concatenate([fine_on, between, fine_wake])
    amplitude = np.where(time >= start_wake, amplitude_wake, np.where(time <= fine_on[-1], amplitude_on, 0.0))
    return time, amplitude * np.sin(OMEGA * time)


def tone_gain(amplitude):
    return 10 * math.log10((amplitude ** 2 / 100) / 1e-6)


# bench timing
def test_timing_matches_bench():
    text = (ROOT / "benches" / "powerdown.sp").read_text()
    assert re.search(r"pwl\(0 0 20n 0 20\.1n \{vdd\} 400n \{vdd\} 400\.1n 0\)", text)
    assert powerdown.PD_FALL_S == pytest.approx(400.05e-9)
    assert "tran 1n 1900n 0 2n" in text
    assert powerdown.FINAL_WINDOW_S[1] == pytest.approx(1900e-9)
    assert powerdown.OFF_WINDOW_S[1] <= powerdown.PD_FALL_S
    assert re.search(r"let after = time gt 400\.05n", text)
    assert re.search(r"vsig_on\s+\S+\s+\S+\s+sin\(0 20m 5\.25e9 0\)", text)
    assert re.search(r"vsig_end\s+\S+\s+0\s+sin\(0 -20m 5\.25e9 8n\)", text)
    # the first tone: whole cycles, and read before it stops
    assert 5.25e9 * 8e-9 == pytest.approx(42)
    assert powerdown.READ_DELAY_S + powerdown.READ_CYCLES / 5.25e9 <= 8e-9
    assert "let stop = start + 20n" in text
    assert "alter ibg dc = 160u" in text and "alter ibg dc = 200u" in text


# band from the two ac runs
def test_band_known_answer():
    assert powerdown.band_from_gain(*gain_pair()) == pytest.approx(BAND, rel=1e-9)


def test_band_halves_with_twice_the_drop():
    on, gain_on, low, _ = gain_pair()
    assert powerdown.band_from_gain(on, gain_on, low, gain_on / 10 ** (2 / 20)) == pytest.approx(BAND / 2)


@pytest.mark.parametrize("pair", [
    (4e-3, 5.0, 6e-3, 4.0),      # currents swapped
    (6e-3, 4.0, 4e-3, 5.0),      # gain rises as the current falls
    (6e-3, 5.0, 0.0, 4.0),       # no current in the second run
    (6e-3, 0.0, 4e-3, 4.0),      # no gain
])
def test_band_bad_pairs_fail(pair):
    with pytest.raises(MeasurementError):
        powerdown.band_from_gain(*pair)


# wake-up time, both ways onto the final value
@pytest.mark.parametrize("approach", [-1, 1])
def test_wake_time_known_answer(approach):
    time, pd, idd, icore = wake_run(approach=approach)
    fall = powerdown.falling_edge(time, pd, VDD / 2)
    wake = powerdown.settle_time(time, icore, FINAL, BAND, powerdown.PD_FALL_S) - fall
    assert wake == pytest.approx(wake_answer(), abs=0.1e-9)


def test_wake_time_doubles_with_tau():
    time, pd, idd, icore = wake_run(tau=2 * TAU, stop=2400e-9)
    wake = powerdown.settle_time(time, icore, FINAL, BAND, powerdown.PD_FALL_S) - powerdown.PD_FALL_S
    assert wake == pytest.approx(2 * wake_answer(), rel=0.01)


def test_last_excursion_counts():
    # back inside the band, then out again at 800 ns: the later exit sets the time
    time, pd, idd, icore = wake_run()
    icore = np.where((time > 800e-9) & (time < 810e-9), FINAL - 2 * BAND, icore)
    wake = powerdown.settle_time(time, icore, FINAL, BAND, powerdown.PD_FALL_S)
    assert 809e-9 < wake <= 810.5e-9


def test_never_settles_fails():
    time, pd, idd, icore = wake_run(tau=5e-6)
    with pytest.raises(MeasurementError):
        powerdown.settle_time(time, icore, FINAL, BAND, powerdown.PD_FALL_S)


def test_never_off_fails():
    time, pd, idd, icore = wake_run()
    with pytest.raises(MeasurementError):
        powerdown.settle_time(time, np.full_like(time, FINAL), FINAL, BAND, powerdown.PD_FALL_S)


def test_pd_never_falls_fails():
    time, pd, idd, icore = wake_run()
    with pytest.raises(MeasurementError):
        powerdown.falling_edge(time, np.full_like(time, VDD), VDD / 2)


# off current
def test_off_current_known_answer():
    time, pd, idd, icore = wake_run(off=0.3e-6)
    assert powerdown.off_current(time, idd) == pytest.approx(0.3e-6, rel=1e-6)


def test_off_current_falling_reads_its_mean():
    time, pd, idd, icore = wake_run(off=0.5e-6, off_slope=-1.0)
    # 0.5 uA less 1 A/s over 300 to 400 ns: 0.15 uA
    assert powerdown.off_current(time, idd) == pytest.approx(0.15e-6, rel=1e-3)


def test_off_current_rising_fails():
    time, pd, idd, icore = wake_run(off=0.1e-6, off_slope=5.0)
    with pytest.raises(MeasurementError, match="not settled"):
        powerdown.off_current(time, idd)


# whole figures from files
def write_run(folder, approach=-1, end_current=FINAL, wake_tone_db=0.3):
    time, pd, idd, icore = wake_run(approach=approach)
    icore = np.where(time > 1700e-9, end_current, icore)
    write_wrdata(folder / "gain.txt", ["point", "icore_on", "gain_on", "icore_low", "gain_low"], [1.0],
                 [[value] for value in gain_pair()])
    write_wrdata(folder / "wake.txt", ["time", "v(pd)", "idd", "icore"], time, [pd, idd, icore])
    start = time[powerdown.last_outside(time, icore, FINAL, BAND, powerdown.PD_FALL_S)]
    tone_time, out = tone_run(start_wake=start, amplitude_wake=0.05 / 10 ** (wake_tone_db / 20))
    write_wrdata(folder / "tone.txt", ["time", "v(rfout)"], tone_time, [out])
    return folder


@pytest.mark.parametrize("approach", [-1, 1])
def test_main_prints_figures(tmp_path, capsys, approach):
    assert powerdown.main([str(write_run(tmp_path, approach)), "--vdd", str(VDD)]) == 0
    result = figures_printed(capsys.readouterr().out)
    assert result["wake_ns"] == pytest.approx(wake_answer() * 1e9, abs=0.1)
    assert result["pd_current_ua"] == pytest.approx(OFF * 1e6, rel=1e-3)
    assert result["band_ma"] == pytest.approx(BAND * 1e3, rel=1e-6)
    assert result["on_gain_db"] == pytest.approx(tone_gain(0.05), abs=0.02)
    assert result["wake_gain_drop_db"] == pytest.approx(0.3, abs=0.01)
    assert result["ac_gain_db"] == pytest.approx(20 * math.log10(5.0))


def test_gain_drop_sign(tmp_path, capsys):
    # a wake-up tone louder than the one while on gives a negative drop
    assert powerdown.main([str(write_run(tmp_path, wake_tone_db=-0.4)), "--vdd", str(VDD)]) == 0
    assert figures_printed(capsys.readouterr().out)["wake_gain_drop_db"] == pytest.approx(-0.4, abs=0.01)


def test_end_off_its_operating_point_fails(tmp_path):
    assert powerdown.main([str(write_run(tmp_path, end_current=FINAL - BAND / 2)), "--vdd", str(VDD)]) != 0


@pytest.mark.parametrize("name", ["gain.txt", "wake.txt", "tone.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert powerdown.main([str(tmp_path), "--vdd", str(VDD)]) != 0


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    assert powerdown.main([str(tmp_path), "--vdd", str(VDD)]) != 0


def test_cut_tone_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "tone.txt").read_text().splitlines()
    (tmp_path / "tone.txt").write_text("\n".join(lines[:-4500]) + "\n")
    assert powerdown.main([str(tmp_path), "--vdd", str(VDD)]) != 0


def test_no_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert powerdown.main([str(write_run(tmp_path))]) != 0
