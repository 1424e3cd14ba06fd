# ---------------------------------------------------------------------------
# test_compression.py   1 dB compression point of a known cubic
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from nipmeas import signals

# Cubic with an intercept of -10 dBm; its 1 dB point lies 9.64 dB lower
LINEAR = 10.0
INTERCEPT_DBM = -10.0
CUBIC = -LINEAR * 4.0 / 3.0 / signals.dbm_to_peak(INTERCEPT_DBM) ** 2
EXPECTED_DBM = INTERCEPT_DBM + 20 * math.log10(math.sqrt(1 - 10 ** (-1 / 20)))


def describing_gain_db(level_dbm):
    amplitude = signals.dbm_to_peak(level_dbm)
    return 20 * math.log10(LINEAR + 0.75 * CUBIC * amplitude ** 2)


def test_cubic_compresses_at_its_known_level():
    levels = np.arange(-40.0, -12.5, 0.5)
    gains = [describing_gain_db(level) for level in levels]
    assert signals.compression_point(levels, gains) == pytest.approx(EXPECTED_DBM, abs=0.05)
    assert EXPECTED_DBM == pytest.approx(-19.64, abs=0.01)


def test_half_drop_is_not_taken_for_the_whole():
    levels = np.arange(-40.0, -12.5, 0.5)
    gains = [describing_gain_db(level) for level in levels]
    assert signals.compression_point(levels, gains, 0.5) < EXPECTED_DBM - 2


def test_interpolates_between_levels():
    assert signals.compression_point([-30, -20, -10], [20.0, 19.5, 18.5]) == pytest.approx(-15.0)


def test_no_compression_fails():
    with pytest.raises(ValueError):
        signals.compression_point([-30, -20, -10], [20.0, 19.9, 19.8])


def test_unsorted_or_unequal_input_fails():
    with pytest.raises(ValueError):
        signals.compression_point([-20, -30, -10], [20.0, 19.5, 18.5])
    with pytest.raises(ValueError):
        signals.compression_point([-30, -20], [20.0, 19.5, 18.5])
    with pytest.raises(ValueError):
        signals.compression_point([-30, -20, -10], [20.0, float("nan"), 18.5])
