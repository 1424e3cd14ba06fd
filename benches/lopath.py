#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lopath.py   figures of the I/Q pair's LO path benches from their raw files
# ---------------------------------------------------------------------------
"""Read the quadrature or iq_toggle bench's raw file and print its figures.

Usage: python3 benches/lopath.py BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR. Each figure is printed as
"name = value". Every time is taken at a rising mid-supply crossing,
interpolated linearly between the two samples around it. A missing vector
or an unreadable file ends the script with a non-zero status.

quadrature: phase_error_deg is the mean delay from the rising edge of lqp
to the next rising edge of lip, and from lqn to lin, over the window, as a
phase of the 900 MHz LO, less 90 degrees: positive when LO_Q leads LO_I by
more than 90 degrees. When any of the four phases does not rise exactly
once every two clock periods the divider has not divided, and the figure
is 180 degrees, which fails the row. duty_pct is the duty of the phase
furthest from 50%, each over whole LO periods, and lo_idd_ma the mean
current of buffer, divider and drivers over whole LO periods.

iq_toggle: divides_correctly is 1 when in every one of the bench's LO paths
each of the four phases rises exactly once in every two clock periods of
the window and lqp, lip, lqn, lin rise in that order a quarter LO period
apart (each within an eighth), and 0 otherwise.
"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from nipmeas import rawfile  # noqa: E402

# Clocks of the two benches: the buffer's input frequency
F_CLOCK = {"quadrature": 1.80e9, "iq_toggle": 2.20e9}

# Windows, to the end of the run
WINDOW = {"quadrature": 16e-9, "iq_toggle": 8e-9}

# Paths of the iq_toggle bench, one for each starting state of the latches
TOGGLE_PATHS = ("x00", "x10", "x11", "x01")

PHASES = ("lip", "lin", "lqp", "lqn")

# Result when the divider has not divided, outside any phase limit
NOT_DIVIDING_DEG = 180.0


def show(name, value):
    print(f"{name} = {value:.6g}")


def transient(folder, name):
    plots = [plot for plot in rawfile.read(folder / name) if plot.name.lower().startswith("transient")]
    if not plots:
        raise rawfile.RawFileError(f"{folder / name}: no transient plot")
    return plots[0]


def rising_edges(time, values, level, start):
    """Times of the rising crossings of level after start."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    edges = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return edges[edges >= start]


def divides(edges, clock_period, start, stop):
    """True when the edges come once every two clock periods over the window."""
    if len(edges) < 2:
        return False
    intervals = np.diff(edges)
    if np.any(np.abs(intervals - 2 * clock_period) > 0.25 * clock_period):
        return False
    # no edge missing at either end of the window
    return edges[0] - start < 2.25 * clock_period and stop - edges[-1] < 2.25 * clock_period


def lead(later, earlier, period):
    """Mean delay from each edge of earlier to the next edge of later."""
    delays = []
    for edge in later:
        before = earlier[earlier < edge]
        if len(before) and edge - before[-1] < period:
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no pair of edges to compare")
    return float(np.mean(delays))


def duty(time, values, level, first, period):
    """Share of time above level over whole periods from first to the end."""
    count = int((time[-1] - first) // period)
    if count < 1:
        raise ValueError("less than one whole period in the window")
    stop = first + count * period
    grid = np.linspace(first, stop, count * 2000, endpoint=False)
    return float(np.mean(np.interp(grid, time, values) > level))


def mean_current(time, current, stop, period):
    """Mean of current over the whole periods of the window that ends at stop."""
    count = int(WINDOW["quadrature"] // period)
    grid = np.linspace(stop - count * period, stop, count * 4000)
    return float(np.mean(np.interp(grid, time, current)))


def path_edges(plot, prefix, start):
    time = rawfile.vector(plot, "time")
    level = 0.5 * float(np.mean(rawfile.vector(plot, "vddlo")))
    names = {phase: f"{prefix}{phase}" if prefix else phase for phase in PHASES}
    return time, level, {phase: rising_edges(time, rawfile.vector(plot, name), level, start)
                         for phase, name in names.items()}


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def quadrature(folder):
    plot = transient(folder, "quadrature.raw")
    clock_period = 1 / F_CLOCK["quadrature"]
    lo_period = 2 * clock_period
    time = rawfile.vector(plot, "time")
    stop = time[-1]
    start = stop - WINDOW["quadrature"]
    time, level, edges = path_edges(plot, "", start)

    if all(divides(edges[phase], clock_period, start, stop) for phase in PHASES):
        leads = [lead(edges["lip"], edges["lqp"], lo_period), lead(edges["lin"], edges["lqn"], lo_period)]
        phase_error = 360 * np.mean(leads) / lo_period - 90
    else:
        print("the divider does not divide by two in the window")
        phase_error = NOT_DIVIDING_DEG
    show("phase_error_deg", phase_error)

    # A phase that never rises in the window is stuck: its duty is taken over
    # whole LO periods from the window's start, 0 or 100%, so that a divider
    # that does not divide still prints every figure and fails its row.
    duties = []
    for phase in PHASES:
        first = edges[phase][0] if len(edges[phase]) else start
        duties.append(100 * duty(time, rawfile.vector(plot, phase), level, first, lo_period))
    show("duty_pct", max(duties, key=lambda value: abs(value - 50)))

    # Buffer and divider with drivers are on two sources at one voltage
    buffer = -rawfile.vector(plot, "i(vbuf)")
    divider = -rawfile.vector(plot, "i(vdiv)")
    buffer_ma = 1e3 * mean_current(time, buffer, stop, lo_period)
    divider_ma = 1e3 * mean_current(time, divider, stop, lo_period)
    show("lo_idd_ma", buffer_ma + divider_ma)
    show("buffer_idd_ma", buffer_ma)
    show("divider_idd_ma", divider_ma)

    # Skew of the clocks' rising edges from half a clock period, a phase at the LO
    clock_edges = {name: rising_edges(time, rawfile.vector(plot, name), level, start) for name in ("ckp", "ckn")}
    skew = lead(clock_edges["ckn"], clock_edges["ckp"], clock_period) - clock_period / 2
    show("clock_skew_deg", 360 * skew / lo_period)


def iq_toggle(folder):
    plot = transient(folder, "iq_toggle.raw")
    clock_period = 1 / F_CLOCK["iq_toggle"]
    lo_period = 2 * clock_period
    time = rawfile.vector(plot, "time")
    stop = time[-1]
    start = stop - WINDOW["iq_toggle"]
    correct = True
    for path in TOGGLE_PATHS:
        time, level, edges = path_edges(plot, f"{path}_", start)
        dividing = all(divides(edges[phase], clock_period, start, stop) for phase in PHASES)
        ordered = False
        if dividing:
            # lqp, lip, lqn, lin in turn, each a quarter LO period after the one before
            delays = [lead(edges["lip"], edges["lqp"], lo_period), lead(edges["lqn"], edges["lip"], lo_period),
                      lead(edges["lin"], edges["lqn"], lo_period), lead(edges["lqp"], edges["lin"], lo_period)]
            ordered = all(abs(delay - lo_period / 4) < lo_period / 8 for delay in delays)
        print(f"path {path}: divides {int(dividing)}, I/Q order {int(ordered)}")
        correct = correct and dividing and ordered
    show("divides_correctly", 1 if correct else 0)


BENCHES = {"quadrature": quadrature, "iq_toggle": iq_toggle}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    BENCHES[argv[1]](folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
