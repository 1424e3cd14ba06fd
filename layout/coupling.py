#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# coupling.py   wiring coupling of the core's nets to the LO
# ---------------------------------------------------------------------------
"""Usage: coupling.py [EXTRACTED_SPICE]

Prints, in fF, the wiring capacitance between each IF and gate net and
each LO phase in the extracted core, the larger over the smaller, and the
net's difference C(lbp) - C(lbn). The phases are in antiphase, so that
difference is what injects LO charge into the net, and the difference
between the two nets of a pair is what reaches the pair differentially.
"""

import pathlib
import sys

LO_NETS = ("lbp", "lbn")
PAIRS = (("ifp", "ifn"), ("gnp", "gnn"), ("gpp", "gpn"), ("xp", "xn"))


def read_capacitors(path):
    coupling = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        pair = frozenset(fields[1:3])
        coupling[pair] = coupling.get(pair, 0.0) + float(fields[3]) * 1e15
    return coupling


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/nip_core.spice"
    coupling = read_capacitors(path)

    print(f"{'net':<5} {'lbp fF':>8} {'lbn fF':>8} {'ratio':>7} {'lbp-lbn fF':>11}")
    for pair in PAIRS:
        differences = []
        for net in pair:
            to_lbp, to_lbn = (coupling.get(frozenset((net, lo)), 0.0) for lo in LO_NETS)
            low, high = sorted((to_lbp, to_lbn))
            ratio = f"{high / low:7.2f}" if low > 0 else "    inf"
            differences.append(to_lbp - to_lbn)
            print(f"{net:<5} {to_lbp:8.4f} {to_lbn:8.4f} {ratio} {to_lbp - to_lbn:11.4f}")
        print(f"{pair[0]}-{pair[1]} differential {differences[0] - differences[1]:.4f} fF")


if __name__ == "__main__":
    main(sys.argv)
