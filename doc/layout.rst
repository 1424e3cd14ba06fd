.. ---------------------------------------------------------------------------
.. layout.rst   layout record of the drawn core nip_core
.. ---------------------------------------------------------------------------

nip_core layout
===============

1 Description
-------------

nip_core holds the two NMOS transconductors, the two stacked PMOS
transconductors and the switching quad of the down-converter, drawn shape
by shape by the gdstk script ``layout/core.py`` on SKY130. The NMOS row
sits at the bottom in a substrate ring, the quad in the middle in a second
substrate ring that shares the first one's top side, and the PMOS row at
the top in an n-well ring. The cell is 24.9 um by 32.6 um (811.9 um2). It
was 25.6 um wide before the gate buses stopped inside the rings. The xp
and xn source nodes run in metal 3 from the NMOS row through the quad to
the PMOS row, one strap of each node on either side of the centre line.

The rows are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Row
     - Fingers
     - W, L (um)
     - Arrangement
   * - NMOS (Mn+, Mn-)
     - 20 and 2 dummies
     - 5.5, 0.25
     - Interdigitated, gnp fingers padded above and gnn below, dummies on
       vss at both ends
   * - Quad, two rows (M1 to M4)
     - 8 and 4 dummies
     - 5.0, 0.15
     - Cross-quad, the second row the first turned by 180 deg with ifp and
       ifn, xp and xn exchanged, a shorted dummy at each row end, on ifp in
       the first row and on ifn in the second
   * - PMOS (Mp+, Mp-)
     - 40 and 2 dummies
     - 5.5, 0.25
     - Interdigitated, gpn fingers padded below and gpp above, dummies on
       vdd at both ends

2 Guard rings
-------------

Every side of the three rings is tap, li and metal 1 with mcon on a
0.36 um pitch along its whole length, so no part of a ring reaches its
supply through li alone. The NMOS ring and the quad ring are one metal 1
net, tied by via1 at both NMOS row ends to the vss band in metal 2. The
n-well ring is tied the same way to the vdd band. The gate buses of the
NMOS and PMOS rows stop inside their rings, whose metal 1 closes around
them, so the level above reaches gnp, gnn, gpp and gpn from metal 2.

3 Quad dummies
--------------

Each quad row ends in a dummy finger on each side, so that no switch
finger stands at the end of a diffusion. Before, M1 and M3 owned the row
ends. The dummy's gate and its outer strip are tied in li to the end strip
(ifp in the first row, ifn in the second), so it is off at VGS = 0 with all
three terminals on one net. LVS drops such a shorted dummy, and the schematic
(``spice/core.sp``) needs no copy of it. A dummy whose gate was tied to vss
instead was refused by LVS (design failures, section 5.5).

Up to commit b00baea the dummies and their outer strips loaded ifp alone.
Magic's extraction gave ifp 21.45 um2 of drain and source area against
6.60 um2 before the dummies, and ifn 3.30 um2 in both. At the kit's
zero-bias junction capacitance that is an estimated 30 fF more on ifp, 3% of
the 1 pF IF load. Section 3.1 records how the two IF nodes were balanced.
The length-of-diffusion offset itself was not simulated, because the
extracted netlist carries no SA and SB.

3.1 Balance of the IF nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design review of the architecture (section Review of the self-test
repairs, finding R10) found that both rows' dummies loaded ifp. The four
switches form one loop, ifp, xp, ifn, xn, so the two end strips of a row
are always one node, and a second row that is the first turned repeats that
node at its ends: no finger order puts ifp at one end of a row and ifn at
the other. From commit 7185832 the second row has ifp with ifn and xp with
xn exchanged. Each finger still joins the nodes of its switch, the row's
ends and dummies are on ifn, and each IF node has five drain strips. The LO
gates, pads, buses, leads and stubs, the IF and source bands and all the
metal 3 straps are as before, but for the bands' via1 onto the exchanged
strips. The price is the common centroid of each
switch: before, the two fingers of every switch lay 0.24 um or 0.72 um
either side of the centre line, so that each switch's centroid lay on it.
Now M1 and M2, the pair on xp, share a centroid 0.48 um left of the centre
line, and M3 and M4, on xn, one 0.48 um right. A gradient along the rows
thus moves both switches of a pair alike, but the two pairs differ by its
value over 0.96 um. No gradient was simulated.

