.. ---------------------------------------------------------------------------
.. model.rst   model runs: departure, settled series, IIP3 gap, fault
.. ---------------------------------------------------------------------------

Model record of the nipreuse down-converter
===========================================

1 Departure from the specification's model
------------------------------------------

The specification's model takes IM3 from the third-order Taylor series of
the complementary transconductor's current. The model departs from it in
two places. Its gain uses the product eta a1, the ``.ac`` current that
enters the quad at 905 MHz over the pin voltage, which is the quad's input
admittance seen from the pins, so a1 reaches the gain only through that
product. Its IIP3 comes from the two-tone current that enters the quad
(source nodes free), not from a1 and a3, because the transconductor alone
is about 22 dB more linear than the current that the switches pass.

The figures below are from the model bench (``signoff sim`` of ``model``)
at tt at commit 8f1d81c, the blocks as schematic and the core extracted,
and from the iip3 bench at tt with the same circuit on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - tt
     - Source
   * - a1, short-circuit transconductance (gm_a1_ms)
     - 15.45 mS
     - model bench, ``.ac``
   * - eta a1, current into the quad over the pin voltage
     - 12.09 mS
     - model bench, ``.ac`` (eta = 0.782)
   * - b1, two-tone small-signal term of the quad current (quad_b1_ms)
     - 12.08 mS
     - model bench, held quad at -40 dBm per tone
   * - Transconductor IIP3 from a1 and a3 (transconductor_iip3_dbm)
     - +11.0 dBm
     - model bench, harmonics after settling
   * - Model IIP3 from b1 and b3 (iip3_dbm)
     - -11.57 dBm
     - model bench, held quad
   * - IIP3 of the transistors (iip3_dbm)
     - -10.40 dBm
     - iip3 bench, top code, extracted core

Over the five corners the transconductor's own IIP3 is +10.3 to +11.7 dBm
and the model's -12.65 to -10.32 dBm (section 5).

2 Transconductor series after settling
--------------------------------------

