# ----------------------------------------------------------------------------
# rf.py  band, reference impedance and noise reference
# ----------------------------------------------------------------------------
BAND_HZ = (5.15e9, 5.35e9)
F0_HZ = 5.25e9
R0_OHM = 50.0
T0_K = 290.0
BOLTZMANN = 1.380649e-23

# band edges within 1 Hz, so that a sweep's rounding keeps them
EDGE_TOLERANCE_HZ = 1.0


def in_band(freq):
    """True where a frequency lies in the band, edges included."""
    return (freq >= BAND_HZ[0] - EDGE_TOLERANCE_HZ) & (freq <= BAND_HZ[1] + EDGE_TOLERANCE_HZ)


def dbm_to_w(level_dbm):
    return 1e-3 * 10 ** (level_dbm / 10)


def thermal_density(r_ohm=R0_OHM):
    """Open-circuit noise density of a resistor at T0, in V^2/Hz."""
    return 4 * BOLTZMANN * T0_K * r_ohm
