.. ---------------------------------------------------------------------------
.. datasheet.rst   nipreuse down-converter datasheet
.. ---------------------------------------------------------------------------

nipreuse 900 MHz down-converter
===============================

1 Description
-------------

The nipreuse down-converter translates a 905 MHz RF signal to a 5 MHz IF
for a low-power 802.15.4 receiver on SKY130, from a single 1.8 V supply.
Each side of the pseudo-differential input drives an NMOS and a stacked
PMOS transconductor that share one bias current, so their RF currents add
while only the NMOS current is drawn from the supply. A common-mode
feedback (CMFB) loop on the PMOS gates leaves about a fifth of the current
for a double-balanced NMOS switching quad, whose resistive load is therefore
large for a given drop. The circuit gives 23.8 dB of conversion gain at the
typical corner from 2.6 mA, including a self-biased LO buffer. Three gain
codes step the gain by 6 dB. A loopback path, an attenuator from the tester
pins into the RF pins and a peak detector on the IF pins, lets production
test check each code without an RF probe, under the control of a
synthesisable self-test sequencer.

The block diagram below shows the signal path and the loopback path.

.. code-block:: text

                tp,tn (tester tone, 905 MHz)
                    |
               [nip_atten: pad, taps]--pass switch (loop & g[k])
                                                        |
                                                        v
    rfp,rfn ---+--[nip_term: 2x50R]--[nip_gm: AC coupling, gate bias, CMFB]
                             | gnp gnn (NMOS gates)   gpp gpn (PMOS gates)
                             v
                    [nip_core: Mn+ Mn- Mp+ Mp- | quad M1..M4]
                             |  drains of the quad = ifp, ifn
    lop,lon --[nip_lobuf]-- lbp,lbn                 |
                                             [nip_quad: R_L, C_L, gain shunts g0 g1]
    [nip_bias] -> currents to gm, CMFB reference, detector
                                                     +--> ifp, ifn
                                                     +--> [nip_det] --> det
                                      clk (strobe) -------^
                                                             ^
    [nip_seq: self-test sequencer] -- test loop pad g0 g1 g2 clk -+

The circuit consists of the blocks below, each one SPICE subcircuit, and
the sequencer in SystemVerilog.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Cell
     - Source
     - Function
   * - nip_bias
     - spice/bias.sp
     - Cascoded beta multiplier with start-up, mirror outputs and a
       temperature-stable threshold current; its mirror gates are ports
       for the I/Q pair's Q mirrors (nip_biasq), left open here
   * - nip_term
     - spice/term.sp
     - 100 ohm differential termination, centre tap grounded
   * - nip_gm
     - spice/gm.sp
     - AC coupling and gate bias of the transconductors, CMFB amplifier
       with slew boost
   * - nip_core
     - spice/core.sp
     - NMOS and PMOS transconductors and the switching quad, drawn as a
       common-centroid core (layout/core.py)
   * - nip_quad
     - spice/quad.sp
     - IF load resistors and capacitors, shunts of the two lower codes
   * - nip_lobuf
     - spice/lobuf.sp
     - Self-biased inverter-chain LO buffer, sized for the I/Q pair's
       1.80 GHz clock and run here at 900 MHz
   * - nip_atten
     - spice/atten.sp
     - Loopback attenuator with a switched pad, one tap a code and NMOS
       pass switches
   * - nip_det
     - spice/det.sp
     - AC-coupled IF preamp, peak detector with replica threshold,
       StrongARM comparator and latch
   * - nip_seq
     - rtl/nip_seq.sv
     - Self-test sequencer, clocked by the tester

2 Pins
------

