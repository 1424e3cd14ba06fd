#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py   datasheet curves from the sweep and start-up runs
# ---------------------------------------------------------------------------
"""Usage: plot.py COMPRESSION_RUN IFRESPONSE_RUN STARTUP_RUN OUTPUT_FOLDER

Each RUN is a run folder of signoff sim (the one holding the raw files).
Writes compression.png, ifresponse.png and startup.png, and prints the
figures that the curves show.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))

import post  # noqa: E402
from nipmeas import rawfile, signals  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def compression(folder, output):
    levels = np.array(post.COMPRESSION_LEVELS, dtype=float)
    gains = np.array([post.conversion(post.transient(folder, f"compression_{level}.raw")[0])
                      for level in post.COMPRESSION_LEVELS])
    point = signals.compression_point(levels, gains, 1.0)
    post.show("p1db_in_dbm", point)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, gains, "o-", color="tab:blue")
    axes.axhline(gains[0] - 1, color="grey", linestyle=":", linewidth=1)
    axes.axvline(point, color="grey", linestyle=":", linewidth=1)
    axes.annotate(f"P1dB {point:.1f} dBm", (point, gains[0] - 1), textcoords="offset points",
                  xytext=(6, 8), fontsize=8)
    axes.set_xlabel("RF level (dBm, available)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, linewidth=0.3)
    finish(figure, output / "compression.png")


def ifresponse(folder, output):
    frequencies = np.array([float(token) for token in post.IF_FREQUENCIES])
    gains = []
    for token, frequency in zip(post.IF_FREQUENCIES, frequencies):
        plot = post.transient(folder, f"ifresponse_{token}.raw")[0]
        gains.append(post.conversion(plot, post.F_LO + frequency, frequency))
    gains = np.array(gains)
    reference = gains[list(frequencies).index(5e6)]
    below = np.flatnonzero(gains <= reference - 3)
    if below.size:
        index = below[0]
        corner = np.interp(reference - 3, [gains[index], gains[index - 1]],
                           [np.log10(frequencies[index]), np.log10(frequencies[index - 1])])
        post.show("if_corner_3db_mhz", 10 ** corner / 1e6)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequencies / 1e6, gains, "o-", color="tab:blue")
    axes.set_xlabel("IF frequency (MHz), LO 900 MHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, output / "ifresponse.png")


def startup(folder, output):
    plot = post.transient(folder, "startup.raw")[0]
    time = rawfile.vector(plot, "time")
    supply = rawfile.vector(plot, "vdd")
    common = post.common_mode(plot)
    bias = rawfile.vector(plot, "xdut.xbias.rtop")
    final = time >= time[-1] - post.FINAL_WINDOW
    crossing = signals.crossing(time, supply, post.SUPPLY_CROSSING)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time * 1e6, supply, color="grey", label="vdd (V)")
    axes.plot(time * 1e6, common, color="tab:blue", label="IF common mode (V)")
    axes.plot(time * 1e6, bias / np.mean(bias[final]), color="tab:orange", label="bias current (ratio)")
    axes.axvline(crossing * 1e6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V, or ratio to final")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, linewidth=0.3)
    finish(figure, output / "startup.png")


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    output = pathlib.Path(argv[4])
    output.mkdir(parents=True, exist_ok=True)
    compression(pathlib.Path(argv[1]), output)
    ifresponse(pathlib.Path(argv[2]), output)
    startup(pathlib.Path(argv[3]), output)


if __name__ == "__main__":
    main(sys.argv)
