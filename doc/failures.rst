.. ---------------------------------------------------------------------------
.. failures.rst   design failures met and how they were fixed
.. ---------------------------------------------------------------------------

Design failures of the nipreuse down-converter
==============================================

1 Transconductor and core
-------------------------

Each entry gives what failed, its cause, and the fix. Figures are from
schematic simulations of the blocks named, with stand-in bias currents and
an ideal LO square wave unless a bench is named.

1.1 NMOS current 32% high
   The NMOS transconductors drew 1.32 mA per side instead of 1.0 mA. The
   gate-bias replica was a single 1.1 um finger, 1/50 of the core width,
   and its narrow-width threshold is higher than that of the core's 5.5 um
   fingers. The replica was widened to 1.38 um, so that 1/40 of the width
   carries 1/50 of the current.

1.2 CMFB amplifier out of range at ss_cold
   The PMOS transconductors have a threshold of 0.9 to 1.1 V at L=0.25, so
   their gates must sit at 0.35 V at ss_cold and at 1.0 V at ff_hot. A
   five-transistor amplifier with an NMOS input pair cannot reach 0.35 V
   with its pair and tail saturated at 1.62 V. A current-mirror amplifier
   with a mirrored NMOS sink at its output reaches both ends, and the
   common mode is sensed at 8/9 of its value to keep the input pair's tail
   out of triode.

1.3 Gain margin at ff_hot
   With a 2 kohm load and 1 pF and 2 pF coupling capacitors the gain was
   22.4 dB at tt and 20.1 dB at ff_hot. The capacitive division at the gates
   cost 0.7 dB. The coupling capacitors were raised to 2 pF (NMOS) and 3 pF
   (PMOS) and the load to 2.36 kohm, which gives 24.3 dB at tt.

1.4 CMFB slew after power-up
   From an operating point, or after a fast supply ramp, the IF collapsed to
   0.12 V and the gain bench read 0 dB at ss_cold. At the operating point the
   AC-coupled LO buffer sits at its trip point and all four switches conduct,
   and during a ramp the amplifier's PMOS mirrors are dead while the gate
   network, coupled to the RF pins, holds the PMOS gates low. The amplifier
   then slews 6.8 pF of gate network with 6 uA, which takes up to 1.1 us at
   ff_hot. The benches therefore power the circuit up with a 100 ns ramp and
   measure from 1.2 us. The output mirror was raised from 1/2 to 3/4 at the
   same time, because the loop crossed at only 3.6 MHz.

1.5 Gain steps of 5.1 and 5.5 dB
   Shunts of 2 R_L and 2 R_L / 3 assumed that R_L alone loads the IF node,
   but the common-mode sense, the pin load and the quad's output resistance
   bring the load down to about 1.9 kohm per side. The shunts now use their
   own 1.9 kohm unit, and the steps are 5.9 dB at tt (step bench with
   stand-in bias and LO).

1.6 Low-code shunt switched by the wrong polarity
   The first netlist of the load block drove the low-code PMOS switch from
   g0 through two inverters, which turns it on when g0 is low. This was found
   by reading the netlist before it was simulated. The switch gate is now
   the inverse of g0.

1.7 Linear CMFB output stage capped by the clamped error
   While the IF sits at vdd after power-up, the amplifier's input error is
   clamped at 8/9 of the 0.4 V drop, so a linear output stage, degenerated
   or not, delivers only Gm x 0.36 V. A redesigned linear stage had not
   settled the IF common mode by 0.8 us at ff_hot or ss_cold (cmstep bench,
   schematic core). Two rectified boost paths now add output current only
   when one side of the input pair carries three times the other.

1.8 Adaptive tail not steered
   Feeding the boost back to the amplifier's tail raised it to 20 uA, but
   the 0.5 um input pair still carried 4 uA on its reference side and the
   output reached only 11 uA (1.8 V/us) (cmstep bench, schematic core). The
   pair is now 2 um wide, the output mirror 0.425, and the boost drives the
   output directly.

1.9 Limit cycle with a strong boost
   Boost currents of 40 uA, twelve times the linear output current,
   oscillated with a period of about 40 ns at ff_hot (cmstep bench,
   schematic core), because the IF responds only within about 25 mV of gate
   voltage behind a 7 ns IF pole. The boosts are now 16 uA up and 12 uA
   down, under five times the linear current.

1.10 Common-mode step overshoot of 35 to 53%
   With the boost starting at a 2.5:1 split in the pair, a 40 uA step at the
   IF pins reached it (cmstep bench, schematic core). The boost now starts
   at 3:1, and the 30 uA step of the cmstep bench overshoots by 4 to 5%
   (make cmstep at commit fcae6dd, extracted core).

1.11 Post step read a stuck common mode as settled
   The first cmstep post step gave 0.02 us for the old amplifier at ss_hot
   (schematic core), whose IF had not left vdd. It now compares the common
   mode before the step with the end of the record and fails where they
   differ by more than 1%.

1.12 IF common mode settles 0.39 us after the ramp at the slow corners
   The target is 0.3 us after the end of the 100 ns ramp. With the
   slew-boosted amplifier the common mode settled 0.30 to 0.58 us after
   it, 0.09 to 0.16 us behind the bias core (cmstep bench, schematic core).
   The bias start-up was then made faster (failure 2.10), which gives 0.22
   to 0.39 us (cmstep bench at the five corners, extracted core): the
   target is met at ff_cold and ff_hot and missed by 0.01 us at tt and
   0.09 us at ss_hot and ss_cold. A still stronger start-up pull-up
   (0.42/2 um) leaves the kick node at 0.59 V at ff_cold, which shifts the
   bias, and a weaker kick device only delays the start. The benches'
   windows therefore start at 0.55 us, 0.05 us after the slowest corner
   settles, and the target stays in the pending list.

