#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post.py   figures of the nipreuse benches from their raw files
# ---------------------------------------------------------------------------
"""Read a bench's raw file in the run folder and print its figures.

Usage: python3 benches/post.py BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR. Each figure is printed as
"name = value". Any missing vector or unreadable file ends the script with
a non-zero status, so the run fails instead of printing a guess.
"""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from nipmeas import iq, rawfile, signals  # noqa: E402

# Frequencies
F_LO = 900e6
F_RF = 905e6
F_IF = 5e6
F_TONE1 = 910e6
F_TONE2 = 915e6
WINDOW = 400e-9

# Step bench: each code's window ends at the next change of code
STEP_WINDOWS = ((2, 0.95e-6), (1, 1.45e-6), (0, 1.95e-6))

# Start-up
SUPPLY_CROSSING = 1.62
SETTLE_TOLERANCE = 0.01
FINAL_WINDOW = 200e-9
SWING_LOW = 0.1
SWING_HIGH = 0.9

# Common-mode step
STEP_LEVEL = 0.5
BEFORE_STEP = 50e-9
AFTER_STEP = 100e-9
STEP_TOLERANCE = 0.1

# Quad switches: replica, drain, gate and source nets
SWITCHES = (
    ("xrep1", "ifp", "xdut.lbp", "xdut.xcore.xp"),
    ("xrep2", "ifn", "xdut.lbn", "xdut.xcore.xp"),
    ("xrep3", "ifp", "xdut.lbn", "xdut.xcore.xn"),
    ("xrep4", "ifn", "xdut.lbp", "xdut.xcore.xn"),
)

# Datasheet sweeps
COMPRESSION_LEVELS = (-40, -30, -26, -23, -20, -17, -14, -11)
IF_FREQUENCIES = ("2.5e6", "5e6", "10e6", "20e6", "40e6", "80e6")

# Common-mode drift, means over 45 LO periods at each end of a window
DRIFT_SPAN = 45 / F_LO


def show(name, value):
    print(f"{name} = {value:.6g}")


def transient(folder, name):
    plots = [plot for plot in rawfile.read(folder / name) if plot.name.lower().startswith("transient")]
    if not plots:
        raise rawfile.RawFileError(f"{folder / name}: no transient plot")
    return plots


def window(plot, length=WINDOW):
    time = rawfile.vector(plot, "time")
    return time, time[-1] - length, time[-1]


def differential(plot, positive, negative):
    return rawfile.vector(plot, positive) - rawfile.vector(plot, negative)


def common_mode(plot):
    """IF common mode, (v(ifp) + v(ifn)) / 2."""
    return (rawfile.vector(plot, "ifp") + rawfile.vector(plot, "ifn")) / 2


def common_mode_drift(plot, start, stop):
    """Print how far the IF common mode moves across [start, stop], in mV."""
    time = rawfile.vector(plot, "time")
    show("cm_drift_mv", signals.drift(time, common_mode(plot), start, stop, DRIFT_SPAN) * 1e3)


def conversion(plot, frequency_in=F_RF, frequency_out=F_IF, stop=None):
    """Gain in dB: IF tone at the pins over RF tone at the pins.

    The window is the last WINDOW of the run, or the WINDOW that ends at stop.
    """
    time, start, end = window(plot)
    if stop is not None:
        if not time[0] + WINDOW <= stop <= end + 1e-12:
            raise ValueError(f"a window ending at {stop:.6g} s does not fit the run")
        start = stop - WINDOW
    else:
        stop = end
    rf_in = signals.tone(time, differential(plot, "rfp", "rfn"), frequency_in, start, stop)
    if_out = signals.tone(time, differential(plot, "ifp", "ifn"), frequency_out, start, stop)
    return signals.gain_db(if_out, rf_in)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def gain(folder):
    plot = transient(folder, "gain.raw")[0]
    show("gain_db", conversion(plot))
    time, start, stop = window(plot)
    common_mode_drift(plot, start, stop)

    # Margin beyond saturation, vds less the replica's vdsat, while the gate is high
    inside = (time >= start) & (time <= stop)
    margins = []
    for replica, drain, gate, source in SWITCHES:
        vds = rawfile.vector(plot, drain) - rawfile.vector(plot, source)
        vdsat = rawfile.vector(plot, f"@m.{replica}.msky130_fd_pr__nfet_01v8[vdsat]")
        gate_voltage = rawfile.vector(plot, gate)
        conducting = inside & (gate_voltage > 0.9 * gate_voltage[inside].max())
        if not conducting.any():
            raise ValueError(f"the switch gated by {gate} never conducts in the window")
        margins.append(np.min(vds[conducting] - vdsat[conducting]))
    show("switch_margin_v", signals.worst(margins, "min"))


