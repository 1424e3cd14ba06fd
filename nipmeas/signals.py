# ---------------------------------------------------------------------------
# signals.py   figures from transient and ac vectors
# ---------------------------------------------------------------------------
"""Figures of the nipreuse benches, computed from simulated vectors.

Times are in seconds, frequencies in hertz, powers in dBm and amplitudes
are peak values. Every function raises ValueError when its input cannot
give the figure, and never returns a guess.
"""

import math

import numpy as np

# Projection grid
POINTS_PER_PERIOD = 64
MINIMUM_POINTS = 20000
COHERENCE_TOLERANCE = 1e-3
SAMPLES_PER_PERIOD = 16


# ---------------------------------------------------------------------------
# Tones and power
# ---------------------------------------------------------------------------

def tone(time, values, frequency, start, stop):
    """Return the phasor of one frequency over the window [start, stop].

    The result is amplitude * exp(j phase) for values = amplitude *
    cos(2 pi frequency t + phase), with t the simulation time, so phasors
    of several vectors from one run can be compared. The samples are
    interpolated linearly onto a uniform grid of at least 64 points per
    period and 20000 points, and projected onto cos and sin.

    The window must hold a whole number of periods (within 0.001 period),
    and the record must sample the tone at least 16 times a period inside
    the window, otherwise ValueError is raised. At 16 samples a period the
    linear interpolation reads a tone up to 0.11 dB low, and at 32 up to
    0.03 dB, so a bench sets its maximum time step for the highest tone.
    """
    time, values = _trace(time, values)
    if not frequency > 0:
        raise ValueError(f"tone frequency must be positive, not {frequency}")
    _inside(time, start, stop)

    cycles = frequency * (stop - start)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
        raise ValueError(f"window of {stop - start:.6g} s holds {cycles:.4f} periods "
                         f"of {frequency:.6g} Hz, not a whole number")

    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    step = np.max(np.diff(time[first:last + 1]))
    if step > 1.0 / (SAMPLES_PER_PERIOD * frequency):
        raise ValueError(f"time step of {step:.3g} s inside the window samples "
                         f"{frequency:.6g} Hz fewer than {SAMPLES_PER_PERIOD} times a period")

    count = max(MINIMUM_POINTS, math.ceil(POINTS_PER_PERIOD * cycles))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def gain_db(out_amplitude, in_amplitude):
    """Return 20 log10(out / in); complex phasors count by their magnitude."""
    out_amplitude = _magnitude(out_amplitude, "output amplitude")
    in_amplitude = _magnitude(in_amplitude, "input amplitude")
    return 20.0 * math.log10(out_amplitude / in_amplitude)


def dbm_to_peak(p_dbm, resistance=100.0):
    """Return the peak voltage of p_dbm delivered into a matched resistance.

    For the RF port (50 ohm through an ideal 1:2 balun, a 100 ohm
    differential source) this is the differential peak at matched pins for
    the port's available power; the open-circuit peak is twice as large.
    """
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, not {resistance}")
    return math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (p_dbm / 10.0))


def peak_to_dbm(peak, resistance=100.0):
    """Return the power in dBm that gives this peak across a matched resistance."""
    peak = _magnitude(peak, "peak voltage")
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, not {resistance}")
    return 10.0 * math.log10(peak * peak / (2.0 * resistance) / 1e-3)


def iip3_dbm(p_tone_dbm, im3_in_dbm):
    """Return the input third-order intercept from one tone power.

    im3_in_dbm is the input-referred IM3: the IM3 output amplitude divided by
    the conversion gain of the fundamental, as the available power that
    gives that peak at the matched pins, i.e.
    peak_to_dbm(im3_amplitude / gain_ratio).
    """
    return p_tone_dbm + (p_tone_dbm - im3_in_dbm) / 2.0


def im3_slope(p1, im3_1, p2, im3_2):
    """Return the IM3 slope in dB/dB between two tone powers (3 when cubic)."""
    if p2 == p1:
        raise ValueError("the two tone powers are equal")
    return (im3_2 - im3_1) / (p2 - p1)


def compression_point(levels, gains, drop=1.0):
    """Return the input level at which the gain has fallen by drop dB.

    levels rise strictly and the first gain is the small-signal one. The
    point is interpolated linearly between the two levels around the first
    gain at or below gains[0] - drop.
    """
    levels = np.asarray(list(levels), dtype=float)
    gains = np.asarray(list(gains), dtype=float)
    if levels.size != gains.size or levels.size < 2:
        raise ValueError("levels and gains must be equal in number, two at least")
    if np.any(np.isnan(levels)) or np.any(np.isnan(gains)):
        raise ValueError("a level or a gain is NaN")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the levels do not rise strictly")
    target = gains[0] - drop
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise ValueError(f"the gain never falls by {drop} dB over the levels")
    index = below[0]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


# ---------------------------------------------------------------------------
# Time-domain figures
# ---------------------------------------------------------------------------

