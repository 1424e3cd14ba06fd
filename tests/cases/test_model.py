# ---------------------------------------------------------------------------
# test_model.py   arithmetic of the Python model
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from model import blocks, equations
from nipmeas import RawFileError, rawfile, signals

RF = 905e6


# Gain

def test_gain_of_known_coefficients():
    # (2/pi) x 16 mS x 0.8 x 2 kohm = 16.297, 24.243 dB
    gain = equations.conversion_gain(16e-3, 0.8, 2000.0)
    assert gain == pytest.approx(16.2975, rel=1e-4)
    assert equations.db(gain) == pytest.approx(24.2426, abs=1e-3)


def test_gain_takes_magnitudes_of_phasors():
    reference = equations.conversion_gain(16e-3, 0.8, 2000.0)
    turned = equations.conversion_gain(16e-3 * np.exp(-0.3j), 0.8 * np.exp(0.7j), -2000.0j)
    assert turned == pytest.approx(reference, rel=1e-12)


@pytest.mark.parametrize("a1, eta, load", [
    (None, 0.8, 2000.0),
    (float("nan"), 0.8, 2000.0),
    (16e-3, float("inf"), 2000.0),
    (16e-3, 0.8, 0.0),
])
def test_gain_rejects_missing_or_garbled_inputs(a1, eta, load):
    with pytest.raises(ValueError):
        equations.conversion_gain(a1, eta, load)


# Taylor series and intermodulation

def test_cubic_returns_its_coefficients():
    time = np.arange(0.0, 20 / RF, 1e-12)
    voltage = 0.02 * np.cos(2 * np.pi * RF * time + 0.4)
    current = 15e-3 * voltage + 4e-3 * voltage ** 2 - 2.0 * voltage ** 3
    start, stop = 5 / RF, 15 / RF
    harmonics = [signals.tone(time, current, n * RF, start, stop) for n in (1, 2, 3)]
    a1, a2, a3 = equations.taylor_coefficients(signals.tone(time, voltage, RF, start, stop), *harmonics)
    assert a1 == pytest.approx(15e-3, rel=1e-4)
    assert a2 == pytest.approx(4e-3, rel=1e-3)
    assert a3 == pytest.approx(-2.0, rel=1e-3)


def test_iip3_of_known_cubic():
    # A_IIP3 = sqrt(4/3 x 15 mS / 2 S) = 0.1 V, so P = 0.01 / 200 W = -13.010 dBm
    assert equations.iip3_peak(15e-3, -2.0) == pytest.approx(0.1, rel=1e-9)
    assert equations.iip3_dbm(15e-3, -2.0) == pytest.approx(-13.0103, abs=1e-3)
    assert equations.iip3_dbm(15e-3, 2.0) == pytest.approx(-13.0103, abs=1e-3)


def test_im3_meets_the_fundamental_at_iip3():
    # -40 dBm is 4.472 mV peak; IM3 = 0.75 x 2 x 2e-5 / 15e-3 = 2e-3, -53.98 dBc
    assert equations.im3_dbc(15e-3, -2.0, -40.0) == pytest.approx(-53.979, abs=1e-3)
    p_iip3 = -40.0 - equations.im3_dbc(15e-3, -2.0, -40.0) / 2
    assert p_iip3 == pytest.approx(equations.iip3_dbm(15e-3, -2.0), abs=1e-9)


# Transconductor series from the Taylor run