The top cell ``nipreuse`` (spice/nipreuse.sp) has the pins below, in the
order of its port list. Logic levels are those of the vdd supply.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - Bias, transconductors, quad, attenuator and detector, 1.62 to 1.98 V
   * - vddlo
     - supply
     - LO buffer, at the same voltage as vdd
   * - vss
     - ground
     -
   * - rfp, rfn
     - RF input
     - Differential RF input, 100 ohm differential on-chip termination with
       a grounded centre tap, DC at 0 V
   * - lop, lon
     - LO input
     - Differential 900 MHz LO, AC coupled, 0.3 V peak from 50 ohm per side
   * - ifp, ifn
     - IF output
     - Differential IF, common mode about vdd - 0.4 V, for a load of 1 pF
       and 100 kohm per side
   * - g0, g1, g2
     - logic input
     - One-hot gain code: g2 top, g1 top - 6 dB, g0 top - 12 dB. A lower
       code wins where two are set.
   * - test
     - logic input
     - Powers the detector (1) or holds it off and clears its latch (0)
   * - loop
     - logic input
     - Closes the attenuator's pass switch of the selected code
   * - pad
     - logic input
     - Inserts the attenuator's pad, which weakens the tester tone by 5.6 to
       6.1 dB over the corners (section 6)
   * - tp, tn
     - test input
     - Differential tester tone into the attenuator, 200 mV peak open
       circuit from 50 ohm per side
   * - clk
     - logic input
     - Detector strobe, decides on the rising edge once the detector is
       ready
   * - det
     - logic output
     - Detector decision, 1 for a tone present, held until the next strobe

3 Operating conditions
----------------------

Every figure in this datasheet holds over the conditions below. They are
the corners of the specification: typical, and the four ends of the supply
and temperature box with the matching resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 22

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

The bench conditions are those of the specification's definitions. The RF
port is 50 ohm through an ideal 1:2 balun, and RF levels are the port's
available power. The LO is 900 MHz at 0.3 V peak from 50 ohm per side, and
each IF pin is loaded with 1 pF and 100 kohm. The supplies start from 0 V
with a 100 ns ramp, and every measurement window starts 0.55 us after it.

4 Electrical characteristics
----------------------------

The table below gives each row of the specification with its limit and the
least, typical and greatest value over the corners of the row and, where
the row draws mismatch, its eight fixed-seed samples. The values come from
the CI run of commit 991f7fe on a clean clone (``.ci/run``). The drawn
core ``nip_core`` runs extracted (capacitance only) in every bench that
holds it, and every other block runs as schematic. The
trip bench holds the detector and the IF load without the core, the logic
rows judge the sequencer's RTL and its routed layout, and the model rows
are the Python model with its block benches. Rows marked stretch gate
nothing. For a row with several values at tt (codes or mismatch samples)
the typical column gives their mean.

.. include:: characteristics.rst

In the same run the CMFB loop crossed unity between 4.77 MHz (ss_hot) and
7.92 MHz (ff_cold), the IM3 slope between -40 and -35 dBm per tone was
3.11 at tt, and the smallest quad switch margin beyond saturation, read
from node voltages, was 0.27 V (ff_hot). The IF common mode moved by at
most 2.56 mV across the gain bench's window (ss_hot) and 2.41 mV at
ss_cold. In the CI run of 01fd7d9 it had moved 46.9 mV at ss_hot and
13.2 mV at ss_cold, because the I/Q pair's mirrors, then inside nip_bias,
loaded its gate nodes and slowed its settling after the 100 ns supply
ramp; they are now the pair's own cell (design failures, section 2.11).
The trip bench's samples moved from -2.06 to +2.31 dB in that run to
-0.69 to +1.31 dB here; moving the Q mirrors out of nip_bias removes
devices that took draws, so the same seeds most likely fall on other
draws, which was not checked. The iip3 bench, a nominal run at tt, moved
from -11.11 to -10.50 dBm with the same change, which at tt takes only
the Q gate load off the bias; the cause was not traced further. The supply
current is 2.79 mA at tt, 2.54 mA on the ss
process and 3.27 mA on the ff process, all at 1.8 V and 27 C, and 4.38 mA
at ff_hot (1.98 V, 85 C; a stretch row of 4.0 mA, not met), with the LO
buffer sized for the pair's 1.80 GHz clock. Start-up is longest at the
1.98 V corners (1.84 us at ff_hot), where the IF common mode follows the
supply ramp and cannot be within 1% of its final value before about
1.74 us after the supply passes 1.62 V. The sequencer's flow gave a worst
slack of 0.11 ns (hold at the fast corner) and no routing, DRC or antenna
violation. The flow times both its corners with the platform's nominal RC
extraction, since it has one set of RC rules, so wire resistance and
capacitance do not move with the corner. The iip3 bench runs at reltol
1e-5, since at 1e-4 the solver moved its figure by up to 1 dB (design
failures, section 6.15), and the IF offset's samples moved by up to 10 mV
from earlier runs when the quad's IF nodes were balanced, because the same
seeds then fall on other switch fingers (layout record, section 3.1).

