#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# nodes.py   junction area and wiring capacitance of the core's inner nodes
# ---------------------------------------------------------------------------
"""Usage: nodes.py [EXTRACTED_SPICE]

Prints, for each IF and source node of the extracted core, the junction
area and perimeter that the simulation sees (the sum of ad and pd, or as
and ps, over every device terminal on the node, shorted dummies included)
and the wiring capacitance in fF to vss, to both supplies, and in total.
"""

import pathlib
import sys

NODES = ("ifp", "ifn", "xp", "xn")
SUPPLIES = ("vss", "vdd")


def parameters(fields):
    return {key.lower(): float(value) for key, _, value in
            (field.partition("=") for field in fields if "=" in field)}


def read(path):
    junction = {node: [0.0, 0.0] for node in NODES}
    wiring = {node: {} for node in NODES}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0][0].upper()
        if kind == "X" and len(fields) > 5:
            drain, source = fields[1], fields[3]
            values = parameters(fields[6:])
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if node in junction:
                    junction[node][0] += values.get(area, 0.0)
                    junction[node][1] += values.get(perimeter, 0.0)
        elif kind == "C" and len(fields) >= 4:
            farads = float(fields[3]) * 1e15
            for node, other in ((fields[1], fields[2]), (fields[2], fields[1])):
                if node in wiring:
                    wiring[node][other] = wiring[node].get(other, 0.0) + farads
    return junction, wiring


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/nip_core.spice"
    junction, wiring = read(path)

    print(f"{'node':<5} {'area um2':>9} {'perim um':>9} {'C vss fF':>9} {'C supplies fF':>14} {'C total fF':>11}")
    for node in NODES:
        area, perimeter = junction[node]
        to_vss = wiring[node].get("vss", 0.0)
        to_supplies = sum(wiring[node].get(supply, 0.0) for supply in SUPPLIES)
        total = sum(wiring[node].values())
        print(f"{node:<5} {area:9.3f} {perimeter:9.2f} {to_vss:9.4f} {to_supplies:14.4f} {total:11.4f}")


if __name__ == "__main__":
    main(sys.argv)
