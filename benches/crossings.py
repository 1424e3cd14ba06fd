#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py   block benches at the crossings, with their table
# ---------------------------------------------------------------------------
"""Run each block's shortest bench at every crossing and tabulate its figures.

Usage: python3 benches/crossings.py [OUT_FOLDER]

Each run is one `signoff sim` of benches/crossings.toml on the schematic,
two at a time. Its printed figures go to OUT_FOLDER/BENCH.CORNER.log and
the table to OUT_FOLDER/table.md. A figure that misses its requirement is
recorded in the table. A run that fails, prints no summary, leaves a figure
out or prints one that cannot be read ends the script with status 1.
"""

import concurrent.futures
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

CONFIG = "benches/crossings.toml"
CROSSINGS = ("ss_low_rc", "ff_low_v_hot", "ss_high_v_cold", "ff_high_rc")
PARALLEL = 2
RUN_TIMEOUT = 1800

# Benches, longest first
# The trip bench runs on its nominal draw: its row's mismatch samples belong
# to the locked corners.
BENCHES = {
    "selftest":    [],
    "gain":        [],
    "trip":        ["--samples", "0"],
    "cmfb":        [],
    "lobuf_block": [],
    "bias_block":  [],
}

_SUMMARY_ITEM = re.compile(
    r"^([A-Za-z_][\w.]*)=([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    r"(?:\.\.([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?))?$")


_SHORTENED = re.compile(r"^(.*\S) and \d+ more$")


class RunError(Exception):
    """A run that did not give its figures."""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def parse_summary(text, bench, corner):
    """Return the figures of signoff's summary line as {name: (least, greatest)}.

    A figure printed more than once appears as a range (least..greatest).
    No summary line, two of them, or an item that is not 'name=number'
    raises RunError.
    """
    head = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise RunError(f"{bench} at {corner}: {len(lines)} summary lines, not 1")
    figures = {}
    items = lines[0][len(head):].split(", ")

    # signoff shortens a long summary to its first figures and "and N more",
    # so the last item may carry that tail; the figures it hides are absent.
    shortened = _SHORTENED.match(items[-1])
    if shortened:
        items[-1] = shortened.group(1)
    for item in items:
        match = _SUMMARY_ITEM.match(item.strip())
        if not match:
            raise RunError(f"{bench} at {corner}: cannot read {item.strip()!r} as a figure")
        least = float(match.group(2))
        greatest = float(match.group(3)) if match.group(3) else least
        figures[match.group(1)] = (min(least, greatest), max(least, greatest))
    return figures


def netlist_note(text):
    """Return signoff's note on the netlists that a run simulated."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off. "):
            return line[len("Not a sign-off. "):].split(";")[0]
    raise RunError("no note of the simulated netlists")


# ---------------------------------------------------------------------------
# Requirements
# ---------------------------------------------------------------------------

class Requirement:
    """One figure of a block with the bound that it must hold."""

    def __init__(self, block, bench, figure, unit, source, least=None, most=None,
                 strict=False, read=None):
        self.block = block
        self.bench = bench
        self.figure = figure
        self.unit = unit
        self.source = source
        self.least = least
        self.most = most
        self.strict = strict
        self.read = read or (lambda figures, folder, name=figure: pick(figures, name))

    def bound(self):
        if self.least is not None and self.most is not None:
            return f"{self.least:g} to {self.most:g} {self.unit}".strip()
        if self.least is not None:
            return f"{'>' if self.strict else '>='} {self.least:g} {self.unit}".strip()
        return f"{'<' if self.strict else '<='} {self.most:g} {self.unit}".strip()

    def meets(self, value):
        least, greatest = value
        if self.least is not None and (least <= self.least if self.strict else least < self.least):
            return False
        if self.most is not None and (greatest >= self.most if self.strict else greatest > self.most):
            return False
        return True


def pick(figures, name):
    if name not in figures:
        raise RunError(f"figure {name} was not printed")
    return figures[name]


def ratio(numerator, denominator):
    def read(figures, folder):
        top, bottom = pick(figures, numerator), pick(figures, denominator)
        if bottom[0] != bottom[1] or bottom[0] <= 0:
            raise RunError(f"figure {denominator} is not one positive value")
        return (top[0] / bottom[0], top[1] / bottom[0])
    return read


# Gain is read after the circuit settles, so the IF common mode may drift by
# no more than the start-up definition's 1% across the gain window: 12 mV of
# the lowest common mode, vdd - 0.4 V at 1.62 V.
LOCKED = "locked row"
PLAN = "plan budget"
REQUIREMENTS = [
    Requirement("nip_bias", "bias_block", "startup_us", "us", LOCKED, most=2),
    Requirement("nip_lobuf", "lobuf_block", "duty_p_pct", "%", PLAN, least=48, most=52),
    Requirement("nip_lobuf", "lobuf_block", "duty_n_pct", "%", PLAN, least=48, most=52),
    Requirement("nip_lobuf", "lobuf_block", "rise_ps", "ps", PLAN, most=80),
    Requirement("nip_lobuf", "lobuf_block", "fall_ps", "ps", PLAN, most=80),
    Requirement("nip_lobuf", "lobuf_block", "low_v / supply_v", "", PLAN, most=0.1,
                read=ratio("low_v", "supply_v")),
    Requirement("nip_lobuf", "lobuf_block", "high_v / supply_v", "", PLAN, least=0.9,
                read=ratio("high_v", "supply_v")),
    Requirement("nip_gm (CMFB)", "cmfb", "phase_margin_deg", "deg", LOCKED, least=45),
    Requirement("nip_gm (CMFB)", "cmfb", "unity_gain_mhz", "MHz", PLAN, least=4),
    Requirement("nip_core, nip_quad", "gain", "gain_db", "dB", LOCKED, least=20),
    Requirement("nip_core, nip_quad", "gain", "switch_margin_v", "V", PLAN, least=0, strict=True),
    Requirement("nip_core, nip_quad", "gain", "cm_drift_mv", "mV", "gain definition",
                least=-12, most=12),
    Requirement("nip_det", "trip", "trip_db", "dB", LOCKED, least=-3, most=3),
    Requirement("nip_atten, nip_det, nip_seq", "selftest", "pass_mask", "", LOCKED, least=7, most=7),
]
UNBENCHED = []


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(bench, corner, out):
    """Run one bench at one crossing; return (seconds, figures, note, error)."""
    folder = out / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
               "-j", "1", "--out", str(folder.relative_to(ROOT)), *BENCHES[bench]]
    log = out / f"{bench}.{corner}.log"
    begin = time.monotonic()

    # The run gets its own process group, so a time-out also ends its ngspice.
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        text, _ = process.communicate(timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        text, _ = process.communicate()
        log.write_text(f"$ {' '.join(command)}\n{text}timed out after {RUN_TIMEOUT} s\n")
        return time.monotonic() - begin, {}, "", f"timed out after {RUN_TIMEOUT} s"
    seconds = time.monotonic() - begin
    log.write_text(f"$ {' '.join(command)}\n{text}exit {process.returncode}\n")
    if process.returncode != 0:
        return seconds, {}, "", f"signoff sim exited {process.returncode}"
    try:
        return seconds, parse_summary(text, bench, corner), netlist_note(text), None
    except RunError as error:
        return seconds, {}, "", str(error)


def show(value):
    least, greatest = value
    if least == greatest:
        return f"{least:.4g}"
    return f"{least:.4g}..{greatest:.4g}"


def tabulate(results, out):
    """Return the table's lines and the number of figures that could not be read."""
    unread = 0
    lines = ["| Block | Bench | Figure | Requirement | From | " + " | ".join(CROSSINGS) + " |",
             "|---" * (5 + len(CROSSINGS)) + "|"]
    for requirement in REQUIREMENTS:
        cells = []
        for corner in CROSSINGS:
            seconds, figures, note, error = results[(requirement.bench, corner)]
            if error:
                cells.append("no run")
                unread += 1
                continue
            try:
                value = requirement.read(figures, out / "runs" / f"{requirement.bench}.{corner}")
            except RunError as failure:
                print(f"ERROR {requirement.bench} at {corner}: {failure}", file=sys.stderr)
                cells.append("unread")
                unread += 1
                continue
            cells.append(show(value) + ("" if requirement.meets(value) else " MISS"))
        lines.append(f"| {requirement.block} | {requirement.bench} | {requirement.figure} | "
                     f"{requirement.bound()} | {requirement.source} | " + " | ".join(cells) + " |")
    for block, reason in UNBENCHED:
        lines.append(f"| {block} | none | {reason} | | listed | " + " | ".join(["not run"] * len(CROSSINGS)) + " |")
    return lines, unread


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: crossings.py [OUT_FOLDER]")
    out = (ROOT / (argv[1] if len(argv) == 2 else "build/crossings")).resolve()
    if shutil.which("signoff") is None:
        sys.exit("crossings.py: signoff is not on PATH")
    if out.exists():
        shutil.rmtree(out)
    (out / "runs").mkdir(parents=True)

    jobs = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]
    begin = time.monotonic()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run, bench, corner, out): (bench, corner) for bench, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, corner = futures[future]
            results[(bench, corner)] = future.result()
            seconds, _, _, error = results[(bench, corner)]
            print(f"{bench:12s} {corner:15s} {seconds:7.1f} s  {error or 'ran'}", flush=True)
    wall = time.monotonic() - begin

    lines, unread = tabulate(results, out)
    runs = ["| Bench | Crossing | Seconds | Netlist | Result |", "|---|---|---|---|---|"]
    for bench, corner in jobs:
        seconds, _, note, error = results[(bench, corner)]
        runs.append(f"| {bench} | {corner} | {seconds:.1f} | {note} | {error or 'ran'} |")
    failed = sum(1 for result in results.values() if result[3])
    summary = (f"{len(jobs)} runs, {failed} failed to run, {unread} figures unread, "
               f"{wall:.0f} s of wall time with {PARALLEL} runs at a time")
    text = "\n".join(lines + [""] + runs + ["", summary]) + "\n"
    (out / "table.md").write_text(text)
    print()
    print(text, end="")
    return 1 if failed or unread else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