1.13 NMOS current held flat, gain spread widened
   The constant-gm ibn runs the core's NMOS transconductors at 0.787 mA per
   side at ss_cold and 1.317 mA at ff_hot against 1.0 mA (nmos_current
   bench, current through the core's own vss, extracted core, commit
   01d539c). For the I/Q pair, ibn was made temperature-stable
   (a I_B - b I_diode with a = 3.55, b = 2.75) and the replica's drain
   compensated in nip_gm (about 4 uA taken through 265 kohm), which held
   the current at 0.926 to 1.086 mA over the five corners (commit
   3156354). The conversion gain then ran from 21.92 dB (ff_hot) to
   25.28 dB (ss_cold) against 22.57 to 24.65 dB, a spread of 3.35 dB
   against 2.09 dB, because the old current's rise at ff_hot had made up
   for the faster corner's lower gain. The self-test's loopback level
   follows the gain, so at ss_cold the weakened margin would fall by about
   0.63 dB (least 0.40 dB over the mismatch samples before) and the
   one-step-low catch would keep about 0.39 dB nominal, and at ff_hot the
   own-level margin would fall by about 0.64 dB (estimates from the gain
   bench's moves, not self-test runs). The gain bench's common mode at
   ss_hot also drifted 18.8 mV across its window against 1.9 mV. The repair
   was taken out again: ibn is constant-gm, and the Q outputs are copies of
   the I outputs. The pending list keeps the NMOS current with its best
   figures; holding it flat needs the self-test's loopback level or trip
   point to follow the gain over the corners first (datasheet, section 6).

2 Bias
------

Figures are from the bias block's own bench (``benches/blocks/bias_block.sp``)
on the schematic.

2.1 Start-up stuck at zero current
   The start-up kick pulled the PMOS gates down, which raised the NMOS
   cascode bias that gated the pull-up, and the PMOS cascode bias was fed
   from the NMOS diode, so the PMOS cascodes stayed off and 30 uA flowed with
   no core current. The PMOS cascode bias is now fed from the NMOS cascode
   bias, and the kick acts on the PMOS gates alone.

2.2 Floating diode node with the core off
   With a cascode in the diode branch the NMOS diode node leaked up to 0.5
   to 0.6 V and the sense device held the start-up off. The diode is now
   connected directly.

2.3 Late start at ss_cold
   The bias started 0.4 us after the ramp's end because the diode node still
   floated to 0.49 V and weakened the pull-up it gated. The pull-up and the
   sense device are now gated from the CTAT node, which its resistor holds
   at 0 V while the core is off.

2.4 No model bin for a 40 um PMOS
   The kit's PMOS models end at L = 20 um and ngspice stopped. The long
   pull-up is two 20 um devices in series.

2.5 CTAT follower in triode at 1.62 V
   The first CTAT generator copied a gate-source voltage onto a resistor
   through a source follower into a PMOS diode, which needs 0.64 + 1.15 V and
   does not fit in 1.62 V. A mirrored bias current is now split between a
   diode and a resistor, and the outputs subtract a copy of the diode
   current.

2.6 Threshold current 4% above the CM reference current
   The test switch acted as an unmatched cascode and gave the two sinks
   different drain voltages (0.96 and 1.57 V). Both sinks now have an NMOS
   cascode, with the switch above it.

2.7 CM reference current moved 10% with finger width
   Changing the sink fingers from 1.25 to 1.19 um moved the current by 10%.
   The sink fingers now equal the diode's.

2.8 Beta multiplier device near triode
   The K = 4 device sat at 0.11 V against a saturation voltage of 0.075 V,
   and the bias current's mismatch reached a sigma of 6% with one sample at
   -17%. The cascode bias device was lengthened so that it sits at 0.24 V.

2.9 Mismatch of the temperature-stable currents
   The L = 0.5 PMOS mirrors' spread was amplified by the subtraction (a
   factor of about 1.6), giving a sigma of 7%. Mirror units of L = 1 and
   twice the width give 3 to 4%, at the cost of a loop time constant of
   about 30 ns.

2.10 Late start after a fast supply ramp
   After the 100 ns ramp of the full-circuit benches the bias core carried
   no current until 0.15 to 0.2 us after the ramp's end, and at tt ibcm
   was within 2% of its final value only 0.24 us after it, which alone
   spent most of the IF common mode's settling budget. The pull-up of
   0.42/20 um devices in series charged the kick node, which the ramp's end
   had pulled to -0.4 V, with a few tens of nA. The two pull-up devices are
   now 0.42/4 um, and at tt ibcm is within 2% 0.13 us after the ramp's end
   (scratch transients of the bias block alone). xnsense holds the kick
   node far below the 0.4 V at which xnkick would conduct, but not under
   30 mV at every corner as first written here: a scratch transient of the
   bias block alone on fixed loads, 4 us after a 10 us ramp at commit
   5a2f7a1, left 42.3 mV at ff_cold, 28.1 mV at ff_hot, 10.9 mV at tt and
   under 4 mV at the ss corners, and the whole circuit left 36.3 mV at
   ff_hot (ff, low resistors, 85 C, 1.98 V). The bias block bench gives
   the same output currents to four digits at all five corners.

2.11 Q channel's mirrors slow the single channel's settling
   With the I/Q pair's second set of mirror outputs in nip_bias, the gain
   bench's IF common mode moved 46.9 mV across its window at ss_hot and
   13.2 mV at ss_cold in the CI run of 01fd7d9, against 1.9 and 2.5 mV in
   the CI run of c4da7b7; the gain itself moved by 0.01 dB, and every
   locked row is met. Gain runs at ss_hot on copies of 01fd7d9 (core
   extracted) placed the cause: without the eleven Q devices the drift was
   2.6 mV, without the Q channel's gated sink (xnscmq) alone 46.0 mV, and
   without the six PMOS mirror and cascode copies on pgate and pcasc 2.5
   mV. Their gates, about 190 um2 on pgate and 40 um2 on pcasc, slow the
   bias's settling after the 100 ns ramp. The LO buffer for 1.80 GHz is not
   the cause (47.2 mV with the 900 MHz buffer). Fix: the Q mirrors moved
   to their own cell, nip_biasq (``spice/biasq.sp``), which only the pair
   instantiates on nip_bias's mirror gates, now ports of nip_bias; the
   single channel leaves those ports open, so it carries no Q gate load
   and no Q outputs. The gain bench at ss_hot then read a drift of
   -2.56 mV and 23.88 dB (signoff sim, gain at ss_hot, on the fix, core
   extracted). The pair keeps the load, as it must. In the CI run of
   991f7fe the gain bench drifted at most 2.56 mV (ss_hot) and 2.41 mV at
   ss_cold, and the pair's iq bench 6.5 mV at ss_cold against 13.5 mV.

3 LO buffer
-----------

