.. ---------------------------------------------------------------------------
.. coverage.rst   self-test coverage of single faults
.. ---------------------------------------------------------------------------

Self-test coverage of the nipreuse down-converter
=================================================

1 Method
--------

Each single fault of the gain-code and loopback path is a patch under
tests/coverage/, written from the circuit by tests/coverage/generate.py,
whose first lines say that it is a deliberate test bug. ``make coverage``
(tests/coverage/run.py) applies each patch to a copy of the project and
runs the selftest bench there at ss_cold and ff_hot, the corners where the
loopback level over the trip point is highest and lowest, with the drawn
core extracted and the sequencer's RTL in co-simulation. A stuck net is cut
from its drivers and tied to a supply, a stuck-open switch has its gate
tied off, and an open tap disconnects one pass switch from its string. A
fault is caught when pass_mask is not 7. A run that gives no mask counts as
not caught.

2 Results
---------

The table below gives pass_mask for each fault and corner, from the run
of commit d7a9a3d (``make coverage``, four faults at a time): the
attenuator with the pad of 5.6 to 6.1 dB and the taps 0.6 dB higher
(design failures, section 4.18), the balanced quad layout 7185832
extracted, and the sequencer and waits of that commit. The patches were
written again from that circuit by tests/coverage/generate.py; only their
line numbers moved. Against the earlier run (circuit of commit 5a2f7a1,
the pad of 5.0 to 5.5 dB), two masks changed, both at ff_hot:
shunt1_closed and sel1b_stuck0 gave 3 where they gave 2: the low code,
after the faulty top and middle codes, now passes there. Why it failed in
the earlier run was not examined. Every other mask is as it was.

.. list-table::
   :header-rows: 1
   :widths: 18 58 12 12

   * - Fault
     - What it does
     - ss_cold
     - ff_hot
   * - shunt1_open
     - The middle-code shunt switch never closes, so code 1 has the top code's gain
     - 4
     - 5
   * - shunt1_closed
     - The middle-code shunt switch is always closed, so the top code has the middle code's gain
     - 3
     - 3
   * - shunt0_open
     - The low-code shunt switch never closes, so code 0 has the middle code's gain
     - 6
     - 6
   * - shunt0_closed
     - The low-code shunt switch is always closed, so codes 2 and 1 have the low code's gain
     - 1
     - 1
   * - sel0b_stuck0
     - The quad's low-code select is stuck low, so its shunt is closed at every code
     - 1
     - 1
   * - sel0b_stuck1
     - The quad's low-code select is stuck high, so code 0 keeps the top code's load
     - 6
     - 6
   * - sel1b_stuck0
     - The quad's middle-code select is stuck low, so its shunt is closed at every code
     - 3
     - 3
   * - sel1b_stuck1
     - The quad's middle-code select is stuck high, so code 1 keeps the top code's load
     - 4
     - 5
   * - select0_stuck0
     - The low-code pass switch select is stuck low, so its tap never reaches the RF pins
     - 6
     - 6
   * - select0_stuck1
     - The low-code pass switch select is stuck high, so its tap is always on the RF pins
     - 0
     - 0
   * - select1_stuck0
     - The middle-code pass switch select is stuck low
     - 5
     - 5
   * - select1_stuck1
     - The middle-code pass switch select is stuck high
     - 1
     - 1
   * - select2_stuck0
     - The top-code pass switch select is stuck low
     - 3
     - 3
   * - select2_stuck1
     - The top-code pass switch select is stuck high
     - 3
     - 3
   * - pass0_open
     - Both low-code pass switches are stuck open
     - 6
     - 6
   * - pass1_open
     - Both middle-code pass switches are stuck open
     - 5
     - 5
   * - pass2_open
     - Both top-code pass switches are stuck open
     - 3
     - 3
   * - tap0_open
     - The low-code tap of the rfp string is open, so only rfn gets the tone
     - 6
     - 6
   * - tap1_open
     - The middle-code tap of the rfp string is open
     - 5
     - 5
   * - tap2_open
     - The top-code tap of the rfp string is open
     - 3
     - 3
   * - pad_stuck0
     - The pad's control is stuck low, so the weakened strobe sees the full tone
     - 0
     - 0
   * - pad_stuck1
     - The pad's control is stuck high, so the own-level strobe sees the weakened tone
     - 0
     - 0
   * - preamp_dead
     - The detector preamp's tail is off, so the preamp gives no gain
     - 0
     - 0
   * - arm_reference_off
     - The StrongARM's reference-side input device is cut off, so the comparator takes one decision at every strobe
     - 0
     - 0
   * - arm_hold_off
     - The StrongARM's hold-side input device is cut off, so the comparator takes the other decision at every strobe
     - 0
     - 0

Every one of the 25 faults is caught at both corners, and none escapes. A
fault can fail more codes than the one that it breaks. After a code whose
gain is too high the hold can still carry that code's tone at the next
code's absent strobe, so shunt1_open and sel1b_stuck1 fail code 0 too at
ss_cold, and a stuck decode output or a pass switch select stuck high acts
at every code. A mask of 0 comes from a fault that every code sees: the
pad stuck either way, the detector's preamp or either comparator input
dead, or the low-code select stuck high, which keeps the low code's tap on
the RF pins at every strobe.

3 Limits of the run
-------------------

The run holds each fault alone at two corners with the nominal draw. It
does not cover two faults at once, the other three corners, mismatch, or
faults of the bias, the LO buffer and the transconductor, which the gain
rows judge. A gain error smaller than a whole step is caught only beyond
the margins given in the datasheet (section 6, Loopback self-test).