The planted faults were each caught in that run: the five of the single
channel's configuration (a swapped CMFB input pair and PMOS coupling
capacitors tied to the opposite RF pins, judged by function_typical, and
three sequencer faults judged by the logic bench) and the core's crossed
quad gates, which fail LVS. The single channel's configuration and the
core's ended in SIGNOFF PASS.

5 Gain codes
------------

The gain code pins select the IF load. The middle and low codes switch a
differential shunt of 2 R_S and 2 R_S / 3 across the outputs through a PMOS
switch at the shunt's midpoint, so the gain falls by about 6 dB a code
while the IF common mode and the quad's operating point stay where they
are. The table below gives the transistor gain of each code at each corner
from the model bench's one-run transistor gain in the CI run of commit ae7aeef.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 21 21

   * - Corner
     - g2 (dB)
     - g1 (dB)
     - g0 (dB)
     - Step g2 - g1 (dB)
     - Step g1 - g0 (dB)
   * - tt
     - 23.84
     - 18.03
     - 12.22
     - 5.81
     - 5.81
   * - ss_hot
     - 23.97
     - 18.26
     - 12.47
     - 5.72
     - 5.79
   * - ff_cold
     - 23.41
     - 17.73
     - 11.94
     - 5.68
     - 5.79
   * - ss_cold
     - 24.67
     - 19.24
     - 13.69
     - 5.42
     - 5.56
   * - ff_hot
     - 22.63
     - 16.97
     - 11.18
     - 5.66
     - 5.79

The step bench gives the same gains to the last digit, because it runs the
same one-transient sequence. The steps lie 0.2 to 0.6 dB under the nominal
6.02 dB, because the quad's output resistance and the detector's input
load the IF node alongside R_L.

6 Loopback self-test
--------------------

In the loopback self-test the tester drives tp and tn with a differential
905 MHz tone of 200 mV peak (open circuit) from 50 ohm per side, the LO
runs, and the RF pins are left open. With test = 1 the detector is powered,
and with loop = 1 the attenuator closes the pass switch of the selected
code. The tone reaches the taps through a head of 340 ohm and a switched
pad. With pad = 1 the pad weakens the tone by 5.6 to 6.1 dB over the
corners (selftest bench with mismatch at ss_cold and ff_hot), and because
the head and pad are built from one resistor unit the pad's loss differs
by at most 0.11 dB between the codes (atten_block bench at tt, ss_cold and
ff_hot, schematic: 5.86 to 5.91, 5.76 to 5.79 and 5.93 to 6.04 dB). Each
tap is chosen so that the IF is about 41 mV peak differential at tt at the
code's own gain.

Each code is strobed three times, in the order absent, weakened and own
level. Let x be the loop-closed IF over the detector's trip point in dB,
and p the pad's loss. A good part reads absent with the loop open, absent
with the pad in (x < p) and present at its own level (x > 0). A code whose
gain is low by more than x fails its own-level strobe, and a code whose
gain is high by more than p - x trips at its weakened strobe and fails.
A code one step s too low is therefore caught while x < s, and one step
too high while p - s < x, so the window for x is the larger of 0 and
p - s up to the smaller of p and s; the spread of x over the corners and
samples must lie inside it. A detector stuck at either level fails every
code.

The sequencer nip_seq (rtl/nip_seq.sv) runs the test from the tester's
10 MHz clock. While test_enable is low, as in the field where it is tied
low, every flop is cleared without a clock, test, loop, pad and strobe are
low, and the gain code pins follow user_code combinationally. After
test_enable rises, the sequencer raises test, and for each code in turn
(g2, g1, g0) it sets the code with loop low, waits, strobes and expects
'absent', then raises loop and pad, waits, strobes and expects 'absent',
then drops pad, waits, strobes and expects 'present'. A code passes only
if all three decisions are right. It then sets done, drops test, loop and
pad, and returns the gain code pins to user_code, which is ignored during
the sequence and followed again after it. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - Tester clock, 10 MHz
   * - test_enable
     - input
     - Asynchronous enable, active high. Low clears the sequencer at once
       and holds the test pins low; its rise is taken in through two flops.
       Tied low in the field
   * - user_code[2:0]
     - input
     - {g2, g1, g0} of normal operation, passed to the pins outside the test
   * - det
     - input
     - Detector decision, read on the clock edge that ends each strobe
   * - test, loop, pad
     - output
     - To the test, loop and pad pins
   * - strobe
     - output
     - To the clk pin, high for one clock period
   * - code[2:0]
     - output
     - To g2, g1, g0
   * - pass_mask[2:0]
     - output
     - Bit k set when code k passed, valid with done
   * - done
     - output
     - Set at the end of the sequence

