# ---------------------------------------------------------------------------
# blocks.py   model parameters from the block benches' raw files
# ---------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import equations  # noqa: E402
from nipmeas import rawfile, signals  # noqa: E402

# Frequencies
F_RF = 905e6
F_IMAGE = 895e6
F_IF = 5e6
F_LO = 900e6
WINDOW = 400e-9
F_LOWER_TONE = 910e6
F_UPPER_TONE = 915e6
F_IM3 = 2 * F_LOWER_TONE - F_UPPER_TONE
TWO_TONE_WINDOW = 200e-9
DRIFT_SPAN = 45 / F_LO
TAYLOR_PERIODS = 5

# Codes in the order the benches run them
CODES = (2, 1, 0)

# Noise groups, by instance path below the bench's top level
# Devices behind the switches reach the IF directly; the rest of the DUT is
# ahead of them and is commuted by the square wave.
IF_BLOCKS = ("xquad.", "xdet.", "xgm.xsp", "xgm.xsn")
RF_BLOCKS = ("xbias.", "xterm.", "xgm.", "xcore.")


@dataclasses.dataclass
class Taylor:
    a1: complex
    a2: complex
    a3: complex


@dataclasses.dataclass
class TwoTone:
    """Small-signal and third-order terms from one two-tone level."""

    tone_dbm: float                 # available power per tone, from the pins
    b1: complex
    b3: complex
    im3: float                      # |I(2 f1 - f2)|, A


@dataclasses.dataclass
class State:
    """Figures of one switch state of the held quad."""

    short_circuit: complex          # a1 from .ac, A/V at 905 MHz
    quad: complex                   # eta a1, A/V at 905 MHz
    pin_ratio: complex              # v_pins / v_open at 905 MHz
    rf_transfer: dict               # frequency: v_IF / v_open in .ac
    rf_noise: dict                  # frequency: DUT noise ahead of the switches, V^2/Hz at the output
    if_noise: float                 # DUT noise behind the switches at 5 MHz, V^2/Hz
    loads: dict                     # code: Z_IF in ohm

    @property
    def eta(self):
        return self.quad / self.short_circuit


def _plots(path, kind, count):
    plots = rawfile.read(path)
    if len(plots) != count:
        raise rawfile.RawFileError(f"{path}: {len(plots)} plots, not {count}")
    for plot in plots:
        if not plot.name.lower().startswith(kind):
            raise rawfile.RawFileError(f"{path}: plot {plot.name!r} is not {kind}")
    return plots


def _point(plot, name, frequency):
    scale = np.real(rawfile.vector(plot, "frequency"))
    if scale.size != 1 or not math.isclose(scale[0], frequency, rel_tol=1e-9):
        raise rawfile.RawFileError(f"{plot.path}: plot {plot.name!r} is at {scale} Hz, not {frequency:g} Hz")
    return complex(rawfile.vector(plot, name)[0])


def _difference(plot, positive, negative, frequency):
    return _point(plot, positive, frequency) - _point(plot, negative, frequency)


# ---------------------------------------------------------------------------
# Taylor series
# ---------------------------------------------------------------------------

def taylor(path, positive, negative, sign):
    """Taylor coefficients of sign x (i(positive) - i(negative)) against the pins."""
    plot = _plots(path, "transient", 1)[0]
    time = rawfile.vector(plot, "time")
    stop = time[-1]
    start = stop - TAYLOR_PERIODS / F_RF
    voltage = rawfile.vector(plot, "rfp") - rawfile.vector(plot, "rfn")
    current = sign * (rawfile.vector(plot, positive) - rawfile.vector(plot, negative))
    harmonics = [signals.tone(time, current, n * F_RF, start, stop) for n in (1, 2, 3)]
    return Taylor(*equations.taylor_coefficients(signals.tone(time, voltage, F_RF, start, stop), *harmonics))


