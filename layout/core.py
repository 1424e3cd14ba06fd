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
# Kit rules met with no margin (um, um2)
# ---------------------------------------------------------------------------

POLY_SPACE = 0.21            # poly.2
POLY_ENDCAP = 0.13           # poly.8
LICON_POLY_ENCLOSURE = 0.08  # licon.8a, poly around a poly contact in one direction
LICON_DIFF_SPACE = 0.19      # licon.14, poly contact to diffusion
LICON_PDIFF_SPACE = 0.235    # licon.9 with psdm.5a, poly contact to P+ diffusion
LI_AREA = 0.0561             # li.6
IMPLANT_ENCLOSURE = 0.125    # nsd.5a and psd.5a, implant around diffusion and tap
NWELL_TAP_ENCLOSURE = 0.18   # difftap.10, n-well around an n-tap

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
STRIP_M1 = 0.26       # S/D metal 1, wide enough to enclose via1 by 0.055
GATE_BUS = 0.59
RING = 0.29           # guard ring tap, li and metal 1 width

GM_LENGTH = 0.25
QUAD_LENGTH = 0.15

# Gate pads
# The pad is the poly contact with its enclosure on all sides, and its li
# strip, one contact wide, is then exactly the li minimum area. Pads of
# neighbouring L=0.25 fingers on the same side sit exactly poly.2 apart;
# a quad pad clears the next finger's poly by 0.03.
PAD = CUT + 2 * LICON_POLY_ENCLOSURE
PAD_GAP = LICON_DIFF_SPACE - LICON_POLY_ENCLOSURE
PAD_GAP_P = LICON_PDIFF_SPACE - LICON_POLY_ENCLOSURE

assert PAD * CUT >= LI_AREA - 1e-9
assert GM_LENGTH + SD - PAD >= POLY_SPACE - 1e-9
assert QUAD_LENGTH + SD_QUAD - PAD / 2 - QUAD_LENGTH / 2 >= POLY_SPACE - 1e-9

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
    diffusion and -1 below. draw() draws the row's shapes.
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

    def exchange(self, nets):
        """Rename nets of the strips, gates and tie, before the row is drawn."""
        self.strips = [nets.get(net, net) for net in self.strips]
        self.gates = [(nets.get(net, net), side) for net, side in self.gates]
        self.tie = nets.get(self.tie, self.tie)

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
        grow = IMPLANT_ENCLOSURE
        rect(implant, self.x0 - grow, self.y0 - grow, self.x1 + grow, self.y1 + grow)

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
            bottom = low if side < 0 else self.y0 - POLY_ENDCAP
            top = high if side > 0 else self.y1 + POLY_ENDCAP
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
            strip = self.strips[0] if index == 0 else self.strips[-1]
            if net != self.tie or strip != self.tie:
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
    """Tap ring whose inner edge is the box; li and metal 1 over the tap.

    A shared bottom side is the top side of the ring below, already drawn.
    """
    sides = [(x0 - RING, y1, x1 + RING, y1 + RING, 0.06),
             (x0 - RING, y0, x0, y1, 0.2), (x1, y0, x1 + RING, y1, 0.2)]
    if not shared_bottom:
        sides.append((x0 - RING, y0 - RING, x1 + RING, y0, 0.06))
    for sx0, sy0, sx1, sy1, end in sides:
        rect(TAP, sx0, sy0, sx1, sy1)
        rect(LI, sx0, sy0, sx1, sy1)
        rect(MET1, sx0, sy0, sx1, sy1)
        vertical = sy1 - sy0 > sx1 - sx0
        inset_x, inset_y = (0.06, end) if vertical else (end, 0.06)
        cuts(LICON, CUT, LICON_PITCH, sx0 + inset_x, sy0 + inset_y, sx1 - inset_x, sy1 - inset_y)
        cuts(MCON, CUT, MCON_PITCH, sx0 + inset_x, sy0 + inset_y, sx1 - inset_x, sy1 - inset_y)
    implant = NSDM if ntap else PSDM
    grow = IMPLANT_ENCLOSURE
    outer = (x0 - RING - grow, y0 - RING - grow, x1 + RING + grow, y1 + RING + grow)
    inner = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
    rect(implant, outer[0], outer[1], outer[2], inner[1])
    rect(implant, outer[0], inner[3], outer[2], outer[3])
    rect(implant, outer[0], inner[1], inner[0], inner[3])
    rect(implant, inner[2], inner[1], outer[2], inner[3])
    if ntap:
        well = NWELL_TAP_ENCLOSURE - grow
        rect(NWELL, outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)


def ring_tie(x, y0, y1):
    """Via1 from one side of a ring up to a metal 2 band, centred on x."""
    via1_stack(x - RING / 2 - 0.005, y0, x + RING / 2 + 0.005, y1)


