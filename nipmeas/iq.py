# ---------------------------------------------------------------------------
# iq.py   image rejection, phase and imbalance of an I/Q pair
# ---------------------------------------------------------------------------
"""Figures of the I/Q pair from its two IF waveforms.

Each function takes the time, the differential I and Q waveforms on that
common time base, the IF and a window [start, stop] that holds a whole
number of IF periods. The tones are read with signals.tone, so the same
window and sampling checks apply, and every function raises ValueError
instead of returning a guess.

The wanted tone of I + jQ lies at +f_IF when Q lags I by 90 degrees. With
the phasors a_i and a_q of each channel's tone, I + jQ holds
(a_i + j a_q) / 2 at +f_IF and conj(a_i - j a_q) / 2 at -f_IF.
"""

import math

import numpy as np

from nipmeas import signals


def phasors(time, i_values, q_values, frequency, start, stop):
    """Return the phasors (a_i, a_q) of the IF tone of each channel."""
    time = np.asarray(time)
    for name, values in (("I", i_values), ("Q", q_values)):
        if np.shape(values) != np.shape(time):
            raise ValueError(f"the {name} waveform has {np.size(values)} samples "
                             f"where the time base has {np.size(time)}")
    i_phasor = signals.tone(time, i_values, frequency, start, stop)
    q_phasor = signals.tone(time, q_values, frequency, start, stop)
    for name, phasor in (("I", i_phasor), ("Q", q_phasor)):
        if not abs(phasor) > 0:
            raise ValueError(f"the {name} channel holds no tone at {frequency:.6g} Hz")
    return i_phasor, q_phasor


def sidebands(time, i_values, q_values, frequency, start, stop):
    """Return the powers of I + jQ at +frequency and -frequency, in V^2."""
    i_phasor, q_phasor = phasors(time, i_values, q_values, frequency, start, stop)
    wanted = abs(i_phasor + 1j * q_phasor) ** 2 / 4
    image = abs(i_phasor - 1j * q_phasor) ** 2 / 4
    return wanted, image


def image_rejection_db(time, i_values, q_values, frequency, start, stop):
    """Return the power of I + jQ at +frequency over that at -frequency, in dB.

    A pair whose wanted tone is not the larger (I and Q swapped, or Q
    leading I) raises ValueError, since its image rejection would read as
    a small positive figure of the wrong sideband. A perfect pair, whose
    image is exactly zero, raises too.
    """
    wanted, image = sidebands(time, i_values, q_values, frequency, start, stop)
    if not wanted > image:
        raise ValueError(f"the tone of I + jQ at -{frequency:.6g} Hz is "
                         f"{10 * math.log10(image / wanted):.2f} dB over the one at "
                         f"+{frequency:.6g} Hz, so Q does not lag I")
    if image == 0:
        raise ValueError("the image of I + jQ is exactly zero")
    return 10.0 * math.log10(wanted / image)


def phase_error_deg(time, i_values, q_values, frequency, start, stop):
    """Return the phase by which Q lags I, less 90 degrees, in (-180, 180].

    A positive figure means Q lags I by more than 90 degrees.
    """
    i_phasor, q_phasor = phasors(time, i_values, q_values, frequency, start, stop)
    lag = math.degrees(np.angle(i_phasor / q_phasor))
    error = lag - 90.0
    return error + 360.0 if error <= -180.0 else error


def imbalance_db(time, i_values, q_values, frequency, start, stop):
    """Return the tone amplitude of I over that of Q, in dB."""
    i_phasor, q_phasor = phasors(time, i_values, q_values, frequency, start, stop)
    return signals.gain_db(i_phasor, q_phasor)