def step(folder):
    plot = transient(folder, "step.raw")[0]
    gains = {}
    for code, stop in STEP_WINDOWS:
        gains[code] = conversion(plot, stop=stop)
        show(f"gain_code{code}_db", gains[code])
        common_mode_drift(plot, stop - WINDOW, stop)
    show("step_db", gains[2] - gains[1])
    show("step_db", gains[1] - gains[0])


def iip3(folder):
    reference = transient(folder, "iip3_gain.raw")[0]
    gain_ratio = 10 ** (conversion(reference) / 20)
    common_mode_drift(reference, *window(reference)[1:])

    powers = []
    for level in ("low", "high"):
        plot = transient(folder, f"iip3_{level}.raw")[0]
        time, start, stop = window(plot)
        rf_in = signals.tone(time, differential(plot, "rfp", "rfn"), F_TONE1, start, stop)
        im3_out = signals.tone(time, differential(plot, "ifp", "ifn"), 2 * F_TONE1 - F_TONE2 - F_LO, start, stop)
        p_tone = signals.peak_to_dbm(abs(rf_in))
        p_im3 = signals.peak_to_dbm(abs(im3_out) / gain_ratio)
        powers.append((p_tone, p_im3))
        show(f"iip3_{level}_dbm", signals.iip3_dbm(p_tone, p_im3))
        common_mode_drift(plot, start, stop)

    (p1, im1), (p2, im2) = powers
    show("im3_slope", signals.im3_slope(p1, im1, p2, im2))
    show("iip3_dbm", signals.iip3_dbm(p1, im1))


def offset(folder):
    plot = transient(folder, "offset.raw")[0]
    time, start, stop = window(plot, 100e-9)
    mean = signals.mean_over(time, differential(plot, "ifp", "ifn"), start, stop)
    show("offset_mv", abs(mean) * 1e3)
    common_mode_drift(plot, start, stop)


def idd(folder):
    plot = transient(folder, "idd.raw")[0]
    time, start, stop = window(plot, 120e-9)
    total = -(rawfile.vector(plot, "i(vvdd)") + rawfile.vector(plot, "i(vvddlo)"))
    show("idd_ma", signals.mean_over(time, total, start, stop) * 1e3)
    common_mode_drift(plot, start, stop)


def startup(folder):
    plot = transient(folder, "startup.raw")[0]
    time = rawfile.vector(plot, "time")
    supply = rawfile.vector(plot, "vdd")
    crossing = signals.crossing(time, supply, SUPPLY_CROSSING)

    bias = rawfile.vector(plot, "xdut.xbias.rtop")
    common = common_mode(plot)
    settled = [signals.settling_time(time, trace, crossing, SETTLE_TOLERANCE, final_window=FINAL_WINDOW)
               for trace in (bias, common)]
    show("bias_settle_us", settled[0] * 1e6)
    show("common_mode_settle_us", settled[1] * 1e6)
    show("startup_us", signals.worst(settled, "max") * 1e6)
    common_mode_drift(plot, time[-1] - FINAL_WINDOW, time[-1])

    final = float(np.mean(supply[time >= time[-1] - FINAL_WINDOW]))
    phases = [signals.swing_start(time, rawfile.vector(plot, phase), crossing,
                                  SWING_LOW * final, SWING_HIGH * final, 1 / F_LO)
              for phase in ("xdut.lbp", "xdut.lbn")]
    show("lo_startup_us", signals.worst(phases, "max") * 1e6)


def cmfb(folder):
    plots = rawfile.read(folder / "cmfb.raw")
    if len(plots) != 4:
        raise rawfile.RawFileError(f"{folder / 'cmfb.raw'}: {len(plots)} plots, not 4")
    margins = []
    crossings = []
    for state in range(2):
        voltage_run, current_run = plots[2 * state], plots[2 * state + 1]
        frequency = np.real(rawfile.vector(voltage_run, "frequency"))
        loop = signals.loop_gain_tian(rawfile.vector(voltage_run, "x"), rawfile.vector(voltage_run, "i(vprobe)"),
                                      rawfile.vector(current_run, "x"), rawfile.vector(current_run, "i(vprobe)"))
        margins.append(signals.phase_margin_deg(frequency, loop))
        crossings.append(signals.unity_gain_frequency(frequency, loop))
        show(f"dc_loop_gain_state{state}_db", 20 * math.log10(abs(loop[0])))
        show(f"unity_gain_state{state}_mhz", crossings[-1] / 1e6)
        show(f"phase_margin_state{state}_deg", margins[-1])
    show("unity_gain_mhz", signals.worst(crossings, "min") / 1e6)
    show("phase_margin_deg", signals.worst(margins, "min"))


