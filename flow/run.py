#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py   stock ORFS flow and sign-off figures of the sequencer
# ---------------------------------------------------------------------------
"""Usage: python3 flow/run.py

Prints "slack_ns = X" (worst setup or hold slack over the slow and fast
corners, each timed alone) and "violations = N" (detailed-route DRC and
antenna violations). Any failed step or unread report ends the script with
a non-zero status and no figure.
"""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
DESIGN = "nip_seq"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    print(f"flow/run.py: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value or not pathlib.Path(value).is_dir():
        fail(f"${name} is not set to a folder")
    return pathlib.Path(value)


def run(command, log, **extra):
    env = dict(os.environ, TMPDIR="/tmp", **extra)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=WORK / "orfs", env=env, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"{command[0]} failed (exit {done.returncode}), see {log}")
    return log.read_text()


def figure(text, name, kind=float):
    found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{name} found {len(found)} times")
    try:
        return kind(found[0])
    except ValueError:
        fail(f"{name} reads {found[0]!r}")


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")

    # Stock flow, from a clean work folder
    orfs = WORK / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    base = f"sky130hd/{DESIGN}/base"
    run(["make", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={orfs}", "NUM_CORES=1",
         str(orfs / "logs" / base / "6_report.log")],
        WORK / "make.log")
    results = orfs / "results" / base

    # Timing and antennas, one corner at a time
    slacks = []
    antennas = []
    for corner, lib in CORNERS.items():
        text = run(["openroad", "-threads", "1", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")],
                   WORK / f"report_{corner}.log",
                   NIP_ODB=str(results / "6_final.odb"), NIP_SPEF=str(results / "6_final.spef"),
                   NIP_SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"), NIP_LIB=str(pdk_root / LIB_DIR / lib))
        setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
        if setup is None or setup.group(1).strip():
            fail(f"check_setup at {corner} is not clean, see report_{corner}.log")
        slacks += [figure(text, "setup_slack_ns"), figure(text, "hold_slack_ns")]
        antennas.append(figure(text, "antenna_nets", int))
    if any(abs(slack) > 1e6 for slack in slacks):
        fail("a slack is unbounded, so some path is untimed")

    # Detailed-route DRC
    metrics = json.loads((orfs / "logs" / base / "5_2_route.json").read_text())
    drc = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(drc, int):
        fail("5_2_route.json has no DRC count")
    markers = (orfs / "reports" / base / "5_route_drc.rpt").read_text().count("violation type:")
    if markers != drc:
        fail(f"the DRC report holds {markers} markers, the metrics {drc}")

    print(f"slack_ns = {min(slacks):.3f}")
    print(f"violations = {drc + max(antennas)}")


if __name__ == "__main__":
    main()
