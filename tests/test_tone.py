# ----------------------------------------------------------------------------
# test_tone.py  tone amplitude and gain against known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benchfiles import even_grid
from lna import tone
from lna.data import MeasurementError

OMEGA = 2 * math.pi * 5.25e9
WINDOW = (4e-9, 4e-9 + 21 / 5.25e9)


def sine(time, amplitude, phase=0.0):
    return amplitude * np.sin(OMEGA * time + phase)


# fine grid, with harmonics and offset
@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi / 2])
def test_tone_amplitude_fine(phase):
    time = even_grid(10e-9, 1e-12)
    value = 0.3 + sine(time, 0.25, phase) + 0.1 * np.sin(2 * OMEGA * time + 0.4) + 0.05 * np.sin(3 * OMEGA * time)
    assert tone.tone_amplitude(time, value, *WINDOW, max_step=1e-12) == pytest.approx(0.25, rel=2e-4)


# bench grid
def test_tone_amplitude_bench_grid():
    time = even_grid(10e-9, 4e-12)
    # linear resampling loses about 0.15 %
    assert tone.tone_amplitude(time, sine(time, 0.25), *WINDOW, max_step=4e-12) == pytest.approx(0.25, rel=3e-3)


# coarse before the window, fine inside
def test_coarse_before_window():
    coarse = np.arange(0, 3.9e-9, 0.5e-9)
    fine = 3.9e-9 + even_grid(6.1e-9, 4e-12)
    time = np.concatenate([coarse, fine])
    assert tone.tone_amplitude(time, sine(time, 0.25), *WINDOW, max_step=4e-12) == pytest.approx(0.25, rel=3e-3)


# partial cycle window
def test_partial_window_fails():
    time = even_grid(10e-9, 4e-12)
    with pytest.raises(MeasurementError, match="whole"):
        tone.tone_amplitude(time, sine(time, 0.25), 4e-9, 4e-9 + 20.5 / 5.25e9, max_step=4e-12)


# window past the data
def test_window_past_data_fails():
    time = even_grid(10e-9, 4e-12)
    with pytest.raises(MeasurementError, match="too few"):
        tone.tone_amplitude(time, sine(time, 0.25), 8e-9, 8e-9 + 21 / 5.25e9, max_step=4e-12)


# coarse grid
@pytest.mark.parametrize("step", [5e-12, 8e-12])
def test_coarse_grid_fails(step):
    time = even_grid(10e-9, step)
    with pytest.raises(MeasurementError, match="step"):
        tone.tone_amplitude(time, sine(time, 0.25), *WINDOW, max_step=4e-12)


# one coarse step inside the window
def test_coarse_step_inside_window_fails():
    time = even_grid(10e-9, 4e-12)
    keep = np.ones(time.size, dtype=bool)
    keep[int(round(6e-9 / 4e-12))] = False
    with pytest.raises(MeasurementError, match="step"):
        tone.tone_amplitude(time[keep], sine(time[keep], 0.25), *WINDOW, max_step=4e-12)


# gain by hand
@pytest.mark.parametrize("amplitude, level, expected", [
    # 1 mW into 50 ohm from 1 mW available
    (math.sqrt(0.1), 0.0, 0.0),
    # 0.1 V into 50 ohm is 0.1 mW, from 1 uW
    (0.1, -30.0, 20.0),
    # 0.2 V: four times the power
    (0.2, -30.0, 20.0 + 10 * math.log10(4.0)),
])
def test_transducer_gain(amplitude, level, expected):
    assert tone.transducer_gain_db(amplitude, level) == pytest.approx(expected, abs=1e-9)


# other load
def test_transducer_gain_other_load():
    # 0.1 V into 25 ohm is 0.2 mW
    assert tone.transducer_gain_db(0.1, -30.0, r_load=25.0) == pytest.approx(10 * math.log10(200.0), abs=1e-9)