The waits are counted in clock cycles. Each covers 1.2 times the
detector's slowest time in the selftest bench with mismatch, with one IF
half-period (100 ns) added first where the time rests on the hold's charge
at the IF peaks, whose phase the tester does not set. The logic bench's
model of the analog side takes the same bounds. The table below gives the
waits, the slowest times (selftest bench at the five corners and in its
eight mismatch samples at ss_cold, circuit of commit 5a2f7a1, extracted
core) and the bounds.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 14 12 34

   * - Wait
     - Cycles
     - Time (us)
     - Slowest (us)
     - Bound (us)
     - Covers
   * - READY_CYCLES
     - 20
     - 2.0
     - 1.64
     - 1.96
     - Detector ready after test (1.46 us at ss_cold nominal), and the IF's
       settling
   * - ATTACK_CYCLES
     - 4
     - 0.4
     - 0.16
     - 0.31
     - Hold above the reference after pad falls, before the weakened and
       the own-level strobes
   * - FORGET_CYCLES
     - 14
     - 1.4
     - 0.60
     - 0.84
     - Hold below the reference after loop falls (0.49 us at ss_cold
       nominal)

The forget wait is held above its bound, because a shorter one starts the
next weakened climb higher and takes margin from the weakened strobe. A
ready wait of 18 cycles, a margin of 10%, cost every weakened strobe at
ss_cold 0.02 to 0.09 dB of margin for the same reason (design failures,
section 6.12). The first strobe comes 2.0 us after test, more than the
1.5 us that the preamp gates need to settle through 150 kohm.

done is set 84 clock cycles after test_enable rises (8.4 us). The
production procedure is therefore to start the tester tone, hold
test_enable low for at least one clock cycle, raise it, wait for done and
read pass_mask, which must be 7, then drop test_enable.

The selftest bench runs the sequencer's RTL in ngspice's co-simulation
(``d_cosim`` with Icarus) around the whole circuit, the drawn core
extracted, with the tester tone, the LO and the IF load above. test_enable
is low from power-up and rises at 455 ns, and the sequencer's pins have
1 ns edges through 1 kohm. The bench fails when any strobe reaches the clk
pin before the detector's ready, because the detector gates clk with ready
and a strobe that it does not pass leaves the cleared 'absent', which
satisfies every absent strobe. The table below gives its figures at each
corner, from the selftest row of the CI run of commit c4da7b7 on a clean
clone (extracted core of layout 7185832). The IF is half the peak-to-peak differential
IF over the 200 ns before a strobe, and a margin is hold less reference at
a strobe, positive for the expected decision. The margins in dB are
estimates: the bench takes hold less reference as linear in the IF
amplitude between the weakened and the own-level strobes, which places
the trip amplitude, and the own-level margin in dB is x.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 12 10 16 16 16

   * - Corner
     - Mask
     - IF, own level (mV)
     - IF, weakened (mV)
     - Pad (dB)
     - Least absent margin (mV, dB)
     - Least weakened margin (mV, dB)
     - Least own-level margin (mV, dB)
   * - tt
     - 7
     - 40.2 to 40.4
     - 20.4 to 20.6
     - 5.83 to 5.92
     - 66.8, 39.2
     - 23.8, 2.41
     - 47.1, 3.42
   * - ss_hot
     - 7
     - 38.3 to 39.4
     - 20.0 to 20.6
     - 5.63 to 5.67
     - 56.1, 36.1
     - 24.7, 2.69
     - 34.9, 2.80
   * - ff_cold
     - 7
     - 40.8 to 41.1
     - 20.2 to 20.6
     - 6.00 to 6.18
     - 73.2, 42.4
     - 24.4, 2.48
     - 48.7, 3.49
   * - ss_cold
     - 7
     - 43.4 to 47.0
     - 22.6 to 24.5
     - 5.64 to 5.69
     - 54.6, 38.8
     - 12.6, 1.24
     - 55.3, 4.08
   * - ff_hot
     - 7
     - 36.0 to 36.2
     - 17.8 to 18.3
     - 5.90 to 6.14
     - 69.6, 33.9
     - 34.7, 3.73
     - 26.9, 2.09