def two_tone(path, positive, negative, sign, levels):
    """b1 and b3 of sign x (i(positive) - i(negative)) at each two-tone level.

    Each transient plot is one level, and its last 200 ns are read at the
    lower tone, the upper tone and the lower IM3 product.
    """
    series = []
    for plot in _plots(path, "transient", levels):
        time = rawfile.vector(plot, "time")
        stop = time[-1]
        start = stop - TWO_TONE_WINDOW
        voltage = rawfile.vector(plot, "rfp") - rawfile.vector(plot, "rfn")
        current = sign * (rawfile.vector(plot, positive) - rawfile.vector(plot, negative))
        lower = signals.tone(time, voltage, F_LOWER_TONE, start, stop)
        upper = signals.tone(time, voltage, F_UPPER_TONE, start, stop)
        im3 = signals.tone(time, current, F_IM3, start, stop)
        b1, b3 = equations.two_tone_coefficients(lower, upper, signals.tone(time, current, F_LOWER_TONE, start, stop), im3)
        tone_dbm = equations.dbm_of_peak(math.sqrt(abs(lower) * abs(upper)))
        series.append(TwoTone(tone_dbm, b1, b3, abs(im3)))
    return series


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def device_noise(plot, frequency):
    """Output noise density of each device in a noise plot, V^2/Hz.

    The deck sets sqrnoise, so densities add. ngspice lists each device's
    total and then its parts under the total's name with a suffix, after a
    dot for transistors and an underscore for resistors, so a total is a
    name that heads other names. The totals must add up to onoise_spectrum.
    """
    names = [name for name in plot.variables
             if name.lower().startswith(("onoise.", "onoise_")) and name.lower() != "onoise_spectrum"]
    totals = [name for name in names
              if any(other.startswith((name + ".", name + "_")) for other in names)]
    if not totals:
        raise rawfile.RawFileError(f"{plot.path}: no device contributions in plot {plot.name!r}")
    noise = {name[len("onoise."):]: float(np.real(_point(plot, name, frequency))) for name in totals}
    total = float(np.real(_point(plot, "onoise_spectrum", frequency)))
    if not math.isclose(sum(noise.values()), total, rel_tol=1e-3):
        raise ValueError(f"{plot.path}: device contributions add to {sum(noise.values()):.4g} V^2/Hz, "
                         f"not the total {total:.4g} V^2/Hz")
    return noise


def _instance_path(device):
    """xcore.x7.msky130... from m.xcore.x7.msky130...; top-level names stay."""
    kind, _, path = device.partition(".")
    return path if path.startswith("x") and len(kind) == 1 else device


def grouped_noise(noise):
    """Split device noise into (ahead of the switches, behind them)."""
    rf = if_ = 0.0
    for device, density in noise.items():
        path = _instance_path(device)
        if path.startswith(IF_BLOCKS):
            if_ += density
        elif path.startswith(RF_BLOCKS):
            rf += density
        elif not path.startswith("x"):
            continue                        # bench elements: LO and logic drives
        else:
            raise ValueError(f"noise of {device} belongs to no block of the model")
    return rf, if_


# ---------------------------------------------------------------------------
# One switch state
# ---------------------------------------------------------------------------

def state(folder, tag):
    folder = pathlib.Path(folder)
    short = _plots(folder / f"{tag}_short.raw", "ac", 1)[0]
    pins_short = _difference(short, "rfp", "rfn", F_RF)
    short_circuit = -_difference(short, "i(vshortp)", "i(vshortn)", F_RF) / pins_short

    transfer = {}
    quad = pin_ratio = None
    for plot, frequency in zip(_plots(folder / f"{tag}_quad.raw", "ac", 2), (F_IMAGE, F_RF)):
        transfer[frequency] = _difference(plot, "ifp", "ifn", frequency)
        if frequency == F_RF:
            pins = _difference(plot, "rfp", "rfn", frequency)
            quad = _difference(plot, "i(vquadp)", "i(vquadn)", frequency) / pins
            pin_ratio = pins

    noise_plots = _plots(folder / f"{tag}_noise.raw", "noise spectral density", 3)
    rf_noise = {}
    for plot, frequency in zip(noise_plots[:2], (F_IMAGE, F_RF)):
        rf_noise[frequency] = grouped_noise(device_noise(plot, frequency))[0]
    if_noise = grouped_noise(device_noise(noise_plots[2], F_IF))[1]

    loads = {code: _difference(plot, "ifp", "ifn", F_IF)
             for code, plot in zip(CODES, _plots(folder / f"{tag}_load.raw", "ac", 3))}
    return State(short_circuit, quad, pin_ratio, transfer, rf_noise, if_noise, loads)


# ---------------------------------------------------------------------------
# Transistor gain
# ---------------------------------------------------------------------------

def transistor_gains(path, windows, vdd):
    """Gain in dB of each code's window of the one-run transistor bench.

    Each window must see its own code pin high and the others low, so a
    missed code change fails instead of repeating a figure.
    """
    plot = _plots(path, "transient", 1)[0]
    time = rawfile.vector(plot, "time")
    rf = rawfile.vector(plot, "rfp") - rawfile.vector(plot, "rfn")
    if_ = rawfile.vector(plot, "ifp") - rawfile.vector(plot, "ifn")
    common = (rawfile.vector(plot, "ifp") + rawfile.vector(plot, "ifn")) / 2
    pins = {code: rawfile.vector(plot, f"g{code}") for code in CODES}

    gains, drifts = {}, {}
    for code, start in windows.items():
        stop = start + WINDOW
        inside = (time >= start) & (time <= stop)
        for pin, level in pins.items():
            expected = vdd if pin == code else 0.0
            if not np.all(np.abs(level[inside] - expected) < 0.1 * vdd):
                raise ValueError(f"code {code} window from {start:.3g} s: pin g{pin} is not at {expected:g} V")
        gains[code] = signals.gain_db(signals.tone(time, if_, F_IF, start, stop),
                                      signals.tone(time, rf, F_RF, start, stop))
        drifts[code] = signals.drift(time, common, start, stop, DRIFT_SPAN)
    return gains, drifts