Figures are from the LO buffer's own bench
(``benches/blocks/lobuf_block.sp``) on the schematic.

3.1 Buffer latched at ss_cold
   A 0.42/1 um first inverter had a gain of about 1 at 900 MHz, and the
   antiphase hold pair latched one output low. The first stage was made
   2/6 um, and is 8/24 um since the I/Q pair's 1.80 GHz clock (section
   9.1).

3.2 Duty cycle of 45.7% with mismatch at ss_cold
   The first stage's small swing exposed the trip-point offset of the
   second. Stages one and two now have the same size and finger width.

4 Detector and attenuator
-------------------------

Figures are from the trip bench and from block simulations of the
detector and the attenuator on the schematic.

4.1 Comparator dead at ss_cold
   StrongARM PMOS inputs with L = 1 made no decision at 1.62 V and -40 C,
   because long PMOS devices reach a threshold of about 1.1 V there. The
   inputs are now L = 0.25 and the latch PMOS L = 0.15, and a decision takes
   under 5 ns.

4.2 Decisions depended on the time step
   With the default tolerances the decisions were not monotonic in the tone
   amplitude, even with a 0.2 ns maximum step. The trip bench sets
   reltol=1e-4 and trtol=1, and then agrees with a 20 ps run within 0.4 mV.

4.3 Kick at the end of the ready interval
   A PMOS switch in the followers' drain coupled its turn-on edge into the
   preamp outputs and lifted the hold by about 50 mV, which took over 1 us
   to droop away. The switch was removed, and the holds are pulled low only
   while test is high and the detector is not yet ready.

4.4 Current drawn with test low
   The hold pull-down fought followers whose gates sit at vdd in power-down.
   The pull-down is now enabled only with test high.

4.5 Over-compensation at the hot corners
   Running the replica followers at three times the detector's current gave
   a trip spread of +1.4 to -1.5 dB over the corners, because the correction
   scales with temperature. Both follower pairs now carry the same mean
   current, and the spread is -0.28 to +0.41 dB.

4.6 Input capacitance of 112 fF
   A W = 8, L = 2 input pair loaded each IF pin with 112 fF and lost 10% of
   the signal in the coupling. L = 1 gives 81 fF.

4.7 Pair offsets
   Offsets of about 2 mV in the main and replica pairs gave -3.1 dB at one
   tt seed. The replica is now four pairs in parallel.

4.8 Preamp pair near triode at ss_hot
   A 190 kohm load left the pair near triode at ss_hot. The load is now
   140 kohm.

4.9 Strobes before the detector was ready
   Strobes during the ready interval read the unsettled hold. The strobe is
   now gated by the ready signal.

4.10 Slow recovery after a tone
   The hold needed about 2 us to forget a tone at ss_cold. The droop current
   was doubled to 0.2 V/us, which gives 1.0 us.

4.11 Comparison operators in the trip bench
   In a control block, ``>`` inside ``let`` is taken as output redirection,
   so the count of decisions never moved. The bench uses ``gt``, ``ge`` and
   ``eq``.

4.12 Attenuator switches wired in the wrong pin order
   The pass switches were written drain, source, gate, and the AC check
   showed no signal at the RF pins. They now follow the kit's d g s b order.

4.13 Loopback IF twice the design level
   With the loop closed the selftest bench read 84 to 116 mV peak
   differential at the IF pins over the corners, against 50 mV. The tap
   table divided 50 mV by the code's gain to get the level at each RF pin,
   but the two pins carry it in antiphase, so the differential RF level,
   and the IF, were twice the target. The strings are now 1444, 3029 and
   6193 ohm, for 6.3, 3.1 and 1.6 mV at each pin, and the bench reads 46 to
   60 mV at tt, ss_hot and ss_cold (selftest bench, extracted core).

4.14 Hold slower to forget than the sequencer waited
   With FORGET_CYCLES of 12 (1.2 us) the selftest bench returned
   pass_mask = 4 at tt, because the hold, charged by the IF of 4.13, stayed
   2.1 and 6.6 mV above the reference at the absent strobes of codes 1 and
   0. It needed 1.25 us at tt and 2.14 us at ss_cold to forget that tone.
   With the loopback level corrected it needs 0.44 us at tt, 0.60 us at
   ss_hot and 0.93 us at ss_cold (0.932 us, selftest bench at 3d162e7), and the detector is ready 1.46 us after
   test at ss_cold. The sequencer now waits 20 cycles for ready, 14 to
   forget and 4 to attack (slowest attack 81 ns at ss_hot).


4.15 Pad loss of 4.1 to 5.0 dB, different at each code
   The first pad was a matched tee of 830 ohm image impedance built from
   500 ohm units, with a 32 um bypass switch. In .ac at 905 MHz (scratch
   deck of the attenuator into the 50 ohm termination, five corners) it
   took 4.1 to 5.0 dB, 0.4 dB less at the top code than at the low code,
   against 5.2 to 5.3 dB and 0.01 dB between codes at 1 MHz. The bypass
   switch's gate capacitance at 830 ohm formed a pole near the RF. The pad
   now has an image impedance of about 360 ohm, from 4 x 1.73 um units, and
   its shunt is 2.33 units, which gives 5.0 to 5.5 dB over the corners and
   at most 0.09 dB between codes.

4.16 Trip always present at ss_hot with 2 pF coupling
   With the preamp pair at four times its area the coupling divider lost
   1.2 dB, so the coupling capacitors were doubled to 2 pF. The trip bench
   then found the detector 'present' at its lowest tone in all eight
   samples at ss_hot: the gate bias resistors of 300 kohm gave a 0.66 us
   time constant, and the preamp's gates had not settled to the replica's
   level at the first strobe. The bias resistors are now 150 kohm, which
   keeps the 0.5 MHz high-pass corner, and the trip bench gives -0.70 to
   +1.25 dB over the five corners with samples.

4.17 Loopback centred from the trip bench left 0.26 dB at ff_hot
   The taps were first set for 34 mV at the IF, from the old runs' gains
   and the trip bench's trip points, which placed the loop-closed IF
   1.8 dB over the trip point at ff_hot. The selftest bench at ff_hot gave
   2.9 mV of margin at the top code's own-level strobe (0.26 dB, estimated
   from the two loop-closed strobes), against 2.18 dB at the weakened
   strobe at ss_cold. In the loop the detector needed about 0.9 dB more
   than the trip bench predicted. The trip bench drives a clean current
   into the IF node, and the two-strobe estimate reads low where the
   preamp compresses; which of the two accounts for more was not run. The
   taps were raised by 0.9 dB, to 38 mV at tt.