The table below gives each IF node's drain diffusion and capacitance on the
extracted layout, before on the layout of commit b00baea (unchanged since
af5ed4e) and after on that of commit 7185832. The drawn area counts the
quad's diffusion strips on the node, 0.33 um by 5 um each. The extracted
area and perimeter are the sums of ad and as, pd and ps over the node's
device terminals in the netlist that ``signoff extract signoff/core.toml
nip_core`` wrote, as printed by ``layout/nodes.py``: it is what the
simulation sees. Magic gives one shorted dummy of each node the node's
whole drawn area again, so the extracted area is larger than the drawn one,
now alike on both nodes. The capacitances are the extracted wiring
(capacitance only) to vss, in total, and to each LO phase
(``layout/coupling.py``); the junctions are in the device models and not in
these figures.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ifp before
     - ifn before
     - ifp after
     - ifn after
   * - Drain strips in the quad
     - 8
     - 2
     - 5
     - 5
   * - Drawn drain area (um2)
     - 13.20
     - 3.30
     - 8.25
     - 8.25
   * - Extracted ad and as (um2)
     - 21.450
     - 3.300
     - 14.025
     - 14.025
   * - Extracted pd and ps (um)
     - 138.58
     - 21.32
     - 90.61
     - 90.61
   * - Wiring to vss (fF)
     - 3.311
     - 0.436
     - 1.774
     - 1.929
   * - Wiring, total (fF)
     - 15.590
     - 12.618
     - 13.070
     - 14.848
   * - Wiring to lbp (fF)
     - 0.8172
     - 0.3752
     - 0.6560
     - 0.5364
   * - Wiring to lbn (fF)
     - 0.8208
     - 0.3750
     - 0.6674
     - 0.5283

The junction area that the simulation sees on ifp and ifn is now equal. The
wiring to vss moved with the end strips, which lie nearest the quad's ring.
ifn keeps 1.78 fF more wiring in total, mostly to xp and xn (7.74 fF
against 5.84 fF on ifp): in each row ifn's metal 2 band runs between the xp
and xn bands and ifp's at the row's edge, as before
(7.20 fF against 6.38 fF). The bands were not moved: with ifp's band at the edge of one row and
ifn's at the edge of the other, each would lie beside the outer LO bus of
one phase only. The end strips of the two rows are now on different nodes,
so a difference between what a row's strips see of its two LO buses, one in
the gap between the rows and one outside, no longer cancels within a node:
each IF node is 2% apart between the phases (the aim is 20%), and the
difference of C(lbp) - C(lbn) between ifp and ifn is -0.0194 fF against
-0.0038 fF before. The gate nets and xp and xn are unchanged to the fourth
decimal (section 6).

The next table gives the untrimmed IF offset of each of the eight mismatch
samples at tt on the extracted core (``signoff sim signoff/nipreuse.toml
offset --corner tt --samples 8 -j 2``; offset_mv is the magnitude of the
mean of v(ifp) - v(ifn) over the last 100 ns, given here with its sign,
read from the same runs' waveforms), and the LO level at the RF pins at tt
(``make loleak``), each run once on the layout of commit b00baea and once
on that of commit 7185832.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Before, b00baea (mV or dBm)
     - After, 7185832 (mV or dBm)
   * - Offset, sample 1
     - -4.814
     - -0.483
   * - Offset, sample 2
     - -1.233
     - 8.364
   * - Offset, sample 3
     - 0.388
     - 1.955
   * - Offset, sample 4
     - 3.300
     - 7.607
   * - Offset, sample 5
     - 4.976
     - -6.265
   * - Offset, sample 6
     - -0.883
     - -4.519
   * - Offset, sample 7
     - -1.569
     - 4.062
   * - Offset, sample 8
     - 2.227
     - 11.224
   * - Offset, mean and standard deviation
     - 0.299, 3.116
     - 2.743, 6.254
   * - LO at the RF pins, lo_at_rf_dbm
     - -121.67
     - -120.07

Both sets meet the if_offset limit of 80 mV. The samples before and after
are not the same parts. The seeds are the same and the extracted netlist
lists the devices in the same order, so a sample presumably gives the same
draws to the same finger positions, but the four switch fingers of the
second row now belong to other switches. By the quad's symmetry, to first
order a switch's mismatch enters the offset as M1 less M2 plus M3 less M4,
and each of those four fingers has changed sign in that sum. Split that
way, which assumes the same draws, the part that did not change has a
standard deviation of 3.52 mV over the eight samples and the part that
changed sign 3.47 mV. The two happen to be correlated by -0.60 in this
draw, which narrows the set before and widens the set after; uncorrelated,
both sets would spread by about 4.9 mV. The systematic offset is small and
unchanged: one run of each layout without mismatch (the sample 1 deck with
MC_MM_SWITCH=0, run by hand in ngspice outside signoff) gave -0.015 mV
before and -0.012 mV after. The LO level at the RF pins rose by 1.6 dB, and
stays 42 dB below the -77.85 dBm of design failure 5.4. Before, it read
-121.67 dBm where this record had -120.73 dBm at commit af5ed4e on the same
layout; the circuit around the core has changed since.

4 LO and IF routing
-------------------

The quad's LO wiring is drawn so that turning it by 180 deg about the
quad's centre exchanges lbp and lbn and maps ifp, ifn, xp and xn each onto
themselves. Each IF node therefore sees both LO phases alike. Since commit
7185832 this holds for the wiring but not for the second row's strips,
whose IF and source nodes are exchanged (section 3.1). The rules are the
following.

- The LO buses in metal 1 over the gate pads stop inside the quad ring and
  leave it as metal 2 leads, lbp to the left and lbn to the right, each to
  its phase's metal 3 strap.
- The lowest bus (lbn) and the highest (lbp) have a lead on one side
  only, so a metal 2 stub of the other phase, of the same shape, hangs from
  that phase's strap on the other side. Both straps then span the whole
  quad, and the gate buses below and above see one lead and one stub.
- Each IF node has two metal 3 straps placed alike about the centre line
  (ifp at +-0.45 um, ifn at +-1.35 um), and its metal 2 bands are centred
  too. Every IF strap crosses the two middle LO buses, one of each phase,
  and the ifn straps each cross one lead, the left one lbp's and the right
  one lbn's.
- The metal 1 of the rings lies between the lowest LO bus and the gnp bus,
  and between the highest LO bus and the gpn bus.

5 Rule constants
----------------

The constructs drawn at exactly a rule's value are named in the script
after the rule, from the kit's rule decks (KLayout ``sky130A_mr.drc`` and
Magic ``sky130A.tech``), as listed below. The gate pad sizes and gaps are
derived from them and checked by assertions when the script runs.

