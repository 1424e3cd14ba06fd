#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   compile and run the sequencer bench in Icarus
# ---------------------------------------------------------------------------
"""Usage: python3 benches/logic/run.py [WORK_FOLDER]

Prints "failures = N". A compile error, a crash, the bench's cycle limit,
a missing end-of-test line or any line the bench does not write ends the
script with a non-zero status and no figure.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [
    "rtl/nip_seq.sv",
    "benches/logic/nip_analog_model.sv",
    "benches/logic/nip_seq_harness.sv",
    "benches/logic/nip_seq_tb.sv",
]
TOP = "nip_seq_tb"

CASE = re.compile(r"^CASE \S+ \S+$")
RESULT = re.compile(r"^(PASS|FAIL) \S+ \S+: .+$")
END = re.compile(r"^END-OF-TEST checks (\d+) failures (\d+)$")


def fail(message):
    print(f"run.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_log(log):
    """Checks, failures and the failed lines of a bench log; ValueError if garbled."""
    passed = 0
    missed = []
    end = None
    for number, line in enumerate(log.splitlines(), 1):
        if end is not None:
            raise ValueError(f"line {number} after the end-of-test line: {line!r}")
        if CASE.match(line):
            continue
        if RESULT.match(line):
            if line.startswith("FAIL"):
                missed.append(line)
            else:
                passed += 1
            continue
        match = END.match(line)
        if match:
            end = (int(match.group(1)), int(match.group(2)))
            continue
        raise ValueError(f"line {number} not understood: {line!r}")

    if end is None:
        raise ValueError("no end-of-test line")
    checks, failures = end
    if checks == 0 or checks != passed + len(missed) or failures != len(missed):
        raise ValueError(f"end-of-test line gives {checks} checks and {failures} failures, "
                         f"the log {passed + len(missed)} and {len(missed)}")
    return checks, failures, missed


def main():
    if len(sys.argv) > 1:
        work = pathlib.Path(sys.argv[1])
    else:
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{TOP}.vvp"

    # Compile
    # Warnings fail too, so that a port or width slip is not left to run.
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)] + SOURCES,
        cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        sys.stderr.write(compiled.stdout + compiled.stderr)
        fail(f"iverilog failed (exit {compiled.returncode})")

    # Simulate
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (work / f"{TOP}.log").write_text(log)
    if simulated.returncode != 0:
        sys.stderr.write(log)
        fail(f"vvp failed (exit {simulated.returncode})")

    # Results
    try:
        checks, failures, missed = read_log(log)
    except ValueError as error:
        fail(str(error))
    for line in missed:
        print(line, file=sys.stderr)

    # Checks and failures of each elaboration, from the judged lines
    # ("PASS nip_seq_tb.tester_long.judge ...")
    each = {}
    for line in log.splitlines():
        if RESULT.match(line):
            instance = line.split()[1].split(".")[1]
            ran, missed_here = each.get(instance, (0, 0))
            each[instance] = (ran + 1, missed_here + line.startswith("FAIL"))
    print(f"checks run: {checks} ("
          + ", ".join(f"{name} {ran} with {missed_here} failed" for name, (ran, missed_here) in each.items())
          + ")", file=sys.stderr)
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