def cmstep(folder):
    """IF common mode after power-up and after a common-mode step.

    The common mode is (v(ifp) + v(ifn)) / 2. cm_settle_us is the time from
    the end of the supply ramp (the first sample at the final supply) until
    the common mode is within 1% of its final value and stays there up to
    the step. Its final value is the mean over the 50 ns (45 LO periods)
    before the step. bias_settle_us is the same figure for the voltage
    across the beta multiplier's resistor. A trace still outside its band
    inside that window, or a common mode that differs by more than 1% from
    its mean over the last 100 ns of the record, has not settled before the
    step, and the script ends with an error.

    The step is the instant the bench's step control crosses half its
    height, and the final value after it is the mean over the last 100 ns.
    step_peak_mv is the largest excursion of the common mode from that
    value, step_settle_us the time from the step until the excursion stays
    within 10% of the peak, and step_overshoot_pct the largest excursion of
    the opposite sign after the peak, in percent of the peak.
    """
    plot = transient(folder, "cmstep.raw")[0]
    time = rawfile.vector(plot, "time")
    supply = rawfile.vector(plot, "vdd")
    if not supply[-1] > 0:
        raise ValueError("the supply ends at or below 0 V")
    ramp_end = time[np.flatnonzero(supply >= supply[-1] * (1 - 1e-6))[0]]
    step_time = signals.crossing(time, rawfile.vector(plot, "stepctl"), STEP_LEVEL)
    if not ramp_end + BEFORE_STEP < step_time < time[-1] - AFTER_STEP:
        raise ValueError(f"the step at {step_time:.6g} s leaves no settled window on either side")

    common = common_mode(plot)
    end = signals.mean_over(time, common, time[-1] - AFTER_STEP, time[-1])
    start = signals.mean_over(time, common, step_time - BEFORE_STEP, step_time)
    if abs(start - end) > SETTLE_TOLERANCE * abs(end):
        raise ValueError(f"the common mode is {start:.4g} V before the step and {end:.4g} V at the end, "
                         "so it had not settled before the step")

    before = time <= step_time
    for name, trace in (("cm_settle_us", common), ("bias_settle_us", rawfile.vector(plot, "xdut.xbias.rtop"))):
        final = signals.mean_over(time, trace, step_time - BEFORE_STEP, step_time)
        settled = signals.settling_time(time[before], trace[before], ramp_end, SETTLE_TOLERANCE, final=final)
        if ramp_end + settled > step_time - BEFORE_STEP:
            raise ValueError(f"{name} is still moving in the window before the step")
        show(name, settled * 1e6)

    peak, settled, overshoot = signals.step_recovery(time, common, step_time, end, STEP_TOLERANCE)
    show("step_peak_mv", peak * 1e3)
    show("step_settle_us", settled * 1e6)
    show("step_overshoot_pct", overshoot * 100)


def level_tag(level):
    return f"m{-level}" if level < 0 else f"{level}"


def compression(folder):
    """Gain against RF level and the input 1 dB compression point.

    The small-signal gain is that of the lowest level. The compression
    point is interpolated linearly in dB between the two levels around the
    first fall of 1 dB, and a sweep that never falls by 1 dB is an error.
    """
    levels, gains = [], []
    for level in COMPRESSION_LEVELS:
        plot = transient(folder, f"compression_{level}.raw")[0]
        levels.append(level)
        gains.append(conversion(plot))
        show(f"gain_{level_tag(level)}dbm_db", gains[-1])
    show("p1db_in_dbm", signals.compression_point(levels, gains, 1.0))


def ifresponse(folder):
    """Gain against IF frequency, LO at 900 MHz and RF above it."""
    for token in IF_FREQUENCIES:
        plot = transient(folder, f"ifresponse_{token}.raw")[0]
        frequency = float(token)
        tag = f"{frequency / 1e6:g}".replace(".", "p")
        show(f"gain_{tag}mhz_db", conversion(plot, F_LO + frequency, frequency))