def settling_time(time, values, start, tolerance, final=None, final_window=None):
    """Return the time after start at which values settle for good.

    Settled means within tolerance (a fraction) of the final value, and
    staying so to the end of the record. The final value is the
    time-weighted mean over the last final_window seconds when it is not
    given. The entry into the band is interpolated linearly.
    """
    time, values = _trace(time, values)
    _inside(time, start, time[-1])
    if final is None:
        if final_window is None:
            raise ValueError("give either final or final_window")
        final = mean_over(time, values, time[-1] - final_window, time[-1])
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("the final value is zero, so a relative tolerance has no band")

    return _band_entry(time, values, start, final, band,
                       f"values never settle within {tolerance:g} of {final:.6g}")


def step_recovery(time, values, start, final, tolerance):
    """Return (peak, settling time, overshoot) of the recovery from a step.

    A disturbance steps at start, and values then return to final. The
    deviation is values - final from start on. The peak is the deviation
    of largest magnitude, with its sign. The settling time is the time after
    start from which the deviation stays within tolerance * |peak|, as in
    settling_time. The overshoot is the largest deviation of the opposite
    sign after the peak, as a fraction of |peak|, and 0 when there is none.
    """
    time, values = _trace(time, values)
    _inside(time, start, time[-1])
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must be between 0 and 1, not {tolerance}")
    if not math.isfinite(final):
        raise ValueError(f"final value must be finite, not {final}")

    after = time >= start
    deviation = values[after] - final
    index = int(np.argmax(np.abs(deviation)))
    peak = float(deviation[index])
    if peak == 0:
        raise ValueError("values never leave their final value after the step")

    settled = _band_entry(time, values, start, final, tolerance * abs(peak),
                          f"values never settle within {tolerance:g} of the peak {peak:.6g}")

    opposite = -math.copysign(1.0, peak) * deviation[index:]
    overshoot = max(float(np.max(opposite)), 0.0) / abs(peak)
    return peak, settled, overshoot


def swing_start(time, values, start, low, high, period):
    """Return the time after start from which every period swings rail to rail.

    The result is the earliest time t0 such that every window
    [s, s + period], for each s from t0 to the end of the record less one
    period, holds a value below low and a value above high. Because a window
    may begin before the first full swing, t0 can precede that swing by up
    to one period. The values are interpolated linearly between samples.
    """
    time, values = _trace(time, values)
    _inside(time, start, time[-1])
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    if time[-1] - start < period:
        raise ValueError("the record after start is shorter than one period")

    begin = start
    for excursion in (values - low, high - values):
        for gap_start, gap_end in _gaps(time, excursion):
            if gap_end - gap_start < period or gap_end - period < start:
                continue
            if gap_end == time[-1]:
                raise ValueError(f"the swing from {low:g} to {high:g} is missing in "
                                 f"the window from {gap_start:.6g} s to the end")
            begin = max(begin, gap_end - period)
    return begin - start