.. list-table::
   :header-rows: 1
   :widths: 26 10 22 42

   * - Constant
     - Value
     - Rule
     - Construct held to it
   * - LICON_POLY_ENCLOSURE
     - 0.08 um
     - licon.8a
     - Poly gate pad, 0.33 um square around the 0.17 um contact
   * - LI_AREA
     - 0.0561 um2
     - li.6
     - li strip of a gate pad, 0.33 um by 0.17 um
   * - POLY_SPACE
     - 0.21 um
     - poly.2
     - Pads of neighbouring L=0.25 fingers on the same side
   * - LICON_DIFF_SPACE
     - 0.19 um
     - licon.14
     - NMOS gate contact to diffusion (pad 0.11 um from the diffusion)
   * - LICON_PDIFF_SPACE
     - 0.235 um
     - licon.9 with psdm.5a
     - PMOS gate contact to P+ diffusion (pad 0.155 um from the diffusion)
   * - POLY_ENDCAP
     - 0.13 um
     - poly.8
     - Poly beyond the diffusion on a finger's unpadded end
   * - IMPLANT_ENCLOSURE
     - 0.125 um
     - nsd.5a, psd.5a
     - Implant around the rows and the ring taps
   * - NWELL_TAP_ENCLOSURE
     - 0.18 um
     - difftap.10
     - n-well around the n-tap ring

6 Coupling to the LO
--------------------

The table below gives the wiring capacitance of each IF, gate and source
net to each LO phase in the extracted core (capacitance only), from
``layout/coupling.py`` on the netlist that ``signoff extract
signoff/core.toml nip_core`` wrote. Before is the layout at commit f3c3af4,
after is the layout at commit af5ed4e. The ratio is the larger coupling
over the smaller. Section 3.1 gives the IF nets on the layout of commit
7185832, where the gate and source nets read as in the after columns.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 10 15 15 10

   * - Net
     - lbp before (fF)
     - lbn before (fF)
     - Ratio
     - lbp after (fF)
     - lbn after (fF)
     - Ratio
   * - ifp
     - 1.1995
     - 0.3716
     - 3.23
     - 0.8172
     - 0.8208
     - 1.00
   * - ifn
     - 0.2253
     - 0.9386
     - 4.17
     - 0.3752
     - 0.3750
     - 1.00
   * - gnp
     - 0.0304
     - 0.3054
     - 10.0
     - 0.0430
     - 0.0465
     - 1.08
   * - gnn
     - 0.0014
     - 0.0045
     - 3.15
     - 0.0051
     - 0.0066
     - 1.29
   * - gpp
     - 0.0042
     - 0.0000
     - no lbn
     - 0.0052
     - 0.0043
     - 1.21
   * - gpn
     - 0.1262
     - 0.0000
     - no lbn
     - 0.0121
     - 0.0107
     - 1.13
   * - xp
     - 0.4407
     - 0.4719
     - 1.07
     - 0.8683
     - 0.8725
     - 1.00
   * - xn
     - 0.5025
     - 0.4850
     - 1.04
     - 1.5806
     - 1.5791
     - 1.00

