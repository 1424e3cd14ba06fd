# ---------------------------------------------------------------------------
# equations.py   gain, IM3 and noise equations of the down-converter
# ---------------------------------------------------------------------------
"""Equations of the nipreuse model.

The complementary transconductor's differential output current (NMOS plus
PMOS, i = i_p - i_n into the quad's source nodes) is a Taylor series of the
differential RF voltage at the pins,

    i(v) = a1 v + a2 v^2 + a3 v^3.

A share eta of it enters the quad at 905 MHz, the quad multiplies it by a
square wave of +-1 at the LO, and the IF load of the selected code turns
the 5 MHz product into the IF voltage:

    G = (2/pi) x |eta a1| x |Z_IF|

with Z_IF = v_IF / i for a balanced current i_p = -i_n = i / 2. Powers are
the available power of the 50 ohm port, whose differential peak at matched
pins is sqrt(2 P 100 ohm).
"""

import math

# Constants
BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
SOURCE_RESISTANCE = 100.0

# Odd harmonics of a +-1 square wave: c_n = 4 / (n pi), and the sum of
# (c_n / 2)^2 over odd n is 1/2 per sideband, pi^2/8 times the fundamental's
SQUARE_WAVE_FOLDING = math.pi ** 2 / 8


def _finite(name, value):
    if value is None or not math.isfinite(abs(value)):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if not value > 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


# ---------------------------------------------------------------------------
# Switching
# ---------------------------------------------------------------------------

def switching_gain():
    """Conversion of a +-1 square wave: half its fundamental, 2/pi."""
    return 2.0 / math.pi


# ---------------------------------------------------------------------------
# Taylor series
# ---------------------------------------------------------------------------

def taylor_coefficients(voltage, current_1, current_2, current_3):
    """Return (a1, a2, a3) from the harmonics of one tone.

    For v = Re(V e^{jwt}) into i = a1 v + a2 v^2 + a3 v^3,

        I1 = a1 V + (3/4) a3 |V|^2 V,   I2 = (1/2) a2 V^2,   I3 = (1/4) a3 V^3

    with I1, I2, I3 the phasors of i at w, 2w and 3w (the DC term of v^2 is
    left out). The coefficients come back complex, so that a phase lag of the
    transconductor shows, and are real for a memoryless circuit.
    """
    voltage = complex(_finite("voltage phasor", voltage))
    if voltage == 0:
        raise ValueError("the voltage phasor is zero")
    a3 = 4.0 * complex(_finite("third harmonic", current_3)) / voltage ** 3
    a2 = 2.0 * complex(_finite("second harmonic", current_2)) / voltage ** 2
    a1 = complex(_finite("fundamental", current_1)) / voltage - 0.75 * a3 * abs(voltage) ** 2
    return a1, a2, a3


def two_tone_coefficients(lower, upper, current_lower, current_im3):
    """Return (b1, b3) from two tones and their lower IM3 product.

    For v = Re(V1 e^{jw1t}) + Re(V2 e^{jw2t}) into i = b1 v + b2 v^2 + b3 v^3,
    with w1 the lower tone,

        I(2w1 - w2) = (3/4) b3 V1^2 conj(V2)
        I(w1)       = b1 V1 + b3 ((3/4) |V1|^2 + (3/2) |V2|^2) V1

    and b2 reaches neither frequency. b1 is the small-signal term, with the
    cubic's share of the fundamental taken out. A nonlinearity with memory
    gives different b3 at 3w and at 2w1 - w2, so IM3 is read where it falls.
    """
    lower = complex(_finite("lower tone phasor", lower))
    upper = complex(_finite("upper tone phasor", upper))
    if lower == 0 or upper == 0:
        raise ValueError("a tone phasor is zero")
    b3 = complex(_finite("IM3 product", current_im3)) / (0.75 * lower ** 2 * upper.conjugate())
    compression = b3 * (0.75 * abs(lower) ** 2 + 1.5 * abs(upper) ** 2)
    b1 = complex(_finite("fundamental", current_lower)) / lower - compression
    return b1, b3


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