def write_short_circuit(path, time, voltage, current):
    names = ["time", "v(rfp)", "v(rfn)", "i(vshortp)", "i(vshortn)"]
    text = ["Title: one tone", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    text += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    text.append("Values:")
    for index, row in enumerate(zip(time, voltage / 2, -voltage / 2, -current / 2, current / 2)):
        text.append(f"{index}\t" + "\n\t".join(f"{value:.15e}" for value in row))
    path.write_text("\n".join(text) + "\n")


def test_taylor_file_reads_only_the_last_five_periods(tmp_path):
    # A settling term before the window must not reach the coefficients
    time = np.arange(139e-9, 145.525e-9 + 1e-13, 2e-12)
    voltage = 0.0447 * np.cos(2 * np.pi * RF * time)
    current = 15e-3 * voltage + 2e-3 * voltage ** 2 - 8e-3 * voltage ** 3
    early = time < 145.525e-9 - 5 / RF - 10e-12
    current[early] += 5.0 * voltage[early] ** 3
    write_short_circuit(tmp_path / "short.raw", time, voltage, current)
    series = blocks.taylor(tmp_path / "short.raw", "i(vshortp)", "i(vshortn)", -1)
    assert series.a1.real == pytest.approx(15e-3, rel=1e-4)
    assert series.a3.real == pytest.approx(-8e-3, rel=0.02)


def test_taylor_window_opens_after_five_time_constants():
    # The slower gate network is 2 pF x 10 kohm on the NMOS gates
    deck = (pathlib.Path(__file__).resolve().parents[2] / "benches/model/taylor.sp").read_text()
    runs = [line.split() for line in deck.splitlines() if line.strip().startswith("tran ")]
    stop = float(runs[0][2].rstrip("n")) * 1e-9
    start = stop - blocks.TAYLOR_PERIODS / blocks.F_RF
    assert start >= 5 * 2e-12 * 10e3


# Two-tone intermodulation

LOWER, UPPER = 910e6, 915e6


def two_tone_record(peak, b1, b2, b3, step=20e-12, stop=225e-9):
    time = np.arange(0.0, stop + step / 2, step)
    voltage = (peak * np.cos(2 * np.pi * LOWER * time + 0.3)
               + peak * np.cos(2 * np.pi * UPPER * time - 1.1))
    current = b1 * voltage + b2 * voltage ** 2 + b3 * voltage ** 3
    return time, voltage, current


def write_transients(path, records):
    names = ["time", "v(rfp)", "v(rfn)", "i(vquadp)", "i(vquadn)"]
    text = []
    for time, voltage, current in records:
        text += ["Title: two tones", "Date: today", "Plotname: Transient Analysis", "Flags: real",
                 f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
        text += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
        text.append("Values:")
        for index, row in enumerate(zip(time, voltage / 2, -voltage / 2, current / 2, -current / 2)):
            text.append(f"{index}\t" + "\n\t".join(f"{value:.15e}" for value in row))
    path.write_text("\n".join(text) + "\n")


def test_two_tones_return_their_coefficients():
    time, voltage, current = two_tone_record(4.472e-3, 12e-3, 5e-3, -1.2, step=5e-12)
    start, stop = 25e-9, 225e-9
    tones = [signals.tone(time, voltage, frequency, start, stop) for frequency in (LOWER, UPPER)]
    fundamental = signals.tone(time, current, LOWER, start, stop)
    im3 = signals.tone(time, current, 2 * LOWER - UPPER, start, stop)
    b1, b3 = equations.two_tone_coefficients(*tones, fundamental, im3)
    assert b1 == pytest.approx(12e-3, rel=1e-4)
    assert b3 == pytest.approx(-1.2, rel=1e-3)


def test_two_tone_file_gives_the_known_iip3(tmp_path):
    # A_IIP3 = sqrt(4/3 x 12 mS / 1.2 S) = 0.11547 V, P = 0.013333 / 200 W = -11.761 dBm
    records = [two_tone_record(equations.peak_of_dbm(level), 12e-3, 5e-3, -1.2, step=10e-12)
               for level in (-40.0, -35.0)]
    write_transients(tmp_path / "twotone.raw", records)
    lower, upper = blocks.two_tone(tmp_path / "twotone.raw", "i(vquadp)", "i(vquadn)", 1, 2)
    assert lower.tone_dbm == pytest.approx(-40.0, abs=0.02)
    assert upper.tone_dbm == pytest.approx(-35.0, abs=0.02)
    for level in (lower, upper):
        assert equations.iip3_dbm(level.b1, level.b3) == pytest.approx(-11.761, abs=0.01)
    assert equations.im3_slope(lower.tone_dbm, lower.im3, upper.tone_dbm, upper.im3) == pytest.approx(3.0, abs=1e-3)


def test_two_tone_file_missing_a_level_fails(tmp_path):
    write_transients(tmp_path / "twotone.raw", [two_tone_record(equations.peak_of_dbm(-40.0), 12e-3, 0.0, -1.2)])
    with pytest.raises(RawFileError, match="1 plots, not 2"):
        blocks.two_tone(tmp_path / "twotone.raw", "i(vquadp)", "i(vquadn)", 1, 2)


def test_two_tone_window_must_be_coherent(tmp_path):
    record = two_tone_record(equations.peak_of_dbm(-40.0), 12e-3, 0.0, -1.2, stop=150e-9)
    write_transients(tmp_path / "twotone.raw", [record])
    with pytest.raises(ValueError, match="not inside the record"):
        blocks.two_tone(tmp_path / "twotone.raw", "i(vquadp)", "i(vquadn)", 1, 1)


@pytest.mark.parametrize("lower, upper, fundamental, im3", [
    (0.0, 4e-3, 5e-5, 1e-7),
    (4e-3, 4e-3, None, 1e-7),
    (4e-3, float("nan"), 5e-5, 1e-7),
])
def test_two_tone_rejects_missing_or_garbled_inputs(lower, upper, fundamental, im3):
    with pytest.raises(ValueError):
        equations.two_tone_coefficients(lower, upper, fundamental, im3)


def test_im3_slope_rejects_equal_levels():
    with pytest.raises(ValueError):
        equations.im3_slope(-40.0, 1e-7, -40.0, 2e-7)


def test_power_and_peak_are_inverse():
    assert equations.peak_of_dbm(-40.0) == pytest.approx(4.4721e-3, rel=1e-4)
    assert equations.dbm_of_peak(equations.peak_of_dbm(-17.3)) == pytest.approx(-17.3, abs=1e-12)


@pytest.mark.parametrize("a1, a3", [(15e-3, 0.0), (0.0, -2.0), (None, -2.0), (15e-3, float("nan"))])
def test_iip3_rejects_missing_or_garbled_coefficients(a1, a3):
    with pytest.raises(ValueError):
        equations.iip3_dbm(a1, a3)


def test_taylor_rejects_zero_or_missing_voltage():
    with pytest.raises(ValueError):
        equations.taylor_coefficients(0.0, 1e-3, 1e-5, 1e-6)
    with pytest.raises(ValueError):
        equations.taylor_coefficients(0.02, None, 1e-5, 1e-6)


# Noise

def test_noiseless_mixer_keeps_the_folded_source_noise():
    # Only the source's own odd-harmonic sidebands are added: F = pi^2/8, 0.912 dB
    factor = equations.noise_factor_dsb(10.0, (0.0, 0.0), 0.0)
    assert factor == pytest.approx(math.pi ** 2 / 8, rel=1e-12)
    assert equations.noise_figure_db(factor) == pytest.approx(0.9121, abs=1e-3)


def test_device_noise_equal_to_the_source_doubles_the_factor():
    source = equations.source_noise()
    assert source == pytest.approx(1.6015e-18, rel=1e-4)
    factor = equations.noise_factor_dsb(10.0, (source, source), 0.0)
    assert equations.noise_figure_db(factor) == pytest.approx(3.9224, abs=1e-3)


def test_if_noise_is_referred_through_the_gain():
    source = equations.source_noise()
    # IF noise equal to 2 G^2 S_src adds exactly 1 to the factor
    factor = equations.noise_factor_dsb(10.0, (0.0, 0.0), 2 * 100.0 * source)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1, rel=1e-12)


@pytest.mark.parametrize("gain, sidebands, if_noise", [
    (0.0, (0.0, 0.0), 0.0),
    (10.0, (-1e-18, 0.0), 0.0),
    (10.0, (0.0, float("nan")), 0.0),
    (10.0, (0.0, 0.0), None),
])
def test_noise_rejects_missing_or_garbled_inputs(gain, sidebands, if_noise):
    with pytest.raises(ValueError):
        equations.noise_factor_dsb(gain, sidebands, if_noise)


# Noise files

def write_noise(path, contributions, total, frequency=RF):
    names = ["frequency", "onoise_spectrum"]
    values = [frequency, total]
    for device, density in contributions.items():
        if device.startswith("m."):
            names += [f"onoise.{device}", f"onoise.{device}.id", f"onoise.{device}.1overf"]
        else:
            names += [f"onoise_{device}", f"onoise_{device}_thermal", f"onoise_{device}_1overf"]
        values += [density, 0.75 * density, 0.25 * density]
    lines = ["Title: noise", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines += ["Values:", "0\t" + "\n\t".join(f"{value:.12e}" for value in values)]
    path.write_text("\n".join(lines) + "\n")


def test_noise_is_grouped_by_block(tmp_path):
    contributions = {"m.xcore.x7.msky130_fd_pr__nfet_01v8": 3e-12,
                     "r.xgm.xrtp.rbody": 1e-12,
                     "r.xquad.xrlp.rbody": 2e-12,
                     "r.xgm.xsp1.rbody": 5e-13,
                     "rlbp": 1e-15}
    write_noise(tmp_path / "noise.raw", contributions, sum(contributions.values()))
    plot = rawfile.read(tmp_path / "noise.raw")[0]
    rf, if_ = blocks.grouped_noise(blocks.device_noise(plot, RF))
    assert rf == pytest.approx(4e-12, rel=1e-9)
    assert if_ == pytest.approx(2.5e-12, rel=1e-9)


def test_noise_that_does_not_add_up_fails(tmp_path):
    write_noise(tmp_path / "noise.raw", {"r.xquad.xrlp.rbody": 2e-12}, 3e-12)
    plot = rawfile.read(tmp_path / "noise.raw")[0]
    with pytest.raises(ValueError, match="add to"):
        blocks.device_noise(plot, RF)


def test_noise_of_an_unknown_block_fails():
    with pytest.raises(ValueError, match="no block"):
        blocks.grouped_noise({"m.xlobuf.xn4p.msky130_fd_pr__nfet_01v8": 1e-15})


def test_noise_at_the_wrong_frequency_fails(tmp_path):
    write_noise(tmp_path / "noise.raw", {"r.xquad.xrlp.rbody": 2e-12}, 2e-12, frequency=5e6)
    plot = rawfile.read(tmp_path / "noise.raw")[0]
    with pytest.raises(RawFileError, match="not 9.05e"):
        blocks.device_noise(plot, RF)


def test_truncated_noise_file_fails(tmp_path):
    write_noise(tmp_path / "noise.raw", {"r.xquad.xrlp.rbody": 2e-12}, 2e-12)
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "noise.raw").write_text(text[: len(text) - 30])
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "noise.raw")
