# ----------------------------------------------------------------------------
# test_rf.py  shared RF constants and conversions
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lna import rf


# the specification's band
def test_constants():
    assert rf.BAND_HZ == (5.15e9, 5.35e9)
    assert rf.F0_HZ == 5.25e9
    assert rf.R0_OHM == 50.0
    assert rf.T0_K == 290.0
    assert rf.BOLTZMANN == 1.380649e-23


# edges inside, neighbours outside
def test_in_band():
    freq = np.array([5.14e9, 5.15e9 - 0.5, 5.15e9, 5.25e9, 5.35e9, 5.35e9 + 0.5, 5.36e9])
    assert rf.in_band(freq).tolist() == [False, True, True, True, True, True, False]


# dBm to W
@pytest.mark.parametrize("dbm, watts", [(0.0, 1e-3), (-30.0, 1e-6), (10.0, 1e-2), (-3.0, 1e-3 * 10 ** -0.3)])
def test_dbm_to_w(dbm, watts):
    assert rf.dbm_to_w(dbm) == pytest.approx(watts, rel=1e-12)


# 4 k T0 R
def test_thermal_density():
    assert rf.thermal_density() == pytest.approx(8.007764e-19, rel=1e-6)
    assert rf.thermal_density(100.0) == pytest.approx(2 * 8.007764e-19, rel=1e-6)