The detector was ready 0.49 us (ff_hot) to 1.46 us (ss_cold) after test,
the hold crossed the reference 23 to 98 ns after pad fell, and it forgot
the own-level tone 82 to 588 ns after loop fell.

Over these runs x lies between 2.09 dB (ff_hot, top code) and 4.40 dB
(ss_cold, low code), 2.31 dB apart, inside the window that the pad and
the smallest step leave at each end: 0.22 to 5.42 dB at ss_cold and 0.51
to 5.63 dB at ff_hot. The mismatch runs below give its spread over
the samples at the two ends.

The smallest gain error that the self-test catches follows from the
margins. At each corner the table below gives, from the runs above, the
gain error beyond which every code fails: a loss larger than the largest
own-level margin of the three codes, or a gain excess larger than the
largest weakened margin. Both are estimates from the nominal part, and
mismatch moves them by the trip point's spread.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Gain low by more than (dB)
     - Gain high by more than (dB)
   * - tt
     - 3.49
     - 2.50
   * - ss_hot
     - 2.98
     - 2.83
   * - ff_cold
     - 3.59
     - 2.69
   * - ss_cold
     - 4.40
     - 1.60
   * - ff_hot
     - 2.22
     - 4.06

``make selftest-mismatch`` runs the selftest bench with eight mismatch
samples at the two ends of the margins, ss_cold (the weakened strobe) and
ff_hot (the own-level strobe). The table below gives, for each sample, the
mask and the least margin of each kind over the three codes in dB, which
are estimates as above (circuit of commit d7a9a3d, run on a copy of
a299d25 that carried the same attenuator, waits of 20, 14 and 4 cycles,
extracted core of layout 7185832). The run ended with 18 of 18 masks at 7.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 18 14 20

   * - Sample
     - ss_cold mask
     - ss_cold weakened (dB)
     - ss_cold own level (dB)
     - ff_hot mask
     - ff_hot own level (dB)
   * - nominal
     - 7
     - 1.24
     - 4.08
     - 7
     - 2.09
   * - 1
     - 7
     - 1.71
     - 3.68
     - 7
     - 1.64
   * - 2
     - 7
     - 0.94
     - 4.18
     - 7
     - 1.86
   * - 3
     - 7
     - 1.89
     - 3.70
     - 7
     - 1.74
   * - 4
     - 7
     - 2.07
     - 3.38
     - 7
     - 1.47
   * - 5
     - 7
     - 0.40
     - 4.62
     - 7
     - 2.71
   * - 6
     - 7
     - 1.03
     - 4.14
     - 7
     - 2.17
   * - 7
     - 7
     - 1.78
     - 2.50
     - 7
     - 0.93
   * - 8
     - 7
     - 0.57
     - 4.44
     - 7
     - 2.34

The attenuator's devices come before the blocks after it in the netlist,
so the same seeds draw other mismatch for those blocks than in the run of
commit fb8e113, in which sample 7 at ff_hot read 0 with the earlier pad
and taps (design failures, section 4.18); these samples are other parts.
The weakened margins at ff_hot were 2.78 dB or more, and the own-level
margins at ss_cold 2.50 dB or more. The pad lost 5.64 to 5.69 dB at
ss_cold and 5.90 to 6.14 dB at ff_hot in these runs (estimates from the
two loop-closed strobes). The detector was ready 1.29 to 1.62 us after
test at ss_cold and 0.46 to 0.53 us at ff_hot.

The same runs bound the one-step catches. At ff_hot a code one step high
is caught while x exceeds p - s, at most 6.14 - 5.63 = 0.51 dB, and the
least x there was 0.93 dB. At ss_cold a code one step low is caught while
x stays under its step, and the largest x there, 5.21 dB at the middle
code of sample 8, was 0.44 dB under that code's 5.65 dB step.

A normal fit to the eight samples' least margins estimates the share of
good parts that fail. At ss_cold the weakened margin has a mean of 1.30 dB
and a standard deviation of 0.64 dB, so about 2.1% of good parts would
trip at a weakened strobe. At ff_hot the own-level margin has a mean of
1.86 dB and a standard deviation of 0.55 dB, so about 0.04% would read
absent at their own level. The ss_cold end stays far above 0.1%, which
needs its mean to be 3.09 standard deviations, 0.68 dB more. The levers
are listed below with what each would give.

