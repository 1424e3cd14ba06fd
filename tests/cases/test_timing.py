# ---------------------------------------------------------------------------
# test_timing.py   settling, swing start, crossing and mean
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from nipmeas import signals

TAU = 100e-9
STEP = 3e-6
LO_PERIOD = 1 / 900e6


def uneven_time(begin, end, shortest, longest, seed=11):
    count = int(2.5 * (end - begin) / (shortest + longest)) + 10
    steps = np.random.default_rng(seed).uniform(shortest, longest, count)
    time = begin + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def step_response(overshoot):
    time = uneven_time(0.0, 6e-6, 0.5e-9, 2e-9)
    elapsed = np.clip(time - STEP, 0.0, None)
    if overshoot:
        return time, np.where(time < STEP, 0.0, 1.2 * (1 + 0.5 * np.exp(-elapsed / TAU)))
    return time, 1.2 * (1 - np.exp(-elapsed / TAU))


def test_settling_from_below():
    time, values = step_response(overshoot=False)
    settled = signals.settling_time(time, values, STEP, 0.01, final_window=200e-9)
    assert settled == pytest.approx(TAU * math.log(100), abs=2e-9)
    settled = signals.settling_time(time, values, STEP, 0.02, final=1.2)
    assert settled == pytest.approx(TAU * math.log(50), abs=2e-9)


def test_settling_from_above():
    time, values = step_response(overshoot=True)
    settled = signals.settling_time(time, values, STEP, 0.01, final_window=200e-9)
    assert settled == pytest.approx(TAU * math.log(50), abs=2e-9)


def test_settling_never():
    time = uneven_time(0.0, 2e-6, 1e-9, 2e-9)
    with pytest.raises(ValueError, match="never settle"):
        signals.settling_time(time, time * 1e6, 0.0, 0.01, final_window=200e-9)
    with pytest.raises(ValueError):
        signals.settling_time(time, time * 1e6, 0.0, 0.01)


def lo_phase(begin, dropout=None):
    time = uneven_time(0.0, 3e-6, 2e-12, 8e-12)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * (time - begin) / LO_PERIOD)
    values[time < begin] = 0.9
    if dropout is not None:
        values[(time >= dropout[0]) & (time < dropout[1])] = 0.9
    return time, values


# First sample above 1.7 V and below 0.3 V in each period of the sine
ABOVE = math.asin(0.8 / 0.9) / (2 * math.pi)
BELOW = 0.5 + math.asin(0.6 / 0.9) / (2 * math.pi)


def test_swing_start_after_dead_time():
    begin = 1.0e-6
    time, values = lo_phase(begin)
    start = signals.swing_start(time, values, 0.2e-6, 0.3, 1.7, LO_PERIOD)
    expected = begin + (BELOW - 1.0) * LO_PERIOD - 0.2e-6
    assert start == pytest.approx(expected, abs=0.01 * LO_PERIOD)


def test_swing_start_after_dropout():
    begin = 0.5e-6
    resume = begin + 600 * LO_PERIOD
    time, values = lo_phase(begin, dropout=(begin + 500 * LO_PERIOD, resume))
    start = signals.swing_start(time, values, 0.0, 0.3, 1.7, LO_PERIOD)
    assert start == pytest.approx(resume + (BELOW - 1.0) * LO_PERIOD, abs=0.01 * LO_PERIOD)


def test_swing_that_stops_raises():
    begin = 0.5e-6
    time, values = lo_phase(begin, dropout=(2.5e-6, 3.1e-6))
    with pytest.raises(ValueError, match="missing"):
        signals.swing_start(time, values, 0.0, 0.3, 1.7, LO_PERIOD)
    time, values = lo_phase(begin)
    with pytest.raises(ValueError, match="missing"):
        signals.swing_start(time, 0.5 * values, 0.0, 0.3, 1.7, LO_PERIOD)


def test_crossing_edges():
    frequency = 1e6
    time = uneven_time(0.0, 2e-6, 0.5e-9, 1.5e-9)
    values = np.sin(2 * np.pi * frequency * time)
    assert signals.crossing(time, values, 0.5) == pytest.approx(1 / 12 * 1e-6, abs=1e-10)
    assert signals.crossing(time, values, 0.5, rising=False) == pytest.approx(5 / 12 * 1e-6, abs=1e-10)
    with pytest.raises(ValueError):
        signals.crossing(time, values, 1.5)


def test_mean_over_window():
    time = uneven_time(0.0, 2e-6, 0.5e-9, 1.5e-9)
    assert signals.mean_over(time, time, 0.3e-6, 1.1e-6) == pytest.approx(0.7e-6, rel=1e-12)
    values = 0.25 + np.cos(2 * np.pi * 5e6 * time)
    assert signals.mean_over(time, values, 0.4e-6, 1.2e-6) == pytest.approx(0.25, abs=1e-4)
    with pytest.raises(ValueError):
        signals.mean_over(time, values, 1.0e-6, 3.0e-6)


def test_drift_of_a_ramp_with_ripple():
    time = uneven_time(0.0, 410e-9, 2e-12, 8e-12)
    values = 1.4 + 2e3 * time + 0.05 * np.sin(2 * np.pi * time / LO_PERIOD)
    span = 45 * LO_PERIOD
    moved = signals.drift(time, values, 0.0, 400e-9, span)
    assert moved == pytest.approx(2e3 * (400e-9 - span), rel=2e-3)
    falling = signals.drift(time, 2.8 - values, 0.0, 400e-9, span)
    assert falling == pytest.approx(-moved, rel=1e-9)


def test_drift_rejects_a_window_too_short():
    time = uneven_time(0.0, 400e-9, 2e-12, 8e-12)
    with pytest.raises(ValueError):
        signals.drift(time, np.ones_like(time), 0.0, 80e-9, 50e-9)
    with pytest.raises(ValueError):
        signals.drift(time, np.ones_like(time), 300e-9, 500e-9, 50e-9)