The phases are in antiphase, so what a pair of nets receives differentially
is the difference of C(lbp) - C(lbn) between its two nets. The next table
gives it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Pair
     - Before (fF)
     - After (fF)
   * - ifp, ifn
     - 1.5412
     - -0.0038
   * - gnp, gnn
     - -0.2719
     - -0.0021
   * - gpp, gpn
     - -0.1220
     - -0.0005
   * - xp, xn
     - -0.0487
     - -0.0057

The IF nodes meet the aim of at most 20% between lbp and lbn. The gate
nets are within 8 to 29% of each other, at 0.05 fF or less, and the largest
difference is 0.0036 fF (gnp).

7 LO at the RF pins
-------------------

The LO leakage testbench (``benches/loleak.sp``, ``make loleak``) runs the
whole circuit at the top code with the RF source off (its 50 ohm per side
kept), test mode off and the LO running, and prints as ``lo_at_rf_dbm`` the 900 MHz component of
v(rfp) - v(rfn) over 360 LO periods after 0.55 us, as the power that it
delivers into the 100 ohm differential port (the available-power convention
of the specification, section Definitions used by every bench). No locked
row reads it, so it runs outside CI. The figures below are each from one
``signoff sim signoff/nipreuse.toml loleak --corner CORNER`` run, in dBm.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Netlist
     - Layout commit
     - tt
     - ss_cold
     - ff_hot
   * - Extracted core, layout before
     - f3c3af4
     - -77.85
     - -78.21
     - -77.78
   * - Extracted core, layout after
     - af5ed4e
     - -120.73
     - -121.37
     - -120.75
   * - Extracted core, layout after, with the circuit of commit b00baea
     - af5ed4e
     - -121.67
     - not run
     - not run
   * - Extracted core, IF nodes balanced (section 3.1)
     - 7185832
     - -120.07
     - not run
     - not run
   * - Schematic core (``--schematic``)
     - none
     - -155.03
     - not run
     - not run

The design review of the architecture (section Review of the built
specification, finding R8) measured -78 dBm at tt on the extracted core
and below -170 dBm on the schematic. This testbench reads -155 dBm on the
schematic, where nothing is unbalanced, so that figure is taken as the
testbench's numerical floor. The first cut of the new
routing, whose stubs stopped 0.6 um short of the leads, read -111.10 dBm
at tt (commit e472325).

8 Verification
--------------

The checks below were run on the layout of commit af5ed4e.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff run signoff/core.toml``
     - SIGNOFF PASS. DRC clean in the KLayout deck and in Magic's full
       rules, LVS matched (12 devices, 10 ports), 186.5 fF of wiring,
       core_conversion_gain 23.818 dB at tt, 24.736 dB at ss_cold and
       22.627 dB at ff_hot on the extracted core, and the quad_row_gates
       fault caught by LVS
   * - ``signoff sim signoff/nipreuse.toml gain --corner tt``
     - gain_db 23.818 dB (23.844 dB before, at commit f3c3af4), switch
       margin 0.318 V, rows function_typical and conversion_gain met at tt
   * - ``signoff sim signoff/nipreuse.toml loleak --corner tt``
     - -120.73 dBm (section 7)

The LO leakage testbench also ran at ss_cold and ff_hot (section 7). Not
run: the other benches of ``signoff/nipreuse.toml``, which include the
extracted core, the LO leakage at the other corners, and any mismatch
sample on the new layout.

The checks below were run on the layout of commit 7185832, which balances
the IF nodes (section 3.1).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff run -j 2 signoff/core.toml``
     - SIGNOFF PASS. DRC clean in the KLayout deck and in Magic's full
       rules, LVS matched (12 devices, 10 ports), 186.3 fF of wiring,
       core_conversion_gain 23.747 dB at tt, 24.636 dB at ss_cold and
       22.552 dB at ff_hot on the extracted core, and the quad_row_gates
       fault caught by LVS
   * - ``signoff sim signoff/nipreuse.toml offset --corner tt --samples 8
       -j 2``
     - offset_mv 0.483 to 11.224 mV over the eight samples, row if_offset
       met at tt (section 3.1); the same run on the layout of commit b00baea
       read 0.388 to 4.976 mV
   * - ``make loleak``
     - -120.07 dBm at tt, against -121.67 dBm on the layout of commit
       b00baea (section 3.1)

The gain was not rerun on the old layout with the circuit of commit b00baea,
so its change from the figures of commit af5ed4e above mixes the layout
with the changes to the circuit since. Not run on the new layout: the other
benches of ``signoff/nipreuse.toml``, the offset at the other corners, and
the LO leakage at ss_cold and ff_hot.