- The pad's loss. Every weakened margin grows with the pad's loss. 0.68 dB
  more at ss_cold would bring that end to 0.1%, but the pad would then lose
  about 6.8 dB at ff_hot, where a one-step-high code is caught only while
  x exceeds p - s, 1.2 dB, and the least x there is 0.93 dB. The pad has
  no room left for the ss_cold end alone.
- The loopback level. The taps set x at every corner alike, and the ff_hot
  end keeps only 0.16 dB above its 0.1% point (1.86 - 3.09 x 0.55 dB).
  Lowering the level by that much would bring the ss_cold end to about
  1.1%, so the level alone cannot reach 0.1% at both ends.
- The spread of x over the samples. Its standard deviation is 0.55 to
  0.64 dB at the two ends, against 0.37 dB for the trip point alone in the
  trip bench, so the loopback path's own mismatch adds about as much as the
  detector. At this centring, 0.1% at ss_cold needs 0.42 dB, a cut of
  about a third.
- The gain's spread over the corners. The conversion gain runs from
  22.57 dB (ff_hot) to 24.65 dB (ss_cold), and x of the nominal part from
  2.09 dB (ff_hot, top code) to 4.40 dB (ss_cold, low code), about 2.3 dB
  of the window. A loopback level or trip point that followed the gain over
  the corners would hand each end up to half of that, which is the lever
  that can bring both ends to 0.1%.

One lever was applied (design failures, section 4.18, attempt 1): the pad
0.6 dB stronger and the taps 0.6 dB higher, which moved the ff_hot end from
about 2.0% to 0.04% and left the ss_cold end at about 2.1% against 3.0%
before. The pending list keeps the ss_cold figure.

``make coverage`` applied 25 single faults of the gain-code and loopback
path one at a time to copies of the project and ran the selftest bench at
ss_cold and ff_hot (circuit of commit d7a9a3d, extracted core of layout
7185832): each gain shunt switch
stuck open and closed, each decode output of the quad and the attenuator
stuck at either level, each code's pass switches stuck open, each tap
open, the pad stuck either way, the preamp dead and each comparator input
cut off. Every fault gave a mask other than 7 at both corners, so none
escaped. The coverage record (doc/coverage.rst) gives the mask of each
fault and corner. A fault that moves a gain by a whole step, such as a
shunt switch stuck open or closed, is caught at both corners, and a
smaller gain error is caught beyond the margins in the table above.

With the tester tone off, ``make selftest-toneoff`` at tt (commit adcea2f,
circuit of 5a2f7a1) returned pass_mask = 0, with the hold 66.8 to 67.1 mV
under the reference at every absent and weakened strobe and 67.1 mV under
it at every own-level strobe, so a detector that cannot see the tone fails
every code. The sequencer's own bench (benches/logic/, Icarus, around a
behavioural model of the analog side) ran its 349 checks with no failure
in the CI run of commit abbc9f6: every code passing, each code failing
alone, a code one step too high or too low, the detector stuck at either
level and the tone off (mask 0), test_enable dropped at six points of the
sequence, user_code changed during the sequence and after done with the
clock stopped, and a field instance with no clock and test_enable low from
time zero, whose test, loop, pad, strobe and code pins are never unknown.
A second elaboration runs seven of these cases with waits of 40, 70 and
34 cycles, which overflow the 5-bit counter that the product's waits
need, so that a counter sized for too few cycles fails the bench. Its
model of the analog side takes the bounds of the waits' table above.

A copy of the project with the ready wait cut to 12 cycles (the planted
fault seq_short_wait applied by hand) gave pass_mask = 7 in the selftest
bench at ss_cold, since the first strobe came before ready and read the
cleared 'absent', and the bench then stopped on that strobe (commit
737b7db, extracted core of layout 7185832).

7 Model
-------

The Python model (model/) gives the conversion gain of each code, IM3,
IIP3 and the DSB noise figure from block benches that the command bench
``model`` runs at the same corner (benches/model/held.sp, state.sp and
taylor.sp), and compares the gain with one transistor run of the whole
circuit in the same command (benches/step.sp). Every block bench
holds the quad in one switch state through the LO buffer's output
resistance (229 ohm pulling high, 136 ohm pulling low).

The differential current of the complementary transconductor is a
third-order series of the differential voltage v at the RF pins,

.. code-block:: text

   i(v) = a1 v + a2 v^2 + a3 v^3