4.18 Good part rejected at ff_hot
   make selftest-mismatch, run for the first time at ff_hot as well as
   ss_cold (commit fb8e113, extracted core of layout 7185832), gave
   pass_mask = 0 in sample 7 at ff_hot. Its loop-closed IF was 32.7 to
   33.5 mV, as in the other samples, but the hold stood 2.6 mV under the
   reference at the top code's own-level strobe and only 0.5 to 0.8 mV over
   it at the other two codes, which the comparator read as absent, so the
   trip point of that sample lies about 0.2 dB above its loop-closed IF
   (estimate). The nominal part keeps 1.26 dB there, and the other seven
   samples 1.26 to 1.85 dB. Nothing in the circuit was changed for it: the
   share of good parts that the test rejects, and what would lower it, are
   recorded in the datasheet (section 6), and the pending list keeps it.
   Attempt 1, landed in commit d7a9a3d after a run on a copy of commit
   a299d25 that carried the same attenuator: the pad's shunt cut from 2.33
   to two units and the tap strings to 1412, 3179 and 6392 ohm (the own
   level 0.6 dB higher, about 41 mV at tt). The pad then lost 5.64 to
   5.69 dB at ss_cold and 5.90 to 6.14 dB at ff_hot in the selftest bench,
   and make selftest-mismatch gave pass_mask = 7 in all 18 runs. The least
   own-level margin at ff_hot was 0.93 dB (samples' mean 1.86 dB, standard
   deviation 0.55 dB, an estimated 0.04% of good parts rejected), and the
   least weakened margin at ss_cold 0.40 dB (mean 1.30 dB, 0.64 dB, about
   2.1%). The attenuator's devices shift the mismatch draws of the blocks
   after it, so these samples are other parts than those above. Three
   doubts held it back for a time, each since settled or kept:

   - the selftest bench's estimates put the pad's loss 0.25 dB apart
     between the codes at ff_hot. The atten_block bench, the attenuator
     alone in AC with its real source and load, gives at most 0.11 dB
     (5.93 to 6.04 dB at ff_hot), so the rest is the estimate's own error;
   - a one-step-high code at ff_hot is caught only where x exceeds
     0.51 dB, and the least x there was 0.93 dB; the one-step-low catch at
     ss_cold keeps 0.44 dB in the worst sample (x of 5.21 dB at the middle
     code against a 5.65 dB step). Both are kept in the datasheet
     (section 6);
   - the coverage run, which make coverage on commit d7a9a3d settled: all
     25 single faults caught at ss_cold and ff_hot (coverage record).

   The ss_cold end stays at about 2.1%. The pad cannot rise further for
   it without losing the one-step-high catch at ff_hot, so the lever left
   is a loopback level or trip point that follows the gain over the
   corners (datasheet, section 6), and the pending list keeps the figure.

4.19 Trip window centred on the tt tone
   In the clean-clone CI run of e9246f5 the trip bench stopped at ss_hot
   sample 3 with 'always present: the trip lies below the search range'.
   The Q channel's bias outputs added devices to nip_bias, so every later
   device drew other mismatch values from the same seeds, and sample 3
   became the lowest trip at every corner (-0.93 to -1.52 dB elsewhere).
   The detector was not at fault: the bench searched tones from 4.1 to
   10.3 uA, 4 dB either side of the 6.5 uA that gives the 25 mV design
   level at tt, but the IF load is higher at ss_hot, where 4.95 uA gives
   the design level, so the window ran only from -1.6 to +6.4 dB there.
   The bench's comment, that a trip outside the window lies outside the
   specification's, held at tt only. The first run now reads the pins'
   amplitude per unit of tone at 6.5 uA, and the six halvings search 4 dB
   either side of the tone that gives the design level, one more run a
   sample. Sample 3 at ss_hot reads -2.06 dB and samples 1 and 2 read
   -0.19 dB, against -0.16 and -0.15 dB with the old window (signoff sim,
   trip at ss_hot, three samples, schematic, commit 956ed1f).

5 Layout
--------

Figures are from ``signoff extract`` and ``signoff run signoff/core.toml``
on the drawn core.

5.1 End dummies not dropped by LVS
   The rows end on drain strips, so the end dummies are off devices on xp
   (NMOS row) and xn (PMOS row) rather than shorted ones, and LVS counted
   one more device of each kind in the layout than in the schematic. The
   four dummies are now in the core's netlist, which also models their
   junctions.

5.2 PMOS gate contacts too close to the diffusion
   Magic's full rules reported 102 errors (licon.9 and psdm.5a), because the
   PMOS gate contacts sat 0.11 um from the P+ diffusion where 0.235 um is
   needed. The gate pads now sit 0.155 um further out, and both decks are
   clean.

5.3 Switch margin unreadable on the extracted core
   The gain bench read the quad's margin through device probes, which the
   extracted netlist does not have, and its run failed on the write of the
   raw file. The margin now comes from node voltages and replica switches
   in the bench (design review finding R3).

5.4 LO at -77.8 dBm on the RF port
   The LO leakage testbench (``signoff sim signoff/nipreuse.toml loleak
   --corner tt`` at commit f3c3af4) read -77.85 dBm on the extracted core
   against -155 dBm on the schematic. Each IF strap ran beside one LO strap,
   so ifp coupled 1.20 fF to lbp and 0.37 fF to lbn, and the lowest LO bus
   ran 0.9 um from the gnp bus with only the ring's li between, so gnp
   coupled 0.305 fF to lbn and gnn 0.005 fF. The LO wiring is now drawn so that the turned quad row
   exchanges the two phases, with metal 1 on the rings between the quad and
   the gate buses. Every IF, gate and source net is within 30% between the
   phases, and the testbench reads -120.73 dBm at tt (commit af5ed4e).

5.5 Quad dummies on vss refused by LVS
   The first quad dummies had their gate on vss and both strips on ifp.
   LVS drops only a dummy whose terminals are all on one net, so it counted
   one more nfet_01v8 in the layout than in the schematic. The dummy's gate
   is now tied to the end strip as well, which keeps it off at VGS = 0.

6 Benches
---------