def iq_pair(folder):
    """Both channels' gains, their imbalance and phase, and the image rejection.

    Every figure is computed before any is printed, so a pair whose wanted
    tone of I + jQ is not at +5 MHz prints nothing and the run fails.
    """
    plot = transient(folder, "iq.raw")[0]
    time, start, stop = window(plot)
    rf_in = signals.tone(time, differential(plot, "rfp", "rfn"), F_RF, start, stop)
    i_values = differential(plot, "ifip", "ifin")
    q_values = differential(plot, "ifqp", "ifqn")

    irr = iq.image_rejection_db(time, i_values, q_values, F_IF, start, stop)
    gains = [signals.gain_db(signals.tone(time, values, F_IF, start, stop), rf_in)
             for values in (i_values, q_values)]
    imbalance = iq.imbalance_db(time, i_values, q_values, F_IF, start, stop)
    phase = iq.phase_error_deg(time, i_values, q_values, F_IF, start, stop)
    drifts = [signals.drift(time, (rawfile.vector(plot, positive) + rawfile.vector(plot, negative)) / 2,
                            start, stop, DRIFT_SPAN)
              for positive, negative in (("ifip", "ifin"), ("ifqp", "ifqn"))]

    show("gain_i_db", gains[0])
    show("gain_q_db", gains[1])
    show("imbalance_db", imbalance)
    show("phase_error_deg", phase)
    show("irr_db", irr)
    show("cm_drift_mv", max(drifts, key=abs) * 1e3)


def iq_startup(folder):
    """Start-up of the pair: bias, both IF common modes and the four LO phases.

    The quadrature has settled when each of the divider's four outputs
    swings rail to rail in every LO period, as lo_startup_us of the single
    channel. Over the last FINAL_WINDOW, LO_Q must lead LO_I by 90 +- 45
    degrees at 900 MHz, else the order is wrong and the run fails; the
    quadrature bench holds its accuracy.
    """
    plot = transient(folder, "iq_startup.raw")[0]
    time = rawfile.vector(plot, "time")
    supply = rawfile.vector(plot, "vdd")
    crossing = signals.crossing(time, supply, SUPPLY_CROSSING)

    bias = rawfile.vector(plot, "xdut.xbias.rtop")
    commons = [(rawfile.vector(plot, positive) + rawfile.vector(plot, negative)) / 2
               for positive, negative in (("ifip", "ifin"), ("ifqp", "ifqn"))]
    bias_settled = signals.settling_time(time, bias, crossing, SETTLE_TOLERANCE, final_window=FINAL_WINDOW)
    common_settled = [signals.settling_time(time, common, crossing, SETTLE_TOLERANCE, final_window=FINAL_WINDOW)
                      for common in commons]

    final = float(np.mean(supply[time >= time[-1] - FINAL_WINDOW]))
    phases = {name: rawfile.vector(plot, f"xdut.{name}") for name in ("lip", "lin", "lqp", "lqn")}
    swings = [signals.swing_start(time, trace, crossing, SWING_LOW * final, SWING_HIGH * final, 1 / F_LO)
              for trace in phases.values()]
    start, stop = time[-1] - FINAL_WINDOW, time[-1]
    lo_i = signals.tone(time, phases["lip"] - phases["lin"], F_LO, start, stop)
    lo_q = signals.tone(time, phases["lqp"] - phases["lqn"], F_LO, start, stop)
    lead = math.degrees(np.angle(lo_q / lo_i))
    if not 45 < lead < 135:
        raise ValueError(f"LO_Q leads LO_I by {lead:.1f} degrees at the end of the run, not about 90")

    quadrature_settled = signals.worst(swings, "max")
    show("bias_settle_us", bias_settled * 1e6)
    show("common_mode_settle_us", signals.worst(common_settled, "max") * 1e6)
    show("quadrature_settle_us", quadrature_settled * 1e6)
    show("startup_us", signals.worst([bias_settled, *common_settled, quadrature_settled], "max") * 1e6)


BENCHES = {
    "gain": gain,
    "step": step,
    "iip3": iip3,
    "offset": offset,
    "idd": idd,
    "startup": startup,
    "cmfb": cmfb,
    "cmstep": cmstep,
    "compression": compression,
    "ifresponse": ifresponse,
    "iq": iq_pair,
    "iq_startup": iq_startup,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}} [RUN_FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post.py: no run folder and no SIGNOFF_DIR")
    BENCHES[argv[1]](pathlib.Path(folder))


if __name__ == "__main__":
    main(sys.argv)