def strap(x, width, y0, y1, stops):
    """Vertical metal 3 strap with via2 onto each metal 2 span in stops."""
    rect(MET3, x - width / 2, y0, x + width / 2, y1)
    for low, high in stops:
        via2_stack(x - width / 2, low, x + width / 2, high)


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

# Quad placement
# The second quad row is the first turned by 180 deg about QUAD_CENTRE, and
# every LO lead, stub and strap of the quad turns into one of the other
# phase, so each IF band and strap sees both phases alike. The turned row's
# strips then have ifp with ifn and xp with xn exchanged (IF balance below).
QUAD_LOW = 7.89
QUAD_HIGH = 14.8
QUAD_WIDTH = 5.0
QUAD_CENTRE = (QUAD_LOW + QUAD_HIGH + QUAD_WIDTH) / 2
QUAD_RING = 2.0       # inner half width of the quad's ring
LO_BUS_END = 1.45     # LO buses end inside the ring and leave it on metal 2
LO_VIA = 0.45         # length of a bus's via1 landing
LO_STRAP = 5.6
STUB_END = 1.0        # stubs reach as far in as the leads
XP_STRAP = 2.7
XN_STRAP = 3.8
X_BAND = 4.15
IFP_STRAP = 0.45
IFN_STRAP = 1.35
IF_BAND = 1.65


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
    nmos = Row(0.0, 5.5, GM_LENGTH, SD, n_strips, n_gates, nmos=True, tie="vss")
    nmos.draw()

    # Switching quad: two rows of 5 um fingers, the second turned by 180 deg
    # Each row ends in a dummy finger whose gate and outer strip are tied to
    # the end strip in li. It is off at VGS = 0 and shorted, so LVS drops it
    # and the schematic needs no copy. Its pad sits on the side away from its
    # neighbour's pad.
    q_strips = ["ifp", "ifp", "xp", "ifn", "xn", "ifp", "ifp"]
    q1_gates = [("ifp", -1), ("lbp", 1), ("lbn", -1), ("lbp", 1), ("lbn", -1), ("ifp", 1)]
    q2_gates = [("ifp", 1), ("lbn", -1), ("lbp", 1), ("lbn", -1), ("lbp", 1), ("ifp", -1)]
    quad2 = Row(QUAD_LOW, QUAD_WIDTH, QUAD_LENGTH, SD_QUAD, q_strips[::-1], q2_gates, nmos=True, tie="ifp")
    quad1 = Row(QUAD_HIGH, QUAD_WIDTH, QUAD_LENGTH, SD_QUAD, q_strips, q1_gates, nmos=True, tie="ifp")

    # IF balance
    # The four switches form one loop ifp, xp, ifn, xn, so both end strips
    # of a row are one node, and the turned row repeats the first row's
    # ends: both rows' dummies loaded ifp. The second row has ifp with ifn
    # and xp with xn exchanged, which keeps each switch between the right
    # nodes and puts its ends and dummies on ifn. Its LO gates and pads are
    # unchanged. The switches of each pair (M1 and M2 on xp, M3 and M4 on
    # xn) now share one centroid, 0.48 um either side of the centre line.
    quad2.exchange({"ifp": "ifn", "ifn": "ifp", "xp": "xn", "xn": "xp"})
    drains = [sum(row.strips.count(net) for row in (quad1, quad2)) for net in ("ifp", "ifn")]
    assert drains[0] == drains[1], drains
    quad2.draw()
    quad1.draw()

    # PMOS transconductors, 40 fingers of 5.5 um and two dummies
    p_strips = ["vdd"] + sum((["xn" if k % 2 == 0 else "xp", "vdd"] for k in range(21)), [])
    p_gates = [("vdd", 1)]
    for k in range(21):
        net, side = ("gpn", -1) if k % 2 == 0 else ("gpp", 1)
        p_gates += [(net, side)] * (1 if k in (0, 20) else 2)
    p_gates += [("vdd", 1)]
    pmos = Row(23.77, 5.5, GM_LENGTH, SD, p_strips, p_gates, nmos=False, tie="vdd")
    pmos.draw()

    # Guard rings: substrate around the NMOS row and the quad, well ring
    ring(-6.6, -1.2, 6.6, 6.6, ntap=False)
    ring(-QUAD_RING, 6.6 + RING, QUAD_RING, 21.0, ntap=False, shared_bottom=True)
    ring(-12.0, 22.57, 12.0, 30.47, ntap=True)

    # NMOS bands, gate buses and substrate ties
    # The gate buses stay inside the ring, whose metal 1 closes around them.
    edge_n = 6.6 + RING
    nmos.band("vss", 0.15, 1.55, -edge_n, edge_n)
    nmos.band("xn", 2.05, 3.45, -5.8, 5.8)
    nmos.band("xp", 3.95, 5.35, -5.8, 5.8)
    for x in (-6.6 - RING / 2, 6.6 + RING / 2):
        ring_tie(x, 0.15, 1.55)
    gnn_bus = nmos.gate_bus("gnn", -6.3, 6.3)
    gnp_bus = nmos.gate_bus("gnp", -6.3, 6.3)

    # PMOS bands, gate buses and well ties
    edge_p = 12.0 + RING
    pmos.band("xn", 23.92, 25.32, -11.4, 11.4)
    pmos.band("xp", 25.82, 27.22, -11.4, 11.4)
    pmos.band("vdd", 27.72, 29.12, -edge_p, edge_p)
    for x in (-12.0 - RING / 2, 12.0 + RING / 2):
        ring_tie(x, 27.72, 29.12)
    gpn_bus = pmos.gate_bus("gpn", -11.7, 11.7)
    gpp_bus = pmos.gate_bus("gpp", -11.7, 11.7)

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
            half = IF_BAND if net in ("ifp", "ifn") else X_BAND
            row.band(net, y0, y1, -half, half)
            rows.setdefault(net, []).append((y0, y1))

    # LO buses, leads and stubs
    # Each bus leaves the ring as a metal 2 lead to its phase's strap. Where
    # a bus of the other phase stands, a stub of the same lead shape hangs
    # from the strap, so the rings and gate buses above and below see both
    # phases alike.
    spans = {"lbp": [], "lbn": []}
    for row in (quad1, quad2):
        for net in ("lbp", "lbn"):
            sign = -1 if net == "lbp" else 1
            low, high = row.gate_bus(net, -LO_BUS_END, LO_BUS_END)
            inner = sign * (LO_BUS_END - LO_VIA)
            outer = sign * (LO_STRAP + 0.35)
            rect(MET2, min(inner, outer), low, max(inner, outer), high)
            via1_stack(min(inner, sign * LO_BUS_END), low, max(inner, sign * LO_BUS_END), high)
            spans[net].append((low, high))

            other = "lbn" if net == "lbp" else "lbp"
            stub_inner = -sign * STUB_END
            stub_outer = -sign * (LO_STRAP + 0.35)
            if row is quad1 and net == "lbp" or row is quad2 and net == "lbn":
                rect(MET2, min(stub_inner, stub_outer), low, max(stub_inner, stub_outer), high)
                spans[other].append((low, high))
    for net, x_strap in (("lbp", -LO_STRAP), ("lbn", LO_STRAP)):
        strap(x_strap, 0.6, min(s[0] for s in spans[net]), max(s[1] for s in spans[net]), spans[net])

    # Source nodes in metal 3, one strap of each on either side
    xp_stops = [(3.95, 5.35), (25.82, 27.22)] + rows["xp"]
    xn_stops = [(2.05, 3.45), (23.92, 25.32)] + rows["xn"]
    for x in (-XP_STRAP, XP_STRAP):
        strap(x, 0.6, 3.95, 27.22, xp_stops)
    for x in (-XN_STRAP, XN_STRAP):
        strap(x, 0.6, 2.05, 25.32, xn_stops)

    # IF outputs in metal 3, two straps each, placed alike about the centre
    # so that the turned row maps each net's straps onto themselves
    if_span = (rows["ifp"][1][0], rows["ifp"][0][1])
    for x in (-IFP_STRAP, IFP_STRAP):
        strap(x, 0.6, if_span[0], if_span[1], rows["ifp"])
    for x in (-IFN_STRAP, IFN_STRAP):
        strap(x, 0.6, if_span[0], if_span[1], rows["ifn"])

    # Port and probe labels
    label(MET2, "vdd", 0.0, 28.42)
    label(MET2, "vss", 0.0, 0.85)
    label(MET1, "gnp", 0.0, sum(gnp_bus) / 2)
    label(MET1, "gnn", 0.0, sum(gnn_bus) / 2)
    label(MET1, "gpp", 0.0, sum(gpp_bus) / 2)
    label(MET1, "gpn", 0.0, sum(gpn_bus) / 2)
    label(MET3, "lbp", -LO_STRAP, QUAD_CENTRE)
    label(MET3, "lbn", LO_STRAP, QUAD_CENTRE)
    label(MET3, "ifp", -IFP_STRAP, QUAD_CENTRE)
    label(MET3, "ifn", IFN_STRAP, QUAD_CENTRE)
    label(MET3, "xp", -XP_STRAP, QUAD_CENTRE)
    label(MET3, "xn", -XN_STRAP, QUAD_CENTRE)


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nip_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    draw()
    library = gdstk.Library("nip_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(target))


if __name__ == "__main__":
    main()