6.1 Start-up read 2.4 us at a 100 ps step limit
   To shorten CI the startup bench was tried with a 100 ps step limit in
   place of 50 ps. At ss_hot the IF common mode then carried a few mV of
   numerical noise on top of the LO ripple, left the 1% band at 12.4 us,
   and the bench read 2.40 us against 0.05 us at 50 ps (schematic blocks,
   extracted core). The bench keeps 50 ps.

6.2 Common-mode step figures noisy at a 50 ps step limit
   At 50 ps the cmstep bench read a step settling time of 0.29 us and an
   overshoot of 8.8% at ff_hot, against 0.05 us and 4.0% at 20 ps, because
   the 10% band around the step's peak is only about 5 mV. The bench keeps
   20 ps. The offset and idd benches, whose figures are means over the
   window, moved by under 0.01 mV and 0.005 mA at 50 ps and use it.

6.3 Unknown-output check always true in Icarus
   In the logic bench, ``$isunknown`` on a concatenation of the
   sequencer's outputs returned 1 at every edge although every bit was
   known (Icarus 13.0), so every case failed its reset check. The bench
   tests the reduction XOR of the outputs against ``1'bx`` instead.

6.4 Sequencer counted every clock edge twice
   In the first co-simulation of the selftest bench the sequencer's waits
   were half their counts and each strobe lasted under 1 ns. The tester
   clock reached the RTL through an adc_bridge with thresholds at 30% and
   70% of vdd, so every edge passed through x, and both 0 to x and x to 1
   are rising edges in Verilog. The clock and reset bridges now have one
   threshold at vdd/2. The det bridge keeps its window, so that an
   undecided det reaches the mask as x.

6.5 Selftest bench timed out at tt
   The first full run at tt did not finish within its 15 minutes. Any XSPICE
   device makes ngspice lower trtol from 7 to 1, which doubled the time
   points (35.6k against 18.7k over the first 0.8 us at a 50 ps limit, 92 s
   against 48 s of CPU). The bench sets xtrtol=7, the tolerance of every
   other full-circuit bench.

6.6 Tone-off run stopped on an undecided det
   The first tone-off run of the selftest bench stopped with det undecided
   at the end of the last strobe. The bench read det when clk crossed half
   the supply on its fall, but the clock edge that ends the last strobe also
   drops test, which clears the detector's latch, so det was already moving.
   The bench now reads det 10 ns before clk falls, which is 85 ns after the
   decision and just before the clock edge on which the sequencer reads it.

6.7 CI over its 20-minute target
   The project's own target for the whole of CI is 20 minutes on 8 cores.
   Three attempts are recorded. Shorter windows from 0.55 us, KLU and a
   faster CMFB gave 1543 s and 1684 s (CI runs of fcae6dd and 8ac9d1c).
   With the model, the selftest bench, the logic and the flow added, the
   trip bench at a 2 ns step with six halvings, the step bench in one run,
   the gain and step benches at 40 ps and both circuit faults on the
   typical-corner row, CI took 1371 s (run of ae7aeef). A 100 ps step for
   the offset bench moved samples by up to 1 mV and was not taken, and one
   for the start-up bench read 2.4 us (6.1). The start-up deck alone takes
   about 10 minutes under load and, with the rows taken in the locked
   file's order, starts about 10 minutes in, so the target is out of reach
   without a shorter start-up run, which its definition does not allow. It
   stays in the pending list.

6.8 Crossings run stopped on a shortened summary
   The first crossings run with the selftest bench stopped at every
   crossing with "cannot read 'present_margin_mv_code0=73.256 and 1 more'
   as a figure". signoff shortens a long summary line to its first figures
   and "and N more", and the script took the tail for part of a figure. It
   now drops that tail, and the figures it hides are absent from the
   table, which reads pass_mask from the start of the line.

6.9 Datasheet sweeps wrote one unnamed raw file
   The compression deck wrote every level to ``compression_``, because
   ngspice read ``$level.raw`` as a variable named ``level.raw``. The name
   is now built with ``set name = "compression_{$level}.raw"``, and the IF
   response deck does the same.

6.10 Ready read during the supply ramp
   make selftest-mismatch at ss_cold stopped sample 6 with 'no ready edge
   after test', although its mask was 7: in that sample the detector's
   ready node passed half the supply 80 ns into the power-up ramp, while
   test was still low, and the bench took that as the ready edge. The
   glitch is harmless, because test low holds the latch clear and the
   strobe gate closed. The bench now takes the first rise of ready after
   test rises.

6.11 Faulted runs stopped on the margin estimate
   In make coverage the runs of preamp_dead (both corners), sel0b_stuck1
   and select1_stuck1 (ss_cold) printed their masks and then stopped with
   'argument out of range for log10', so signoff read no mask. Under those
   faults the linear estimate of the trip amplitude from the weakened and
   own-level strobes came out negative. The bench now estimates the
   margins in dB only where the trip amplitude lies between the two
   levels, prints the least margins only when all three codes gave one,
   and those faults were run again.

6.12 Ready wait of 18 cycles lowered every weakened margin
   To cut the selftest bench's run and to give the waits and the logic
   bench's model one margin of 10% over the slowest time with mismatch,
   the ready wait was cut from 20 to 18 cycles (1.80 us against ready at
   1.64 us). At ss_cold the selftest bench (extracted core, commit b00baea)
   still returned 7, but every weakened margin fell, by 0.09 dB at the top
   code and 0.05 dB at the low code (least 1.300 dB against 1.351 dB at
   a630425), and every own-level margin rose by about as much, so the hold
   stood higher against the reference at each weakened strobe. The
   mismatch sample whose weakened margin was 0.37 dB would have kept about
   0.32 dB, below the least that a cut may leave. The waits now take a
   margin of 20% (ready 20 cycles against 1.96 us), and the logic bench's
   model takes the same.

6.13 iip3 run stopped by its time-out under load
   A signoff run of signoff/nipreuse.toml with other simulations on the
   machine, about twice as many runs as cores, stopped the iip3 run at tt
   after its 20 minutes of wall time, about 600 s into its processor time,
   and the row read 'not measured'. A two-core machine running both
   configurations side by side loads its cores the same way. Each bench's
   time-out is now about three times its processor time a run at tt
   (40 minutes for the startup, selftest and iip3 benches, 20 for the
   model).

