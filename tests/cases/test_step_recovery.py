# ---------------------------------------------------------------------------
# test_step_recovery.py   peak, settling and overshoot after a step
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from nipmeas import signals
from test_timing import uneven_time

STEP = 0.8e-6
FINAL = 1.4
TAU = 40e-9


def response(deviation):
    time = np.union1d(uneven_time(0.0, 1.4e-6, 0.05e-9, 0.2e-9, seed=7), [STEP])
    elapsed = time - STEP
    values = np.full(time.size, FINAL)
    after = elapsed >= 0
    values[after] += deviation(elapsed[after])
    return time, values


@pytest.mark.parametrize("height", [0.07, -0.07])
def test_exponential_recovery(height):
    time, values = response(lambda t: height * np.exp(-t / TAU))
    peak, settled, overshoot = signals.step_recovery(time, values, STEP, FINAL, 0.1)
    assert peak == pytest.approx(height, rel=1e-9)
    assert settled == pytest.approx(TAU * math.log(10), abs=0.5e-9)
    assert overshoot == 0.0


def test_peak_after_a_rise():
    slow, fast = 40e-9, 5e-9
    time, values = response(lambda t: 0.1 * (np.exp(-t / slow) - np.exp(-t / fast)))
    peak, settled, _ = signals.step_recovery(time, values, STEP, FINAL, 0.1)
    at_peak = math.log(slow / fast) * slow * fast / (slow - fast)
    height = 0.1 * (math.exp(-at_peak / slow) - math.exp(-at_peak / fast))
    assert peak == pytest.approx(height, rel=1e-3)
    assert settled == pytest.approx(slow * math.log(0.1 / (0.1 * height)), rel=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ringing_overshoot(sign):
    decay, frequency = 1 / 60e-9, 2 * math.pi * 10e6
    time, values = response(lambda t: sign * 0.05 * np.exp(-decay * t) * np.cos(frequency * t))
    peak, _, overshoot = signals.step_recovery(time, values, STEP, FINAL, 0.05)
    first_swing = (math.pi - math.atan(decay / frequency)) / frequency
    expected = math.exp(-decay * first_swing) * frequency / math.hypot(decay, frequency)
    assert peak == pytest.approx(sign * 0.05, rel=1e-9)
    assert overshoot == pytest.approx(expected, rel=0.01)
    assert 0.4 < overshoot < 0.6


def test_bad_records_raise():
    time, values = response(lambda t: 0.07 * np.exp(-t / TAU))
    with pytest.raises(ValueError, match="never settle"):
        signals.step_recovery(time, values + np.where(time > 1.3e-6, 0.05, 0.0), STEP, FINAL, 0.1)
    with pytest.raises(ValueError, match="never leave"):
        signals.step_recovery(time, np.full(time.size, FINAL), STEP, FINAL, 0.1)
    with pytest.raises(ValueError):
        signals.step_recovery(time, values, 2e-6, FINAL, 0.1)
    with pytest.raises(ValueError):
        signals.step_recovery(time[:-1], values, STEP, FINAL, 0.1)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        signals.step_recovery(time, broken, STEP, FINAL, 0.1)
    with pytest.raises(ValueError):
        signals.step_recovery(time, values, STEP, FINAL, 1.5)