The Taylor run starts its -20 dBm tone at the operating point. The gate
networks (2 pF x 10 kohm on the NMOS gates, 20 ns, and 3 pF x 3 kohm on
the PMOS gates, 9 ns) shift the gate bias while they settle, and that
transient reads as a third-order term. The bench therefore takes the
harmonics over five RF periods from 140 ns, seven time constants of the
NMOS network. The table below gives a3 against the start of the five-period
window, from a copy of the Taylor deck that ran each tone for 205 ns at tt
(commit 8f1d81c's blocks, core extracted, 5 ps step).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Window start (ns)
     - a3 at -20 dBm (mS/V^2)
     - IIP3 at -20 dBm (dBm)
     - a3 at -30 dBm (mS/V^2)
     - IIP3 at -30 dBm (dBm)
   * - 5.5 (earlier bench)
     - -6.45
     - +12.03
     - +8.85
     - +10.51
   * - 20
     - -8.25
     - +10.96
     - -9.20
     - +9.86
   * - 40
     - -8.29
     - +10.94
     - -9.52
     - +10.33
   * - 60
     - -8.12
     - +11.03
     - -7.84
     - +11.18
   * - 100
     - -8.16
     - +11.01
     - -8.27
     - +10.95
   * - 140 (bench)
     - -8.15
     - +11.02
     - -8.20
     - +10.99
   * - 200
     - -8.15
     - +11.02
     - -8.20
     - +10.99

The early window gave the sign change between the two levels that design
failure 8.5 recorded. Once settled, a3 agrees within 1% between -30 and
-20 dBm, and a1 is 15.446 mS at both. The model bench at 140 ns read the
same a3 (-8.152 mS/V^2) and +11.02 dBm at tt.

3 IIP3 against the transistors
------------------------------

The model's IIP3 at tt is 1.17 dB below the iip3 bench's. The runs in the
table below locate the gap, all at tt with the circuit of commit 8f1d81c
(unchanged since ae7aeef). The held rows are the model's two-tone block
bench (blocks as schematic, core extracted), the second of them a copy of
the deck with the other switch state and the third a copy in which 1 F
from the CMFB amplifier's output to ground holds the PMOS gate bias at its
operating point. Their current is read at the quad's
drains, whose IF nodes carry almost no swing at RF. The iip3 rows are the
full circuit with the extracted core, the low code from a copy of the iip3
deck with code = 0, because the deck does not write ``{code}`` for
``--at``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run
     - IIP3 (dBm)
     - IIP3 at -35 dBm (dBm)
     - IM3 slope
   * - Held quad, state 1 (model bench)
     - -11.571
     - -11.881
     - 3.125
   * - Held quad, state 0
     - -11.585
     - -11.896
     - 3.125
   * - Held quad, state 1, CMFB output held by 1 F
     - -11.277
     - -11.526
     - 3.101
   * - iip3 bench, top code g2
     - -10.398
     - -10.709
     - 3.125
   * - iip3 bench, low code g0
     - -10.577
     - -10.880
     - 3.121

In the iip3 runs the gain from 905 to 5 MHz was 23.80 dB at g2 and
12.17 dB at g0, and at -40 dBm per tone the two IF tones were 64.7 and
59.8 mV peak at g2 and 17.9 and 17.7 mV peak at g0.

The switch state moves the model's IIP3 by 0.01 dB. The low code gives
the quad the same current and 11.6 dB less differential IF swing, and
moves the transistors' IIP3 by 0.18 dB, so the output side of the quad
(the load, the shunts and the switches' drain swing) accounts for at most
0.18 dB of the gap. The shunts are differential, so the IF common mode and
the CMFB loop's response to its 5 MHz envelope are the same at both codes
and this run does not test them. Holding the CMFB output still raises the
held quad's IIP3 by 0.29 dB, so the loop's response to the envelope is in
the model, and even without it the held quad reads 0.88 dB below the
transistors. The full circuit was not run with the loop held, because its
operating point with the LO static is not the running one, so the loop
could still act differently there. The remaining 1.0 dB is therefore
placed on the input side. The current that a switching
quad takes in is more linear than that of a quad held with one switch of
each pair on, and the model keeps the held quad, so its IIP3 reads about
1 dB low. Which part of the switching makes the difference has not been
run.

4 Model under a circuit fault
-----------------------------

The fault that ties the PMOS coupling capacitors to the opposite RF pins
(tests/faults, applied to a copy of the project at commit 8f1d81c) was run
through the model bench at tt. The PMOS current then subtracts from the
NMOS current. The model's gain, noise and IIP3 follow it, as the table
below shows, while eta and the loads keep their fault-free values. The transistor gain of the same run agrees with the fault's gain in
the CI run (10.29 dB, function_typical).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tt)
     - Fault-free
     - PMOS coupling swapped
     - Row
   * - gm_a1_ms
     - 15.45
     - 3.25
     - not a row
   * - model_gain_code2_db, g1, g0
     - 24.11, 18.11, 12.15
     - 10.57, 4.56, -1.39
     - not a row
   * - transistor_gain_code2_db, g1, g0
     - 23.84, 18.03, 12.22
     - 10.29, 4.50, -1.34
     - not a row
   * - gain_error_db (worst code)
     - 0.27
     - 0.28
     - met (<= 1 dB)
   * - nf_dsb_db
     - 11.8
     - 24.6
     - missed (<= 14 dB, stretch)
   * - transconductor_iip3_dbm
     - +11.0
     - +5.7
     - not a row
   * - iip3_dbm
     - -11.6
     - +1.2
     - met (>= -15 dBm, stretch)

The model's gain falls by 13.5 dB with the transistors' and its noise
figure rises by 12.8 dB to miss the stretch limit, so the fault moves the
model's figures. The agreement row stays met, as it should for a model
that tracks the circuit.

5 Corners
---------

The model bench was run at each corner, one at a time, at commit 8f1d81c
(``signoff sim`` of ``model``, blocks as schematic, core extracted). The
table below gives its gains and rows. Every model row is met at every
corner. The worst gain_error_db is 0.562 dB (ff_cold, top code) against the
specification's 1 dB, the worst nf_dsb_db 13.0 dB (ff_hot) against the
stretch limit of 14 dB, and the worst iip3_dbm -12.65 dBm (ss_cold)
against the stretch limit of -15 dBm. These figures equal those of the CI
run of commit ae7aeef within 0.01 dB, since the settled window changes
only the transconductor's series.

.. list-table::
   :header-rows: 1
   :widths: 11 21 21 19 14 14

   * - Corner
     - Model gain g2, g1, g0 (dB)
     - Transistor gain g2, g1, g0 (dB)
     - gain_error_db
     - nf_dsb_db
     - iip3_dbm
   * - tt
     - 24.11, 18.11, 12.15
     - 23.84, 18.03, 12.22
     - 0.274, 0.076, 0.061
     - 11.8
     - -11.57
   * - ss_hot
     - 24.08, 18.21, 12.35
     - 23.98, 18.26, 12.47
     - 0.103, 0.042, 0.121
     - 12.5
     - -12.34
   * - ff_cold
     - 23.97, 17.95, 12.00
     - 23.41, 17.73, 11.94
     - 0.562, 0.223, 0.053
     - 10.9
     - -10.38
   * - ss_cold
     - 24.90, 19.28, 13.61
     - 24.67, 19.25, 13.69
     - 0.231, 0.034, 0.075
     - 10.3
     - -12.65
   * - ff_hot
     - 23.10, 17.13, 11.18
     - 22.63, 16.97, 11.18
     - 0.475, 0.156, 0.005
     - 13.0
     - -10.32

The transconductor's series from the same runs is given below. a3 is
negative at every corner, and the transconductor's own IIP3 lies 20.7 to
23.8 dB above the model's. model_cpu_s is the processor time of the whole
command (Taylor, state and transistor runs), measured with other work on
the machine. The settled Taylor window adds about 35 s of it a corner, an
estimate from the 205 ns runs of section 2.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 22 14 18

   * - Corner
     - a1 (mS)
     - a3 (mS/V^2)
     - transconductor_iip3_dbm
     - IM3 slope
     - model_cpu_s
   * - tt
     - 15.45
     - -8.15
     - +11.0
     - 3.12
     - 248
   * - ss_hot
     - 13.90
     - -6.60
     - +11.5
     - 3.10
     - 225
   * - ff_cold
     - 17.68
     - -11.05
     - +10.3
     - 3.13
     - 262
   * - ss_cold
     - 15.03
     - -9.15
     - +10.4
     - 3.18
     - 200
   * - ff_hot
     - 16.54
     - -7.53
     - +11.7
     - 3.09
     - 224