6.14 Mismatch target passed with a sample at mask 0
   make selftest-mismatch decided from signoff's row line, which read
   'met: 7' at ff_hot although sample 7 printed pass_mask = 0 and the
   summary line above it gave pass_mask=0..7. The target now counts the runs
   whose log holds pass_mask = 7 and fails unless all nine runs of each
   corner (nominal and eight samples) do.

6.15 iip3 figure moved by solver error and a second-order product
   The iip3 row read -10.4 dBm at tt in the CI runs up to 8f1d81c and
   -10.8 dBm from 2176490. One iip3 run at tt a commit (extracted core)
   put the step at 5a2f7a1, which changed only tap resistors behind open
   pass switches and left the gain and both IF fundamentals equal to
   0.0002 dB. The figure is read at -40 dBm a tone, where IM3 is 74 uV at
   the IF, and at the bench's reltol of 1e-4 the solver moves it by about
   5 uV, about 0.3 dB: at reltol 1e-5 the two commits read -10.624 and
   -10.634 dBm. At 1e-5 the circuit's own move from 8f1d81c is 0.24 dB,
   0.14 dB from the detector's larger input at d82d49a and 0.07 dB from the
   balanced LO routing at e472325. The tones of the specification also put
   the second-order product f2 - f1 on the 5 MHz IM3 line. Runs with the LO
   shifted by half a period, which turns the sign of the IM3 part only,
   showed it at 2.3% of the IF common mode's 5 MHz term at 8f1d81c, worth
   +0.05 dB at the bench's LO phase, and 0.19% from 5a2f7a1 on. The bench
   was not changed, because a tighter tolerance takes 1.7 times the
   processor time and the row has about 9 dB of margin. Its figure was
   taken to be good to about 0.15 dB, and a move smaller than that to need
   a run at reltol 1e-5 before it is read as a change of the circuit.
   That bound was wrong. The CI run of c4da7b7, whose only circuit change
   is the attenuator behind its open pass switches (design failure 4.18),
   read -9.639 dBm with an IM3 slope of 3.49, 1.04 dB from -10.679 dBm at
   61ddb4c. At reltol 1e-5 the two circuits (546d15c and c4da7b7, one run
   each at tt, extracted core) read -10.620 and -10.610 dBm with slopes of
   3.07 and 3.08, so the circuit moved by 0.01 dB and the rest was the
   solver. The bench now runs at reltol 1e-5: 1075 s of processor time a
   run against 455 s, and its time-out is 60 minutes.

6.16 CI timed out with three configurations side by side
   The clean-clone CI run of 37f1fd9 failed after about 5,570 s of make
   check on time-outs alone: the core's gain at tt (10 minutes), the
   pair's iq and iq_idd runs at tt (15 and 10 minutes), and the single
   channel's start-up and selftest at tt (40 minutes). make check started
   the three configurations side by side, and each signoff run starts as
   many simulations as the machine has cores, so 8 cores carried up to 24
   runs, each at about a third of a core, against time-outs of about three
   times a run's processor time (6.13). The machine also ran slower than
   in the runs of the README's table: the core's gain bench at tt (signoff
   sim, extracted core) took 182 and 203 s of processor time alone against
   72 s, and 118 s in a later run. make check now runs the single
   channel's configuration with -j at three quarters of the cores and the
   other configurations one after another on the rest, beside it, so it
   never starts more runs than there are cores. In the clean-clone run of
   that change (7549c55), stopped after 4,400 s, every run held a whole
   core, and runs took about three times the table's processor time with
   every core busy: start-up 1,905 to 2,350 s (696 s in the table), selftest
   1,659 to 1,849 s at four corners (577 s), iq 434 to 670 s (183 s), and
   the gain bench 207 to 294 s (72 s). The selftest run at ff_cold reached
   its 40 minutes and was stopped, so each configuration now sets patience
   = 2, which doubles every time-out. The clean-clone run of c3b0c13
   passed: make check took 5,969 s and .ci/run 44,319 s of processor time,
   and the selftest run at ff_cold took 3,320 s of its 80 minutes.

7 Sequencer
-----------

7.1 Wait counter narrower than the longest wait
   The counter's width was taken from READY_CYCLES alone, so a larger
   FORGET_CYCLES or ATTACK_CYCLES lost its top bits. With waits of 20, 40
   and 6 cycles in the logic bench, the absent strobes of g1 and g0 came 8
   cycles after the code change instead of 40, before the IF had settled in
   the bench's model, and the mask read 1xx. The width now comes from the
   longest of the three waits.

7.2 Pins unknown in the field from time zero
   The first cut with test_enable drove the pins straight from flops with
   an asynchronous clear. In the logic bench's field case, with test_enable
   0 from time zero and no clock, the pins read x and its four checks
   failed (Icarus 13, RTL). Icarus runs an asynchronous
   clear only on an edge of test_enable, and a net that is 0 from time zero
   has none. Every pin is now gated by test_enable, and code selects
   user_code unless test_enable and the test flop are both high, so the
   pins are known with no edge and no clock.

7.3 Outputs after done read against a stimulus of the same edge
   The first run of the new logic bench failed "test, loop, pad low and code
   = user_code after done" in all 17 tester cases. The monitor read code on
   the falling clock edge, on which the bench also changes user_code, and
   code now follows user_code through a multiplexer, so the monitor could
   run before code had moved. The monitor reads on the rising edge, half a
   period after the stimulus.

7.4 Bench constructs refused by Icarus 13
   Icarus 13 refused a hierarchical reference to the analog model's
   latencies in a localparam, and a parameter that is an unpacked or a
   packed array. The strobe monitor reads the model's parameters in place,
   and the codes written with the clock stopped are slices of one vector.

8 Model
-------

Figures are from the model bench (``signoff sim signoff/nipreuse.toml model
--corner tt``) with the extracted core unless another run is named.

8.1 Noise analysis refused to run
   The first state deck kept only the vectors it read, and ngspice answered
   each ``.noise`` with "no data saved for Noise analysis; analysis not
   run" while the other analyses ran. The state deck now keeps every
   vector, and the command fails on that message.

8.2 Device noise added to seven times the total
   ngspice writes noise densities in V/sqrt(Hz) unless ``sqrnoise`` is set,
   so the device contributions summed to 9.99e-9 against an onoise_spectrum
   of 1.45e-9. The state deck sets ``sqrnoise``, and the reader checks that
   the device totals add up to the spectrum within 0.1%.

