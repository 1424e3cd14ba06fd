# ---------------------------------------------------------------------------
# test_iq.py   image rejection, phase and imbalance of an I/Q pair
# ---------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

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


# ---------------------------------------------------------------------------
# Bench post step
# ---------------------------------------------------------------------------

POST = pathlib.Path(__file__).resolve().parents[2] / "benches" / "post.py"

# I leads Q by 92 degrees and is 0.2 dB larger; Q's common mode rises 3 mV
# across the window.
PAIR_DECK = """iq post step on sources
vrfp  rfp   0     dc 0 sin(0 2.2361m 905e6)
vrfn  rfn   0     dc 0 sin(0 -2.2361m 905e6)
vip   ifip  0     dc 0 sin(0.9 {i_side} 5e6 0 0 90)
vin   ifin  0     dc 0 sin(0.9 {i_minus} 5e6 0 0 90)
vqp   ifqp  cmq   dc 0 sin(0 {q_side} 5e6 0 0 -2)
vqn   ifqn  cmq   dc 0 sin(0 {q_minus} 5e6 0 0 -2)
vcmq  cmq   0     pwl(0 0.9 0.55u 0.9 0.95u 0.903)
.control
set num_threads=1
tran 40p 0.95u 0.5u
write iq.raw v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
"""


def post_step(ngspice, swapped):
    i_side, q_side = 0.035 * 10 ** (0.2 / 20), 0.035
    if swapped:
        i_side, q_side = q_side, i_side
    deck = PAIR_DECK.format(i_side=i_side, i_minus=-i_side, q_side=q_side, q_minus=-q_side)
    if swapped:
        deck = deck.replace("ifip", "swap").replace("ifqp", "ifip").replace("swap", "ifqp")
        deck = deck.replace("ifin", "swap").replace("ifqn", "ifin").replace("swap", "ifqn")
    folder = ngspice(deck)
    return subprocess.run([sys.executable, str(POST), "iq", str(folder)],
                          capture_output=True, text=True, timeout=120)


def test_post_step_prints_the_figures(ngspice):
    result = post_step(ngspice, swapped=False)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["gain_i_db", "gain_q_db", "imbalance_db", "phase_error_deg", "irr_db", "cm_drift_mv"]
    figures = {name: float(value) for name, value in figures.items()}
    # The 905 MHz tone at a 40 ps step reads about 0.04 dB low, so the gain reads high
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(0.07 / 4.4722e-3), abs=0.06)
    assert figures["gain_i_db"] - figures["gain_q_db"] == pytest.approx(0.2, abs=0.005)
    assert figures["imbalance_db"] == pytest.approx(0.2, abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["irr_db"] == pytest.approx(formula_db(0.2, 2.0), abs=0.1)
    assert figures["cm_drift_mv"] == pytest.approx(3.0 * (0.4 - 50 / 900) / 0.4, abs=0.05)


def test_post_step_fails_on_a_swapped_pair(ngspice):
    result = post_step(ngspice, swapped=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not lag" in result.stderr


# ---------------------------------------------------------------------------
# Start-up post step
# ---------------------------------------------------------------------------

def write_raw(path, vectors):
    """Write vectors (time first) as an ngspice ascii raw file."""
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: iq start-up records", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    lines += [f"{index}\t" + "\t".join(f"{value:.12e}" for value in row) for index, row in enumerate(table)]
    path.write_text("\n".join(lines) + "\n")


def startup_record(folder, lead_deg):
    """Supply ramp to 1.8 V over 1 us, so it passes 1.62 V at 0.9 us.

    The bias settles with 100 ns, the I and Q common modes with 150 and
    200 ns, and the four LO phases swing from 1.0 us, LO_Q leading LO_I by
    lead_deg.
    """
    time = np.arange(0, 3e-6 + 1e-13, 50e-12)
    after = np.clip(time - 0.9e-6, 0, None)
    angle = 2 * np.pi * LO * time
    running = time >= 1.0e-6

    def phase(shift_deg):
        return np.where(running, 1.8 * (0.5 + 0.5 * np.tanh(4 * np.cos(angle + math.radians(shift_deg)))), 0.0)

    write_raw(folder / "iq_startup.raw", {
        "time": time,
        "v(vdd)": np.clip(1.8 * time / 1e-6, 0, 1.8),
        "v(xdut.xbias.rtop)": 0.06 * (1 - np.exp(-after / 100e-9)),
        "v(ifip)": 0.9 * (1 - np.exp(-after / 150e-9)) + 0.03 * np.sin(2 * np.pi * IF * time),
        "v(ifin)": 0.9 * (1 - np.exp(-after / 150e-9)) - 0.03 * np.sin(2 * np.pi * IF * time),
        "v(ifqp)": 0.9 * (1 - np.exp(-after / 200e-9)),
        "v(ifqn)": 0.9 * (1 - np.exp(-after / 200e-9)),
        "v(xdut.lip)": phase(0), "v(xdut.lin)": phase(180),
        "v(xdut.lqp)": phase(lead_deg), "v(xdut.lqn)": phase(lead_deg + 180),
    })


def test_startup_post_step(tmp_path):
    startup_record(tmp_path, 90)
    result = subprocess.run([sys.executable, str(POST), "iq_startup", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["bias_settle_us"] == pytest.approx(0.1 * math.log(100), abs=0.01)
    assert figures["common_mode_settle_us"] == pytest.approx(0.2 * math.log(100), abs=0.01)
    assert 0.1 - 1e-3 / 0.9 <= figures["quadrature_settle_us"] <= 0.1 + 1e-4
    assert figures["startup_us"] == figures["common_mode_settle_us"]


def test_startup_post_step_fails_on_the_wrong_order(tmp_path):
    startup_record(tmp_path, -90)
    result = subprocess.run([sys.executable, str(POST), "iq_startup", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not about 90" in result.stderr
