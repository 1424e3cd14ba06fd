#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py   gdstk layout of the common-centroid core
# ---------------------------------------------------------------------------
"""Draw nip_core into build/gds/nip_core.gds (or the path given)."""

import pathlib
import sys

import gdstk

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {LI: 5, MET1: 5, MET2: 5, MET3: 5}

# ---------------------------------------------------------------------------
# Rules and pitches (um)
# ---------------------------------------------------------------------------

GRID = 0.005
CUT = 0.17            # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1_SIZE = 0.15
VIA1_PITCH = 0.32
VIA2_SIZE = 0.20
VIA2_PITCH = 0.40
SD = 0.29             # source and drain strip between L=0.25 gates
SD_QUAD = 0.33        # wider strip at L=0.15 so that a gate pad clears its neighbour
PAD = 0.33            # poly landing pad of a gate contact
PAD_GAP = 0.11        # diffusion edge to pad
PAD_GAP_P = 0.155     # the same on PMOS, where a poly contact keeps 0.235 from P+
ENDCAP = 0.13
STRIP_M1 = 0.26       # S/D metal 1, wide enough to enclose via1 by 0.055
GATE_BUS = 0.59
RING = 0.29           # guard ring tap and li width
IMPLANT = 0.125
WELL = 0.18

cell = gdstk.Cell("nip_core")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT[layer]))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Centred array of square cuts inside the box."""
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(layer, x, y, x + size, y + size)


def via1_stack(x0, y0, x1, y1):
    cuts(VIA1, VIA1_SIZE, VIA1_PITCH, x0 + 0.055, y0 + 0.085, x1 - 0.055, y1 - 0.085)


def via2_stack(x0, y0, x1, y1):
    cuts(VIA2, VIA2_SIZE, VIA2_PITCH, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)


# ---------------------------------------------------------------------------
# Transistor row
# ---------------------------------------------------------------------------

class Row:
    """One diffusion of vertical fingers, centred on x = 0.

    strips: net of each source or drain strip, left to right.
    gates: (net, side) of each finger, side +1 for a contact above the
    diffusion and -1 below.
    """

    def __init__(self, y0, width, length, sd, strips, gates, nmos, tie=None):
        self.y0, self.y1 = y0, y0 + width
        self.length, self.sd = length, sd
        self.pitch = length + sd
        self.strips, self.gates = strips, gates
        count = len(gates)
        self.gate_x = [snap((i - (count - 1) / 2) * self.pitch) for i in range(count)]
        self.strip_x = [snap(x - self.pitch / 2) for x in self.gate_x] + [snap(self.gate_x[-1] + self.pitch / 2)]
        self.x0 = self.gate_x[0] - length / 2 - sd
        self.x1 = self.gate_x[-1] + length / 2 + sd
        self.nmos = nmos
        self.tie = tie
        self.draw()

    def pad_y(self, side):
        """Bottom and top of the poly pad on one side."""
        gap = PAD_GAP if self.nmos else PAD_GAP_P
        if side > 0:
            return self.y1 + gap, self.y1 + gap + PAD
        return self.y0 - gap - PAD, self.y0 - gap

    def bus_y(self, side):
        if side > 0:
            return self.y1 + 0.16, self.y1 + 0.16 + GATE_BUS
        return self.y0 - 0.16 - GATE_BUS, self.y0 - 0.16

    def draw(self):
        rect(DIFF, self.x0, self.y0, self.x1, self.y1)
        implant = NSDM if self.nmos else PSDM
        rect(implant, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)

        # Source and drain strips
        for x in self.strip_x:
            cuts(LICON, CUT, LICON_PITCH, x - CUT / 2, self.y0 + 0.06, x + CUT / 2, self.y1 - 0.06)
            rect(LI, x - CUT / 2, self.y0 + 0.03, x + CUT / 2, self.y1 - 0.03)
            cuts(MCON, CUT, MCON_PITCH, x - CUT / 2, self.y0 + 0.1, x + CUT / 2, self.y1 - 0.1)
            rect(MET1, x - STRIP_M1 / 2, self.y0, x + STRIP_M1 / 2, self.y1)

        # Gates and their pads
        for side in (-1, 1):
            padded = [x for x, (_, s) in zip(self.gate_x, self.gates) if s == side]
            if not padded:
                continue
            low, high = self.pad_y(side)
            licon_y = (low + high) / 2
            rect(NPC, padded[0] - CUT / 2 - 0.1, licon_y - CUT / 2 - 0.1,
                 padded[-1] + CUT / 2 + 0.1, licon_y + CUT / 2 + 0.1)
        for x, (net, side) in zip(self.gate_x, self.gates):
            low, high = self.pad_y(side)
            bottom = low if side < 0 else self.y0 - ENDCAP
            top = high if side > 0 else self.y1 + ENDCAP
            rect(POLY, x - self.length / 2, bottom, x + self.length / 2, top)
            rect(POLY, x - PAD / 2, low, x + PAD / 2, high)
            cy = (low + high) / 2
            rect(LICON, x - CUT / 2, cy - CUT / 2, x + CUT / 2, cy + CUT / 2)
            rect(LI, x - PAD / 2, cy - CUT / 2, x + PAD / 2, cy + CUT / 2)
            if net == self.tie:
                continue
            rect(MCON, x - CUT / 2, cy - CUT / 2, x + CUT / 2, cy + CUT / 2)
            rect(MET1, x - 0.145, cy - 0.115, x + 0.145, cy + 0.115)

        # End dummies: gate to the outer strip in li
        for index, x in ((0, self.gate_x[0]), (len(self.gates) - 1, self.gate_x[-1])):
            net, side = self.gates[index]
            if net != self.tie:
                continue
            outer = self.strip_x[0] if index == 0 else self.strip_x[-1]
            low, high = self.pad_y(side)
            cy = (low + high) / 2
            rect(LI, min(outer - CUT / 2, x - PAD / 2), cy - CUT / 2, max(outer + CUT / 2, x + PAD / 2), cy + CUT / 2)
            if side > 0:
                rect(LI, outer - CUT / 2, self.y1 - 0.1, outer + CUT / 2, cy + CUT / 2)
            else:
                rect(LI, outer - CUT / 2, cy - CUT / 2, outer + CUT / 2, self.y0 + 0.1)

    def gate_bus(self, net, x0, x1):
        """Metal 1 bus over the pads of one net; returns its y span."""
        side = [s for n, s in self.gates if n == net][0]
        low, high = self.bus_y(side)
        rect(MET1, x0, low, x1, high)
        return low, high

    def band(self, net, y0, y1, x0, x1):
        """Metal 2 band over the row, with via1 on every strip of the net."""
        rect(MET2, x0, y0, x1, y1)
        for x, strip in zip(self.strip_x, self.strips):
            if strip == net:
                via1_stack(x - STRIP_M1 / 2, y0, x + STRIP_M1 / 2, y1)


# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

def ring(x0, y0, x1, y1, ntap, shared_bottom=False):
    """Tap ring whose inner edge is the box; li over the tap.

    A shared bottom side is the top side of the ring below, already drawn.
    """
    sides = [(x0 - RING, y1, x1 + RING, y1 + RING, 0.06),
             (x0 - RING, y0, x0, y1, 0.2), (x1, y0, x1 + RING, y1, 0.2)]
    if not shared_bottom:
        sides.append((x0 - RING, y0 - RING, x1 + RING, y0, 0.06))
    for sx0, sy0, sx1, sy1, end in sides:
        rect(TAP, sx0, sy0, sx1, sy1)
        rect(LI, sx0, sy0, sx1, sy1)
        vertical = sy1 - sy0 > sx1 - sx0
        inset_x, inset_y = (0.06, end) if vertical else (end, 0.06)
        cuts(LICON, CUT, LICON_PITCH, sx0 + inset_x, sy0 + inset_y, sx1 - inset_x, sy1 - inset_y)
    implant = NSDM if ntap else PSDM
    outer = (x0 - RING - IMPLANT, y0 - RING - IMPLANT, x1 + RING + IMPLANT, y1 + RING + IMPLANT)
    inner = (x0 + IMPLANT, y0 + IMPLANT, x1 - IMPLANT, y1 - IMPLANT)
    rect(implant, outer[0], outer[1], outer[2], inner[1])
    rect(implant, outer[0], inner[3], outer[2], outer[3])
    rect(implant, outer[0], inner[1], inner[0], inner[3])
    rect(implant, inner[2], inner[1], outer[2], inner[3])
    if ntap:
        rect(NWELL, outer[0] - WELL + IMPLANT, outer[1] - WELL + IMPLANT,
             outer[2] + WELL - IMPLANT, outer[3] + WELL - IMPLANT)


def ring_tie(x, y0, y1):
    """Metal 1 and via1 on one side of a ring, centred on x."""
    cuts(MCON, CUT, MCON_PITCH, x - CUT / 2, y0 + 0.06, x + CUT / 2, y1 - 0.06)
    rect(MET1, x - RING / 2, y0, x + RING / 2, y1)
    via1_stack(x - RING / 2 - 0.005, y0, x + RING / 2 + 0.005, y1)


def strap(x, width, y0, y1, stops):
    """Vertical metal 3 strap with via2 onto each metal 2 span in stops."""
    rect(MET3, x - width / 2, y0, x + width / 2, y1)
    for low, high in stops:
        via2_stack(x - width / 2, low, x + width / 2, high)


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

def draw():
    # NMOS transconductors, 20 fingers of 5.5 um and two dummies
    # Drain strips alternate xp, xn and end on xp; PMOS rows end on xn, so
    # both nodes carry the same count of drain strips.
    n_strips = ["vss"] + sum((["xp" if k % 2 == 0 else "xn", "vss"] for k in range(11)), [])
    n_gates = [("vss", -1)]
    for k in range(11):
        net, side = ("gnp", 1) if k % 2 == 0 else ("gnn", -1)
        n_gates += [(net, side)] * (1 if k in (0, 10) else 2)
    n_gates += [("vss", -1)]
    nmos = Row(0.0, 5.5, 0.25, SD, n_strips, n_gates, nmos=True, tie="vss")

    # Switching quad: two rows of 5 um fingers, the second turned by 180 deg
    q_strips = ["ifp", "xp", "ifn", "xn", "ifp"]
    q1_gates = [("lbp", 1), ("lbn", -1), ("lbp", 1), ("lbn", -1)]
    q2_gates = [("lbn", -1), ("lbp", 1), ("lbn", -1), ("lbp", 1)]
    quad2 = Row(7.89, 5.0, 0.15, SD_QUAD, q_strips[::-1], q2_gates, nmos=True)
    quad1 = Row(14.8, 5.0, 0.15, SD_QUAD, q_strips, q1_gates, nmos=True)

    # PMOS transconductors, 40 fingers of 5.5 um and two dummies
    p_strips = ["vdd"] + sum((["xn" if k % 2 == 0 else "xp", "vdd"] for k in range(21)), [])
    p_gates = [("vdd", 1)]
    for k in range(21):
        net, side = ("gpn", -1) if k % 2 == 0 else ("gpp", 1)
        p_gates += [(net, side)] * (1 if k in (0, 20) else 2)
    p_gates += [("vdd", 1)]
    pmos = Row(23.77, 5.5, 0.25, SD, p_strips, p_gates, nmos=False, tie="vdd")

    # Guard rings: substrate around the NMOS row and the quad, well ring
    ring(-6.6, -1.2, 6.6, 6.6, ntap=False)
    ring(-1.7, 6.6 + RING, 1.7, 21.0, ntap=False, shared_bottom=True)
    ring(-12.0, 22.57, 12.0, 30.47, ntap=True)

    # NMOS bands, gate buses and substrate ties
    edge_n = 6.6 + RING
    nmos.band("vss", 0.15, 1.55, -edge_n, edge_n)
    nmos.band("xn", 2.05, 3.45, -5.8, 5.8)
    nmos.band("xp", 3.95, 5.35, -5.8, 5.8)
    for x in (-6.6 - RING / 2, 6.6 + RING / 2):
        ring_tie(x, 0.15, 1.55)
    gnn_bus = nmos.gate_bus("gnn", -7.4, 7.4)
    gnp_bus = nmos.gate_bus("gnp", -7.4, 7.4)

    # PMOS bands, gate buses and well ties
    edge_p = 12.0 + RING
    pmos.band("xn", 23.92, 25.32, -11.4, 11.4)
    pmos.band("xp", 25.82, 27.22, -11.4, 11.4)
    pmos.band("vdd", 27.72, 29.12, -edge_p, edge_p)
    for x in (-12.0 - RING / 2, 12.0 + RING / 2):
        ring_tie(x, 27.72, 29.12)
    gpn_bus = pmos.gate_bus("gpn", -12.8, 12.8)
    gpp_bus = pmos.gate_bus("gpp", -12.8, 12.8)

    # Quad bands: each row is the other turned, so the bands are too
    rows = {}
    for row, base, order in ((quad1, 19.65, -1), (quad2, 8.04, 1)):
        for k, net in enumerate(["ifp", "xp", "ifn", "xn"]):
            if order < 0:
                y1 = base - 1.2 * k
                y0 = y1 - 0.8
            else:
                y0 = base + 1.2 * k
                y1 = y0 + 0.8
            x0, x1 = {"ifp": (-4.95, 1.2), "ifn": (-1.2, 4.95)}.get(net, (-3.95, 3.95))
            row.band(net, y0, y1, x0, x1)
            rows.setdefault(net, []).append((y0, y1))

    # LO buses of the quad, each net's two buses joined on its own side
    for net, x_strap in (("lbp", -5.6), ("lbn", 5.6)):
        spans = []
        for row in (quad1, quad2):
            x0, x1 = (x_strap - 0.35, 1.5) if x_strap < 0 else (-1.5, x_strap + 0.35)
            low, high = row.gate_bus(net, x0, x1)
            rect(MET2, x_strap - 0.35, low, x_strap + 0.35, high)
            via1_stack(x_strap - 0.35, low, x_strap + 0.35, high)
            spans.append((low, high))
        strap(x_strap, 0.6, min(s[0] for s in spans), max(s[1] for s in spans), spans)

    # Source nodes and IF outputs in metal 3; both IF straps span the ifp
    # bands so that the two outputs carry equal wire
    xp_stops = [(3.95, 5.35), (25.82, 27.22)] + rows["xp"]
    xn_stops = [(2.05, 3.45), (23.92, 25.32)] + rows["xn"]
    for x in (-2.4, 2.4):
        strap(x, 0.6, 3.95, 27.22, xp_stops)
    for x in (-3.6, 3.6):
        strap(x, 0.6, 2.05, 25.32, xn_stops)
    ifp_span = (rows["ifp"][1][0], rows["ifp"][0][1])
    strap(-4.6, 0.6, ifp_span[0], ifp_span[1], rows["ifp"])
    strap(4.6, 0.6, ifp_span[0], ifp_span[1], rows["ifn"])

    # Port and probe labels
    label(MET2, "vdd", 0.0, 28.42)
    label(MET2, "vss", 0.0, 0.85)
    label(MET1, "gnp", 0.0, sum(gnp_bus) / 2)
    label(MET1, "gnn", 0.0, sum(gnn_bus) / 2)
    label(MET1, "gpp", 0.0, sum(gpp_bus) / 2)
    label(MET1, "gpn", 0.0, sum(gpn_bus) / 2)
    label(MET3, "lbp", -5.6, 13.8)
    label(MET3, "lbn", 5.6, 13.8)
    label(MET3, "ifp", -4.6, 13.8)
    label(MET3, "ifn", 4.6, 13.8)
    label(MET3, "xp", -2.4, 13.8)
    label(MET3, "xn", -3.6, 13.8)


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nip_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw()
    library = gdstk.Library("nip_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(target))


if __name__ == "__main__":
    main()