with a1 from ``.ac`` at 905 MHz and a2, a3 from the second and third
harmonics of a -20 dBm tone, the quad's source nodes being held at RF. The
harmonics are read over five RF periods from 140 ns, seven time constants
of the NMOS gate network (2 pF x 10 kohm) after the tone starts, because
the settling gate bias reads as a third-order term. A
share eta of that current enters the quad (``.ac`` at 905 MHz with the
source nodes free), the square-wave commutation of the LO converts it with
2/pi, and Z_IF(k) is the differential load of code k at 5 MHz with the
bench's 1 pF and 100 kohm per side and the quad's static output resistance.
The conversion gain and IIP3 are

.. code-block:: text

   G(k)  = (2/pi) |eta a1| |Z_IF(k)|
   A_IP3 = sqrt(4/3 |b1 / b3|),   P_IP3 = A_IP3^2 / (2 x 100 ohm)

The model departs here from the specification's, which takes IM3 from
the transconductor's third-order series. The gain reduces to eta a1, the
current that enters the quad over the pin voltage, which is the quad's
input admittance seen from the pins (12.09 mS at tt, against a1 =
15.45 mS). IIP3 is taken from the series b1 v + b2 v^2 + b3 v^3 of the
current that enters the quad (source nodes free), because the
transconductor's own series is far more linear than the current that the
switches pass. At tt the transconductor's a1 and a3 give +11.0 dBm
(transconductor_iip3_dbm, +10.3 to +11.7 dBm over the corners) and the
quad's current gives -11.6 dBm (iip3_dbm), both from the model bench at
commit 8f1d81c (model, core extracted), against -10.4 dBm from the iip3
bench (transistors, extracted core, CI run of commit ae7aeef). Two tones
of equal power at 910 and 915 MHz drive the pins at -40 and -35 dBm per
tone, and the current is read at 905 MHz (2 x 910 - 915) and at 910 MHz over
200 ns, so that b3 = I(905 MHz) / ((3/4) A^3) at -40 dBm, and b1 is the
910 MHz term less the cubic's share. The command fails when the IM3 slope
between the two levels is more than 0.5 from 3. The model needs no
correction for the LO edges, which are 32 ps into the quad gates.

The agreement with the transistors, gain_error_db = abs(G_model -
G_transistor) for each code, is given below for each corner from the CI run of commit ae7aeef,
with the model's IIP3 and noise estimate.

.. list-table::
   :header-rows: 1
   :widths: 11 21 21 19 10 10

   * - Corner
     - Model gain g2, g1, g0 (dB)
     - Transistor gain g2, g1, g0 (dB)
     - gain_error_db
     - nf_dsb_db
     - iip3_dbm
   * - tt
     - 24.11, 18.10, 12.15
     - 23.84, 18.03, 12.22
     - 0.27, 0.08, 0.06
     - 11.8
     - -11.6
   * - ss_hot
     - 24.08, 18.21, 12.35
     - 23.97, 18.26, 12.47
     - 0.10, 0.04, 0.12
     - 12.5
     - -12.3
   * - ff_cold
     - 23.97, 17.95, 12.00
     - 23.41, 17.73, 11.94
     - 0.56, 0.22, 0.05
     - 10.9
     - -10.4
   * - ss_cold
     - 24.90, 19.28, 13.61
     - 24.67, 19.24, 13.69
     - 0.23, 0.03, 0.07
     - 10.3
     - -12.7
   * - ff_hot
     - 23.10, 17.12, 11.18
     - 22.63, 16.97, 11.18
     - 0.47, 0.16, 0.01
     - 13.0
     - -10.3

The model bench at commit 8f1d81c, run at each corner with the settled
Taylor window, gave these figures again within 0.01 dB. The model agrees
with the transistors within 0.56 dB at every code and corner, against the
specification's 1 dB. The error is largest at the top
code and the fast corners, which points at the quad's output conductance
while it switches (both switches of a pair conduct near each LO
crossing), a term that the static load leaves out. eta is 0.75 to 0.82.
The model's IIP3 is -11.6 dBm at tt against -10.4 dBm from the transistor
iip3 bench, and the gap lies on the quad's input side. In runs at tt with
the circuit of commit 8f1d81c (core extracted), the held quad's other
switch state moved the model's IIP3 by 0.01 dB, and the iip3 bench at the
low code, with 11.6 dB less differential IF swing and the same quad
current, read -10.58 dBm against -10.40 dBm at the top code, so the
differential IF side accounts for at most 0.18 dB. Holding the CMFB
amplifier's output still in the held bench raised the model's IIP3 by 0.29
dB, to 0.88 dB below the transistors. The remaining 1.0 dB is the
difference between the current that enters a switching quad and one held
in a static state, which the model leaves out, so its IIP3 reads about 1
dB low. These runs, the settled series and the model under a circuit fault
are given in the Model record of the nipreuse down-converter, sections 2
to 4.