def crossing(time, values, level, rising=True):
    """Return the first time values cross level, interpolated linearly."""
    time, values = _trace(time, values)
    below = values < level
    if rising:
        hits = np.flatnonzero(below[:-1] & (values[1:] >= level))
    else:
        hits = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"values never cross {level:g} {direction}")
    index = hits[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_over(time, values, start, stop):
    """Return the time-weighted (trapezoid) mean of values over [start, stop]."""
    time, values = _trace(time, values)
    _inside(time, start, stop)
    inner = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    times = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate((edges[:1], values[inner], edges[1:]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (stop - start))


def drift(time, values, start, stop, span):
    """Return how far values move across [start, stop].

    The result is the mean over the last span of the window less the mean
    over its first span, so a rise is positive. A span of a whole number of
    LO periods removes the LO ripple from both means.
    """
    if not span > 0:
        raise ValueError(f"span must be positive, not {span}")
    if 2 * span > stop - start:
        raise ValueError(f"two spans of {span:.6g} s do not fit in the window "
                         f"from {start:.6g} s to {stop:.6g} s")
    return mean_over(time, values, stop - span, stop) - mean_over(time, values, start, start + span)


def worst(values, sense):
    """Return the worst of several figures.

    sense "max" is for a limit from above, where the largest is worst, and
    "min" for a limit from below, where the smallest is worst.
    """
    figures = np.asarray(list(values), dtype=float)
    if figures.size == 0:
        raise ValueError("no figures to pick the worst from")
    if np.any(np.isnan(figures)):
        raise ValueError("a figure is NaN")
    if sense == "max":
        return float(np.max(figures))
    if sense == "min":
        return float(np.min(figures))
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain_tian(voltage_run_node, voltage_run_current,
                   current_run_node, current_run_current):
    """Return the loop gain T by Tian's method from two .ac runs.

    M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001.

    The loop is broken at one point, between nodes x and y, by a probe:

        vprobe  x  y  dc 0  ac 1      (ac 0 in the current run)
        iprobe  0  x  dc 0  ac 0      (ac 1 in the current run)

    so the current source injects into x, the plus node of vprobe. Either
    side of the break may be x. In the voltage run (vprobe ac 1, iprobe
    ac 0) save v(x) and i(vprobe); in the current run (vprobe ac 0, iprobe
    ac 1) save the same two. i(vprobe) is ngspice's branch current, which
    flows into the plus node and through the source.

    T is the loop gain for which the closed loop goes as 1 / (1 + T), so it
    is positive at DC in a negative-feedback loop. With the circuit around
    the break written as admittances (port 1 at x, port 2 at y),
    T = (Y12 + Y21) / (Y11 + Y22), which is the return ratio when the loop
    is unilateral.
    """
    node_v = np.asarray(voltage_run_node, dtype=complex)
    current_v = np.asarray(voltage_run_current, dtype=complex)
    node_i = np.asarray(current_run_node, dtype=complex)
    current_i = np.asarray(current_run_current, dtype=complex)
    if not node_v.shape == current_v.shape == node_i.shape == current_i.shape:
        raise ValueError("the four probe vectors differ in length")

    combined = 2.0 * (current_v * node_i - node_v * current_i) + node_v + current_i
    return combined / (1.0 - combined)


def unity_gain_frequency(frequency, loop_gain):
    """Return the first frequency at which |T| falls through 1.

    The crossing is interpolated in log frequency and log magnitude.
    """
    frequency, loop_gain = _loop(frequency, loop_gain)
    crossings = _unity_crossings(frequency, loop_gain)
    falling = [point for point in crossings if point[2]]
    if not falling:
        raise ValueError("|T| never falls through 1")
    return falling[0][0]


def phase_margin_deg(frequency, loop_gain):
    """Return 180 + phase of T in degrees where |T| crosses 1.

    The phase is unwrapped from the lowest frequency and interpolated in
    log frequency. Where |T| crosses 1 more than once, the smallest margin
    is returned.

    T must have a positive real part at the lowest frequency. A reversed
    probe or a positive-feedback loop would otherwise start near 180
    degrees and read as a large margin.
    """
    frequency, loop_gain = _loop(frequency, loop_gain)
    if not loop_gain[0].real > 0:
        raise ValueError(f"T at {frequency[0]:.3g} Hz is {loop_gain[0]:.3g}, not positive, "
                         "so the loop is not negative feedback as probed")
    crossings = _unity_crossings(frequency, loop_gain)
    return min(180.0 + phase for _, phase, _ in crossings)


# ---------------------------------------------------------------------------
# Checks and helpers
# ---------------------------------------------------------------------------

def _trace(time, values):
    time = np.asarray(time)
    values = np.asarray(values)
    if np.iscomplexobj(time) or np.iscomplexobj(values):
        raise ValueError("a transient vector must be real")
    time = time.astype(float)
    values = values.astype(float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D vectors of one length")
    if time.size < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time or values hold a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, values


def _inside(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is not inside the "
                         f"record [{time[0]:.6g}, {time[-1]:.6g}] s")


def _band_entry(time, values, start, final, band, never):
    """Return the time after start from which values stay within final +- band.

    The entry into the band is interpolated linearly; a record that ends
    outside the band raises ValueError with the message never.
    """
    error = values - final
    outside = np.flatnonzero((np.abs(error) > band) & (time >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(never)

    edge = final + math.copysign(band, error[last])
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return settled - start


def _magnitude(value, name):
    if isinstance(value, complex) or np.iscomplexobj(value):
        value = abs(value)
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def _gaps(time, excursion):
    """Return the intervals where excursion >= 0, interpolated linearly."""
    inside = excursion < 0
    gaps = []
    gap_start = time[0] if not inside[0] else None
    for index in np.flatnonzero(inside[1:] != inside[:-1]):
        fraction = excursion[index] / (excursion[index] - excursion[index + 1])
        edge = time[index] + fraction * (time[index + 1] - time[index])
        if inside[index]:
            gap_start = edge
        else:
            gaps.append((gap_start, edge))
            gap_start = None
    if gap_start is not None:
        gaps.append((gap_start, time[-1]))
    return gaps


def _loop(frequency, loop_gain):
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag):
            raise ValueError("frequency must be real")
        frequency = frequency.real
    frequency = frequency.astype(float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be 1-D vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("frequency or loop gain hold a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(loop_gain == 0):
        raise ValueError("the loop gain is zero at some frequency")
    return frequency, loop_gain


def _unity_crossings(frequency, loop_gain):
    """Return (frequency, phase in degrees, falling) at each |T| = 1."""
    level = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_frequency = np.log10(frequency)
    above = level > 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = level[index] / (level[index] - level[index + 1])
        position = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((10.0 ** position, angle, bool(above[index])))
    if not crossings:
        raise ValueError("|T| never crosses 1 over the frequency range")
    return crossings