def conversion_gain(a1, eta, load):
    """Voltage gain from the differential RF at the pins to the differential IF."""
    _finite("a1", a1)
    _finite("eta", eta)
    _finite("load impedance", load)
    gain = switching_gain() * abs(eta * a1) * abs(load)
    return _positive("conversion gain", gain)


def db(ratio):
    return 20.0 * math.log10(_positive("ratio", ratio))


# ---------------------------------------------------------------------------
# Intermodulation
# ---------------------------------------------------------------------------

def peak_of_dbm(p_dbm):
    """Differential peak at matched pins for an available power in dBm."""
    _finite("power", p_dbm)
    return math.sqrt(2.0 * SOURCE_RESISTANCE * 1e-3 * 10.0 ** (p_dbm / 10.0))


def dbm_of_peak(peak):
    return 10.0 * math.log10(_positive("peak", peak) ** 2 / (2.0 * SOURCE_RESISTANCE) / 1e-3)


def iip3_peak(a1, a3):
    """Tone peak at which the IM3 term (3/4) |a3| A^3 meets the fundamental |a1| A."""
    a1 = abs(_positive("|a1|", abs(_finite("a1", a1))))
    a3 = abs(_positive("|a3|", abs(_finite("a3", a3))))
    return math.sqrt(4.0 / 3.0 * a1 / a3)


def iip3_dbm(a1, a3):
    return dbm_of_peak(iip3_peak(a1, a3))


def im3_dbc(a1, a3, p_tone_dbm):
    """IM3 of two equal tones against one tone's fundamental, in dB."""
    peak = peak_of_dbm(p_tone_dbm)
    return db(0.75 * abs(_finite("a3", a3)) * peak ** 2 / abs(_finite("a1", a1)))


def im3_slope(p_lower_dbm, im3_lower, p_upper_dbm, im3_upper):
    """Slope of the IM3 product against the tone power in dB/dB, 3 for a cubic."""
    span = _finite("upper tone power", p_upper_dbm) - _finite("lower tone power", p_lower_dbm)
    if not abs(span) > 0:
        raise ValueError("the two tone powers are equal")
    return (db(abs(_finite("upper IM3", im3_upper))) - db(abs(_finite("lower IM3", im3_lower)))) / span


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def source_noise():
    """Open-circuit noise density of the 100 ohm differential source at 290 K, V^2/Hz."""
    return 4.0 * BOLTZMANN * T_REFERENCE * SOURCE_RESISTANCE


def noise_factor_dsb(gain_source, rf_input_noise, if_output_noise):
    """DSB noise factor of a hard-switched mixer from static noise densities.

    gain_source is the conversion gain from the source's open-circuit
    voltage. rf_input_noise holds the device noise ahead of the switches,
    referred to that voltage, at the lower and upper sideband (V^2/Hz).
    if_output_noise is the differential output noise at the IF of the
    devices behind the switches (V^2/Hz).

    The square wave folds white noise from the sidebands of every odd LO
    harmonic with weight 1/n^2, pi^2/8 in all against the fundamental's
    sidebands, and the source noise of those sidebands counts as added
    noise too. The reference is the source noise of both fundamental
    sidebands:

        F = [ (pi^2/8) G^2 (S_lower + S_upper + 2 S_src) + S_IF ] / (2 G^2 S_src)
    """
    gain = _positive("gain", gain_source)
    lower, upper = (_finite("sideband noise", value) for value in rf_input_noise)
    if lower < 0 or upper < 0 or _finite("IF noise", if_output_noise) < 0:
        raise ValueError("a noise density is negative")
    source = source_noise()
    folded = SQUARE_WAVE_FOLDING * gain ** 2 * (lower + upper + 2.0 * source)
    return (folded + if_output_noise) / (2.0 * gain ** 2 * source)


def noise_figure_db(factor):
    return 10.0 * math.log10(_positive("noise factor", factor))