8.3 Noise plots taken from the wrong analysis
   With ``setplot previous`` after each one-point ``.noise``, the first
   write took the 905 MHz ``.ac`` plot and the next two took the noise of
   the run before, because a one-point noise run leaves a single plot. The
   deck now writes the current plot, and the reader checks each plot's type
   and frequency.

8.4 Two-point .ac returned one point
   ``ac lin 2 895e6 905e6`` wrote only the 895 MHz point. Each sideband now
   has a one-point run of its own.

8.5 Transconductor's third-order term below the simulator's noise
   From the third harmonic of a -30 dBm tone with the quad's source nodes
   held, a3 came out at +8.9 mS/V^2, and at -20 dBm at -6.4 mS/V^2, an IIP3
   of +10.5 and +12.0 dBm. The complementary pair is that linear, and the
   iip3 bench reads -10.4 dBm, so the transconductor is not what limits
   IIP3. The transconductor's series is taken at -20 dBm and printed, and
   the model's IIP3 comes from the third-order term of the current that
   enters the quad (source nodes free, -30 dBm), where the switch's current
   headroom acts. That series gave -14.0, -14.3 and -14.0 dBm at -30, -25
   and -20 dBm.

8.6 One-run transistor gain at a 40 ps step with 50 ns after each change
   The transistor gain of all three codes comes from one transient that
   changes the code after each window. With 50 ns between a change and the
   next window it read 0.028, 0.052 and 0.036 dB above the step bench
   (23.811, 18.017 and 12.180 dB at tt), and with 100 ns 0.028, 0.033 and
   0.030 dB. The bench leaves 100 ns. Steps of 40 ps and 50 ps took 122 s and
   118 s, because the LO edges set most steps, so the bench keeps 40 ps.

8.7 Third harmonic misread the quad's two-tone IM3
   The third-order term of the current that enters the quad was read from
   the 2.7 GHz harmonic of one -30 dBm tone, and gave IIP3 = -14.0 dBm at
   tt and -15.2 dBm at ss_cold, below the stretch limit of -15 dBm, against
   -10.4 dBm from the iip3 bench at tt. The quad's source nodes and the
   coupling networks give the nonlinearity memory, so the cubic term at 3f
   is not the one that makes IM3 at 2 f1 - f2. The block bench now drives
   two tones of equal power at 910 and 915 MHz (-40 and -35 dBm per tone,
   the iip3 bench's levels) with the quad held, and reads the current at
   905 and 910 MHz over the last 200 ns of each run (181, 182 and 183
   periods). b3 comes from I(905 MHz) = (3/4) b3 A^3 at -40 dBm, b1 is the
   910 MHz term less the cubic's (9/4) b3 A^3, and the IM3 slope between
   the two levels must lie within 0.5 of 3. At tt the model reads -11.57
   dBm with a slope of 3.12, 1.2 dB below the iip3 bench, and -11.88 dBm
   from the -35 dBm run alone. ss_hot, ff_cold, ss_cold and ff_hot read
   -12.34, -10.38, -12.65 and -10.32 dBm (slopes 3.10 to 3.18), and the
   command takes 143 to 173 s of CPU a corner. At -35 and -30 dBm the slope
   was 3.35 and b3 rose by 22%, so the upper level was lowered to the iip3
   bench's. Steps of 10, 20 and 40 ps gave -11.563, -11.571 and -11.594 dBm
   and a window from 125 to 325 ns gave -11.573 dBm, so the bench runs at
   20 ps (35 s) after 25 ns of settling. The remaining 1.2 dB has not been
   traced. The held quad leaves out the LO switching and the CMFB loop's
   response at the 5 MHz envelope.

8.8 Transconductor's a3 read while the gate networks settled
   The Taylor run started its tone at the operating point and read the
   harmonics from 5.5 to 11.05 ns, while the gate networks (2 pF x 10 kohm
   on the NMOS gates, 3 pF x 3 kohm on the PMOS gates) were still settling.
   Their transient reads as a third-order term, and it caused the sign
   change of 8.5. A copy of the Taylor deck at tt (blocks as schematic, core
   extracted) that ran each tone for 205 ns gave a3 = -6.45 mS/V^2 at
   -20 dBm and +8.85 mS/V^2 at -30 dBm in that early window, and -8.16 and
   -8.27 mS/V^2 over five periods from 100 ns, five time constants of the
   NMOS network. From 140 and from 200 ns a3 is -8.15 mS/V^2 at -20 dBm
   and -8.20 mS/V^2 at -30 dBm, so the settled series agrees within 1%
   between the levels and the transconductor's own IIP3 is +11.0 dBm at
   both. The Taylor run now
   keeps five periods from 140 ns, seven time constants, and a test checks
   that its window opens after five.

8.9 Model IIP3 1.2 dB below the iip3 bench
   The model read -11.57 dBm at tt against -10.40 dBm from the iip3 bench
   (design failure 8.7). Two runs at tt with the circuit and benches of
   commit 8f1d81c (circuit unchanged since ae7aeef, core extracted) placed
   the gap at the quad's input. The held two-tone bench in the other switch
   state gave -11.585 dBm against -11.571 dBm (slope 3.125 in both), so the
   choice of state accounts for 0.01 dB. The iip3 bench at the low code,
   with 11.6 dB less IF swing (12.17 against 23.80 dB of gain) and the same
   quad current, gave -10.58 dBm against -10.40 dBm at the top code (slopes
   3.12 and 3.12), so the differential IF side accounts for at most 0.18
   dB. About 1.0 dB therefore lies in the current that enters the quad,
   which is more linear with the LO switching than with one switch of each
   pair held on. The CMFB loop's response to the IF common mode is the same
   at both codes. In a copy of the held bench with 1 F holding the CMFB
   output, the model read -11.28 dBm, so the loop costs the held quad 0.29
   dB, and without it the held quad still reads 0.88 dB below the
   transistors. The full circuit was not run with the loop held. The model
   keeps the held quad, so its IIP3 reads about 1 dB low, on the safe side
   of the stretch limit, and the departure is stated with the model.

8.10 Model run voided by a stale operating-point message at ff_hot
   In the clean-clone CI run of e9246f5 the model voided its step run at
   ff_hot on 'doAnalyses: Too many iterations without convergence'. The
   transient ran to its end: the line came at the first 'stop when' pause,
   and the step bench's own run at ff_hot printed it too and passed. Its
   source was the operating point at zero supply, whose first Newton
   solve failed and which ended by dynamic gmin stepping: ngspice kept
   that solve's message and printed it at the pause. The solve failed
   because the single channel left the bias's Q outputs open, three nodes
   with no DC path. nipreuse now ties them to vdd, where each mirror is off
   (the model, cmfb and nmos_current benches do too), the operating point
   needs no gmin stepping, and the model reads gain errors of 0.07 to
   0.42 dB at ff_hot (signoff sim, model at ff_hot, commit 956ed1f, core
   extracted). The model keeps the line as a failure. Since 991f7fe the Q
   mirrors are their own cell, nip_biasq (section 2.11), and nip_bias has
   no Q outputs to tie.

9 I/Q pair
----------

Figures are from the pair's quadrature bench (``benches/quadrature.sp``,
LO buffer and divider as schematic into the gates of two extracted cores,
0.3 V LO at 1.80 GHz) with eight mismatch samples, unless named.