8 Noise estimate
----------------

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the noise figure is an estimate from ``.noise`` at the two
static switch-state operating points (default solver), averaged over the
two states. The noise of the devices ahead of the switches (bias,
transconductor and core), referred to the 100 ohm source at 895 and
905 MHz, is folded to the IF from every odd LO harmonic (pi^2/8), and the
noise of the devices behind the switches (load, shunts, common-mode sense,
detector input) is taken at 5 MHz. The source is 100 ohm at 290 K and the
bench's IF load is noiseless.

.. code-block:: text

   F_DSB = [(pi^2/8) G^2 (S_lower + S_upper + 2 S_src) + S_IF] / (2 G^2 S_src)

The estimate, nf_dsb_db in the table of section 7, is 10.3 to 13.0 dB (worst at ff_hot) over the
corners, against the stretch target of 14 dB. It is an estimate, and the
circuit's noise has not been simulated with the LO switching.

9 Typical curves
----------------

The curves below are from ``make plots`` at the typical corner with the
extracted core (the benches benches/plots/compression.sp and
benches/plots/ifresponse.sp at a 20 ps step, and the start-up bench), run
on the circuit of commit 9c706c2. That circuit had the first loopback taps
(section 6), which hang off the RF pins behind open switches in these
runs, and the curves were not run again after the taps changed. Its gain
at -40 dBm, 23.81 dB, is the 20 ps gain bench's figure at tt. The plots
are generated by benches/plots/plot.py and committed.

The conversion gain against the RF level at the top code is shown below.
The input 1 dB compression point is -21.7 dBm (available power), and the
gain is 23.81 dB at -40 dBm, 23.73 dB at -30 dBm and 22.27 dB at -20 dBm.

.. image:: plots/compression.png

The conversion gain against the IF frequency, with the LO at 900 MHz and
the RF above it, is shown below. It is 23.94 dB at 2.5 MHz, 23.81 dB at
5 MHz and 21.84 dB at 20 MHz, and falls by 3 dB from its 5 MHz value at
24.7 MHz, where the IF pole of R_L, C_L and the 1 pF load lies.

.. image:: plots/ifresponse.png

A start-up waveform at tt is shown below, from 7 us into the 10 us supply
ramp. The dotted line marks the supply passing 1.62 V. The bias current
is within 1% of its final value before that instant, and the IF common
mode, which follows the supply until the ramp ends, settles 1.03 us after
it.

.. image:: plots/startup.png

10 Layout
---------

The transconductors and the quad form the common-centroid core nip_core,
drawn shape by shape by layout/core.py (gdstk). It measures 24.9 by 32.6 um
(811.9 um2). Each transconductor pair is drawn as ABBA rows with dummies at
the row ends, the quad as a cross-coupled array with a dummy at both ends
of each row, and the ports xp and xn are labelled on metal 3. The quad's
second row has ifp with ifn and xp with xn exchanged, so that its end
strips and dummies are on ifn and each IF node carries five drain strips
(14.025 um2 of extracted drain and source area on each, against 21.450 and
3.300 um2 before, layout commit 7185832), and the two switches of each pair
share one centroid. Every guard
ring is tied on metal 1 along its whole length. The LO buses leave the
quad's ring on metal 2 with stubs of the opposite phase, so that each IF
node couples equally to both LO phases, and the constructs drawn at a
rule's limit take named constants from the kit's rules. On layout commit
7185832 the core passed the kit's KLayout DRC deck and Magic's full rules
and matched its schematic in LVS in ``signoff run signoff/core.toml``. Its extracted netlist
(capacitance only) is simulated in every full-circuit bench. The layout
record (doc/layout.rst) gives the coupling of each IF and gate net to each
LO net before and after these repairs, and the LO level at the RF pins on
the extracted core, -120.07 dBm at tt on layout 7185832 against -77.9 dBm
before the repairs (loleak bench). The plot below is made by ``make layout-png`` and committed.

.. image:: core_layout.png
