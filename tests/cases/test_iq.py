# ---------------------------------------------------------------------------
# test_iq.py   image rejection, phase and imbalance of an I/Q pair
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from nipmeas import iq
from test_tone import uneven_time

LO = 900e6
IF = 5e6
START = 0.55e-6
STOP = START + 2 / IF
AMPLITUDE = 0.07


def formula_db(imbalance, phase_error):
    """IRR = (1 + 2 e cos p + e^2) / (1 - 2 e cos p + e^2), e as a ratio."""
    ratio = 10 ** (imbalance / 20)
    cosine = math.cos(math.radians(phase_error))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def pair(imbalance, phase_error, seed=7):
    """I and Q of a down-converter whose Q lags I by 90 + phase_error degrees.

    I is imbalance dB above Q. Each channel carries an offset, LO and RF
    feedthrough and a second harmonic, as the pair's IF pins do.
    """
    time = uneven_time(0.5e-6, 1.0e-6, 5e-12, 40e-12, seed)
    angle = 2 * np.pi * IF * time + 0.4
    lag = math.radians(90 + phase_error)
    q_amplitude = AMPLITUDE * 10 ** (-imbalance / 20)
    i_values = (AMPLITUDE * np.cos(angle) + 0.012
                + 0.02 * np.cos(2 * np.pi * LO * time) + 0.004 * np.cos(2 * angle + 1.0))
    q_values = (q_amplitude * np.cos(angle - lag) - 0.009
                + 0.02 * np.cos(2 * np.pi * LO * time + 1.3) + 0.004 * np.cos(2 * angle - 0.5))
    return time, i_values, q_values


def test_formula_at_the_budget_points():
    assert formula_db(0.2, 3.0) == pytest.approx(30.9, abs=0.05)
    assert formula_db(0.2, 2.0) == pytest.approx(33.6, abs=0.05)
    assert formula_db(0.1, 1.0) == pytest.approx(39.6, abs=0.05)


@pytest.mark.parametrize("imbalance, phase_error", [
    (0.2, 3.0), (-0.2, -3.0), (0.1, 1.0), (0.5, 0.0), (0.0, -6.0), (1.0, 10.0), (0.05, 0.5)])
def test_image_rejection_of_a_known_pair(imbalance, phase_error):
    time, i_values, q_values = pair(imbalance, phase_error)
    measured = iq.image_rejection_db(time, i_values, q_values, IF, START, STOP)
    assert measured == pytest.approx(formula_db(imbalance, phase_error), abs=0.1)


@pytest.mark.parametrize("imbalance, phase_error", [(0.2, 3.0), (-0.15, -2.0), (1.0, 10.0)])
def test_phase_and_imbalance_of_a_known_pair(imbalance, phase_error):
    time, i_values, q_values = pair(imbalance, phase_error)
    assert iq.phase_error_deg(time, i_values, q_values, IF, START, STOP) == pytest.approx(phase_error, abs=0.02)
    assert iq.imbalance_db(time, i_values, q_values, IF, START, STOP) == pytest.approx(imbalance, abs=0.005)


def test_signs_follow_the_channels():
    time, i_values, q_values = pair(0.3, 2.0)
    assert iq.imbalance_db(time, q_values, i_values, IF, START, STOP) == pytest.approx(-0.3, abs=0.005)
    lead = iq.phase_error_deg(time, q_values, i_values, IF, START, STOP)
    assert lead == pytest.approx(180 - 2.0, abs=0.02)


def test_swapped_channels_fail():
    time, i_values, q_values = pair(0.1, 1.0)
    assert iq.image_rejection_db(time, i_values, q_values, IF, START, STOP) > 35
    with pytest.raises(ValueError, match="does not lag"):
        iq.image_rejection_db(time, q_values, i_values, IF, START, STOP)
    with pytest.raises(ValueError, match="does not lag"):
        iq.image_rejection_db(time, i_values, -q_values, IF, START, STOP)


def test_sidebands_hold_the_whole_power():
    time, i_values, q_values = pair(0.0, 0.0)
    wanted, image = iq.sidebands(time, i_values, q_values, IF, START, STOP)
    assert wanted == pytest.approx(AMPLITUDE ** 2, rel=2e-3)
    assert image < 1e-6 * wanted


def test_truncated_input_fails():
    time, i_values, q_values = pair(0.2, 3.0)
    short = time < 0.8e-6
    with pytest.raises(ValueError, match="not inside"):
        iq.image_rejection_db(time[short], i_values[short], q_values[short], IF, START, STOP)
    with pytest.raises(ValueError, match="samples"):
        iq.image_rejection_db(time, i_values, q_values[:-10], IF, START, STOP)
    sparse = slice(None, None, 1000)
    with pytest.raises(ValueError, match="16 times"):
        iq.image_rejection_db(time[sparse], i_values[sparse], q_values[sparse], IF, START, STOP)


def test_garbled_input_fails():
    time, i_values, q_values = pair(0.2, 3.0)
    broken = q_values.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        iq.image_rejection_db(time, i_values, broken, IF, START, STOP)
    shuffled = time.copy()
    shuffled[[4000, 4001]] = shuffled[[4001, 4000]]
    with pytest.raises(ValueError, match="decrease"):
        iq.image_rejection_db(shuffled, i_values, q_values, IF, START, STOP)
    with pytest.raises(ValueError, match="whole number"):
        iq.image_rejection_db(time, i_values, q_values, IF, START, STOP - 0.25 / IF)
    with pytest.raises(ValueError, match="no tone"):
        iq.image_rejection_db(time, i_values, np.zeros(time.size), IF, START, STOP)
    for function in (iq.phase_error_deg, iq.imbalance_db):
        with pytest.raises(ValueError):
            function(time, i_values, broken, IF, START, STOP)