9.1 LO buffer's skew at 1.80 GHz
   At ss_cold the 1.62 V supply is below the two thresholds' sum, so the
   self-biased first stages run in weak inversion and their mismatch sets
   the skew between ckp's and ckn's rising edges, which the divider turns
   into I/Q phase error. The 900 MHz buffer (first stages 2/6 um) gave a
   sigma of 15 degrees at ss_cold (worst -40 degrees); first and second
   stages of 4/12 um gave 2.6 degrees; both at 8/24 um gave 1.73 degrees
   but 1.86 mA of LO path current at tt, over the 1.8 mA limit. The first
   stage is now 8/24 um into a 4/12 um second stage, with 390 fF of
   coupling and a minimum antiphase hold at stage three, and its last
   stage 4/10 um for the divider's clock inputs (commit 74c3278): sigma
   1.59 degrees at ss_cold and 1.687 mA at tt (commit 46216d1).

9.2 Phase error of -3.33 degrees at ss_cold
   Sample 8 of 8 at ss_cold reads -3.33 degrees against the limit of
   3 degrees (commit 46216d1); the other corners are met, ss_hot with
   0.27 degrees to spare. Copies of the run decks with the inner nodes
   saved put 1.04 degrees rms on the buffer's four stages (2.46 degrees
   in sample 8, all four stages the same way) and 0.92 degrees rms on the
   divider, half in the latch and half in the drivers' first inverters.
   Four attempts, each on a copy of 46216d1, eight samples at ss_cold and
   the nominal part at tt, were run and taken out again:

   1. Antiphase hold at stage three doubled (0.84/2.52 um): worst -3.23
      degrees, sigma 1.55, 1.719 mA at tt, no latching at 0.2 V of LO.
   2. Divider's clock inverters 2/6 um instead of 1/3 um: worst -3.46
      degrees, sigma 1.64, 1.728 mA; the divider's part did not shrink.
   3. Hold at stage two, 0.84/2.52 um: worst -3.14 degrees, sigma 1.48,
      1.730 mA; it changes the 900 MHz channel, whose rows were not run
      on it.
   4. Hold at stage two, 1.68/5.04 um: worst -3.03 degrees, sigma 1.42,
      1.803 mA, over the LO path's 1.8 mA limit.

   Each hold gains 0.1 to 0.3 degrees for 0.03 to 0.12 mA at tt, with
   0.11 mA left under the limit, so the row stays in the pending list.
   The levers left are a loop that returns the third stage's mean to the
   input's bias (about 0.65 degrees of the buffer's 1.04), and current
   taken back from the drivers for larger latches and first driver
   inverters.

9.3 Gain imbalance of -0.77 to +0.57 dB with mismatch
   The iq bench at tt with eight mismatch samples (commit 67ef94b, cores
   extracted) read a gain of I over Q of -0.77 to +0.57 dB against the
   limit of 0.2 dB, 6 of 8 outside, and an image rejection of 27.1 dB in
   the worst sample; the nominal part reads 0.005 dB. Each channel has its
   own NMOS gate-bias replica (1.38/0.25 um), mirrors, transconductors,
   quad and load, so the two gains carry independent mismatch although one
   reference feeds both. Attempt 1, on a copy: the replica made four
   parallel copies of the same device with four times the current (80 uA,
   so the same density), which halves its threshold spread. Six samples
   gave -0.55 to +0.59 dB (the added devices move the draws, so these are
   other parts), no clear gain on the spread, and the IF common mode
   drifted 33 mV across the window against 2 mV, so it was taken out, and
   the replica was wrongly judged not to be the main source: six other
   parts could not show it. Attempt 2 separated the sources on the same
   eight samples (iq bench at tt, copies of 5c8f487, cores extracted),
   each copy with the mismatch of some devices set to zero and every
   other device keeping its draw. The baseline read -0.77 to +0.57 dB.
   With nip_quad's or nip_bias's mismatch zeroed it read -0.74 to +0.55
   and -0.68 to +0.51 dB; with nip_gm's, -0.03 to +0.14 dB; with all six
   schematic blocks', -0.02 to +0.09 dB. Inside nip_gm, zeroing the CMFB
   amplifier, the common-mode reference or the sense resistors left -0.78
   to +0.60 dB at most, and zeroing the NMOS replica (xmrep) alone left -0.06 to
   +0.09 dB. Each channel's replica sets its own transconductors' gate
   voltage, so its threshold mismatch, estimated at about 9 mV at
   1.38/0.25 um and not simulated alone, moves
   one channel's current and gain. Fix: the pair joins both channels'
   gate-bias nodes into one node ibn, fed by both mirrors, so the two
   replicas share 40 uA and any mismatch between them moves both gains
   alike. The iq bench at tt with eight samples then read -0.13 to +0.10
   dB of imbalance and 38.5 to 68.0 dB of image rejection, both met
   (signoff sim, iq at tt, samples 8, on the fix, cores extracted; the
   moved devices give other draws, so these are other parts). make
   iq-mismatch at 65d1ec0 met both rows in all 40 samples of the five
   corners: -0.19 to +0.12 dB and 34.6 dB at worst (ss_cold). The single
   channel, with one replica, is unchanged.

