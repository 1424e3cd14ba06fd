.. ---------------------------------------------------------------------------
.. design_review.rst   design review findings and their coverage
.. ---------------------------------------------------------------------------

Design review of the nipreuse down-converter
============================================

1 Findings
----------

The plan was reviewed before design work by reviewers who saw only the
requirement and the plan. The table below keeps each finding with its
severity, the fix taken, and the test or run that covers it. The last
column says whether the covering test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 18 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - A detector design level of 200 mV peak differential gives trip_db of
       -18 dB at every corner, and the loopback cannot stay linear at that
       level (the quad's largest linear IF is 499, 252 and 127 mV at the
       three codes).
     - serious
     - The design level is 25 mV peak differential at the IF pins, and the
       loopback puts 50 mV there at every code. The preamp has about 20 dB.
     - trip bench (trip_error row) and selftest bench
     - trip bench runs at every corner with 8 mismatch samples. The
       selftest bench first measured 84 to 116 mV at the IF with the loop
       closed, because the tap table set the single-ended level at the RF
       pins to 50 mV / G_k. With the taps corrected (design failure 4.13) it
       reads 42 to 60 mV at the five corners (selftest bench at commit
       c7523fe) and returns pass_mask = 7 at each.
   * - DR2
     - At 1.98 V the supply passes 1.62 V at 8.18 us and the IF common mode
       follows the ramp to 9.92 us, so a 1 us start-up budget is impossible.
     - serious
     - Start-up budgeted as the ramp's remainder plus at most 0.15 us of lag.
       CMFB crossing near 5 MHz with slew above the ramp rate, gate networks
       below 30 ns, crossing time taken from the source.
     - startup bench (startup and lo_startup rows) at ff_cold and ff_hot
     - The startup bench runs at every corner. In the CI run of commit
       fcae6dd (extracted core) it gave 1.84 us at ff_hot and ff_cold, of
       which 1.82 us is the ramp's remainder. The CMFB crossing is 4.78 MHz
       at ss_hot.
   * - DR3
     - A PTAT drop across the load lifts V_DROP to about 0.46 V at the hot
       corners while the switch threshold falls by 0.15 V, so the switches
       reach triode and the gain falls by 5 to 8 dB.
     - serious
     - V_DROP is set by a temperature-stable current through a ratio of
       like resistors, and ff_hot is a locked corner.
     - gain bench (switch_margin_v printed), with the conversion_gain and iip3 rows
     - The gain bench prints the margin at every corner, from node voltages.
       In the CI run of commit fcae6dd (extracted core) the gain is 23.95 dB
       at ss_hot and 22.60 dB at ff_hot, and the smallest margin is 0.26 V
       at ff_hot.
   * - DR4
     - With the LO static the self-biased buffer sits at its trip point, all
       four switches conduct and the CMFB bench has no defined operating
       point.
     - moderate
     - Loop gain by Tian's method in a block bench (bias, transconductor,
       core, quad) with the switch gates held in each state through the LO
       buffer's output resistance.
     - cmfb bench (cmfb_phase_margin row), cmstep bench (make cmstep)
     - cmfb bench runs at every corner. The cmstep bench, a 30 uA
       common-mode step into the IF pins with the LO running, runs at every
       corner through make cmstep, outside CI, since no locked row reads it.
       Its overshoot of 4 to 5% agrees with the phase margin of 66 to
       68 deg.
   * - DR5
     - A threshold made as a bias current times a resistor is PTAT and moves
       the trip point 3.7 to 5.6 dB over temperature.
     - moderate
     - Threshold from a temperature-stable current through a replica of the
       preamp.
     - trip bench at every corner with samples
     - trip bench runs at every corner with 8 mismatch samples.
   * - DR6
     - A detector stuck at 'present' returns pass_mask = 7 because every
       strobe is taken with the tone on.
     - moderate
     - At each code one strobe is taken with the tap disconnected (expect
       absent) and one with it connected (expect present), and a separate
       loop pin closes the pass switch.
     - selftest bench, logic bench, logic fault
     - The loop pin is in the attenuator now. The logic bench returns a
       mask of 0 with the detector stuck at either level, and checks that
       each code's absent strobe comes before its present strobe. The
       planted logic fault, which passes a code on either strobe, makes
       logic_bench read six failed checks in a patched copy. The selftest
       bench strobes each code with the loop open and closed and prints the
       comparator's margin at every strobe. With the tester tone off it
       returned pass_mask = 0 (make selftest-toneoff, tt, before the taps
       were corrected, and again at commit adcea2f with three strobes a
       code). Its first run returned 4 at tt, because the hold
       forgot the doubled loopback tone more slowly than the sequencer
       waited (design failure 4.14); with the taps and the waits corrected
       it returns 7 at every corner.

1.1 Review of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut was read block by block and its CI was run on a clean clone.
The table below keeps the three findings of that review in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 18 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The CMFB amplifier slewed 6.8 pF of PMOS gate network with 6 uA, so
       every full-circuit bench waited 1.15 to 1.25 us at 10 to 20 ps steps
       before its window, about three quarters of the CI's CPU time. The
       loop crossed unity at 3.8 MHz at ss_hot, under the plan's 4 MHz.
     - serious
     - The amplifier gained two rectified boost paths, which add up to 16 uA
       of sourcing and 12 uA of sinking only when one side of its input pair
       carries three times the other, against 3.4 uA from the linear stage.
       The bias start-up was made faster. Measurement windows start at
       0.55 us instead of 1.2 us, and every full-circuit bench prints the
       common mode's drift across its window.
     - cmstep bench (cm_settle_us at every corner), cmfb bench
       (cmfb_phase_margin row, crossing printed), every full-circuit bench
       (cm_drift_mv printed), startup bench
     - In the CI run of commit fcae6dd (extracted core) the phase margin is
       66.3 to 68.1 deg in both switch states and the crossing 4.78 MHz at
       ss_hot. With make cmstep at the same commit the IF common mode settles
       0.23 to 0.39 us after the ramp's end, so the 0.3 us target is missed at tt,
       ss_hot and ss_cold and stays in the pending list (design failure
       1.12). The windows start at 0.55 us, and the largest drift across a
       window is 3.1 mV. CI took 1543 s, against 1751 s before, with the
       drawn core, its checks and the fault runs added. In the CI run of
       commit ae7aeef, with the model, the selftest bench, the logic and
       the flow added, the margin is 66.3 deg at the least, the largest
       drift 3.9 mV, and CI took 1371 s.
   * - R2
     - Two-tone levels of -35 and -30 dBm per tone gave an IM3 slope of 3.54,
       because at -30 dBm the two-tone envelope reaches compression.
     - moderate
     - The two-tone runs are at -40 and -35 dBm per tone, and the slope is
       still printed.
     - iip3 bench (iip3 row, im3_slope printed)
     - In the CI runs of commits fcae6dd and ae7aeef the slope is 3.12
       and the IIP3 -10.4 dBm at tt.
   * - R3
     - The gain bench read the quad's switch margin through device probes,
       which an extracted netlist does not have.
     - moderate
     - A replica of each switch in the bench sits at that switch's drain,
       gate and source voltages, copied by controlled sources that load
       nothing, and the margin is the switch's drain-source voltage less the
       replica's saturation voltage.
     - gain bench (switch_margin_v printed), on the extracted core too
     - In the CI run of commit fcae6dd the gain bench prints the margin on
       the extracted core at every corner, 0.26 V at the least (ff_hot), and
       0.27 V in the CI run of commit ae7aeef at a 40 ps step.

1.2 Review of the built specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole design was read again once every row of the specification was
met, and its CI was run on a clean clone. The table below keeps the five
findings of that review in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 18 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R4
     - A code whose gain was too high always passed, because each tap is
       tied to its own code and the detector has one threshold: a low-code
       shunt switch stuck open gives the top gain, about 200 mV at the IF
       against a 25 mV threshold, and the mask stayed 7. A code 6 dB short
       passed at ss_cold, where the loop-closed IF of 52.0 to 60.4 mV fell
       to 26 to 30 mV, above most trip points.
     - serious
     - A switched pad ahead of the taps weakens the tone by 5.0 to 5.5 dB,
       and each code gets a third strobe with the pad in, which must read
       absent. The strobes run absent, weakened, own level. The taps put
       about 38 mV on the IF at tt (since commit d7a9a3d, under R13, a pad
       of 5.6 to 6.1 dB and about 41 mV), and the detector's preamp pair (four
       times the area) and comparator pair (twice) cut the trip point's
       spread with mismatch from a sigma of 0.6 dB to 0.4 dB.
     - selftest bench at every corner (selftest row, margins of each kind
       of strobe printed), make coverage at ss_cold and ff_hot, make
       selftest-mismatch at ss_cold, trip bench (trip_error row)
     - At commit 5a2f7a1 the selftest bench returns 7 at every corner, with
       x (the own-level margin) of 1.30 to 3.78 dB, and x over the corners
       and the trip bench's samples is estimated at 0.84 to 4.37 dB (3.53 dB
       wide, datasheet section 6). make selftest-mismatch at ss_cold returned 7 in all eight samples, with x of 1.26 to 4.09 dB and a least weakened margin of 0.37 dB (commit d9cc9eb).
       make coverage caught all 25 single faults (shunt switches, decode
       outputs, pass switches, taps, pad, preamp, comparator) at ss_cold and
       ff_hot, with no escape (coverage record, circuit of 5a2f7a1).
   * - R5
     - The code reached g2..g0 only through a flop on the tester clock, with
       a synchronous reset. In the field the clock is stopped, so test or
       loop could come up high from power-up and a new user_code never
       reached the pins.
     - serious
     - An asynchronous test_enable, tied low in the field, clears every
       flop and gates test, loop, pad and strobe low, and the code pins
       follow user_code combinationally outside the test.
     - logic bench (logic_bench row): a field instance with no clock and
       test_enable low from time zero, user_code changed during the
       sequence and after done with the clock stopped, test_enable dropped
       at six points, the unknown-output check from time zero
     - The logic bench runs 249 checks with no failure (commit 53a08b4),
       and the selftest bench holds test_enable low from power-up to 455 ns
       at every corner. The flow routes the new sequencer with 0.109 ns of
       slack (hold at the fast corner) and no violation (commit ef58316).
   * - R6
     - The logic bench passed its own copies of the waits to the sequencer
       and checked the strobes against the same copies, so shortened
       defaults passed, and its model's ready latency was below the 1.46 us
       measured at ss_cold.
     - serious
     - The bench instantiates the sequencer with its own defaults, against
       a model whose latencies are the slowest that the selftest bench
       measured plus 10%.
     - logic bench; the planted fault seq_short_wait (ready wait of 12
       cycles), which logic_bench must catch
     - The model takes ready 1.64 us, forget 0.60 us and attack 160 ns plus
       10%, the slowest of the selftest bench at five corners and of its
       eight mismatch samples at ss_cold (circuit of 5a2f7a1). The fault
       gives 41 failed checks in a patched copy, and the either-strobe fault
       11 (commit 53a08b4). An attack wait of one cycle, tried in a copy
       and not kept as a fault, gave 31 failed checks.
   * - R7
     - The specification's model takes IM3 from the transconductor's
       third-order series, while the model's gain reduces to the quad's
       admittance and its IIP3 comes from a two-tone run of the quad's input
       current, which was not said; a3 was taken while the gate networks
       still settled.
     - serious
     - Departure stated in the README and the datasheet (section 7) with
       both figures; harmonics taken from 140 ns, seven time constants of
       the slower gate network; the 1.2 dB IIP3 gap traced by two runs.
     - model bench (model rows at every corner), the model record
       (doc/model.rst)
     - At commit 8f1d81c the transconductor's own IIP3 is +10.3 to
       +11.7 dBm over the corners and a3 is negative at every corner once
       settled. The held quad in the other switch state and the iip3 bench
       at the low code place about 1.0 dB of the gap on the quad's input
       side. Under the PMOS coupling fault the model's gain falls from
       24.11 to 10.57 dB at tt.
   * - R8
     - Guard rings tied by li alone, no end dummies on the quad rows, each
       IF node coupled three to four times more to one LO phase than the
       other, and the extracted core put the LO at -78 dBm on the RF port.
     - moderate
     - Rings tied on metal 1 along their length, a dummy at both ends of
       each quad row, LO buses with stubs of the opposite phase and two
       centred IF straps, named constants from the kit's rules.
     - core sign-off (DRC and LVS in signoff/core.toml), the coupling
       record and the loleak bench (make loleak), the layout record
       (doc/layout.rst)
     - On layout commit af5ed4e DRC is clean in KLayout and Magic and LVS
       matches; ifp couples 0.817 and 0.821 fF and ifn 0.375 and 0.375 fF
       to lbp and lbn, and the LO at the RF pins is -120.7 dBm at tt. The
       quad dummies add about 15 um2 of drain area to ifp only, which was
       not simulated as an imbalance.

1.3 Review of the self-test repairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The self-test, sequencer, model notes and layout repairs were read again
at commit a630425, and its CI was run on a clean clone (green, 1836 s for
make check and 13,600 s of processor time on 8 cores). The table below
keeps the five findings of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 18 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R9
     - CI took 30.6 minutes and 13,600 s of processor time on 8 cores, over
       the 30-minute aim before the I/Q pair adds about 3,000 s, and a
       2-core machine would need about 6,900 s.
     - serious
     - Cuts only where the review of the cuts (section 1.4) allows, each
       bench's processor time measured alone before any figure is set, and
       CI printing its own processor time.
     - .ci/run (wall and processor time), the README's CI table
     - In the CI run of abbc9f6 on a clean clone make check took 1673 s
       and .ci/run 12,414 s of processor time on 8 cores, both
       configurations SIGNOFF PASS. The iip3 bench runs at 20 ps (455 s a
       run against 603 s at 10 ps, -10.679 against -10.701 dBm). The
       benches measured alone at tt sum to 11,947 s, so the pending list
       keeps the 20-minute target (about 9,600 s), and a 2-core machine
       needs about 105 minutes. A second clean-clone run, of 61ddb4c, took
       1737 s and 12,785 s with every figure unchanged.
   * - R10
     - Both quad rows ended in dummies tied to ifp, so ifp carried about
       15 um2 more drain diffusion than ifn, and the imbalance was not
       simulated.
     - moderate
     - The second quad row has ifp with ifn and xp with xn exchanged, so
       its end strips and dummies are on ifn and each IF node has five
       drain strips.
     - core sign-off (DRC, LVS), the offset row at tt with its eight
       samples and make loleak on the new layout, the layout record
       (doc/layout.rst, section 3.1)
     - On layout 7185832 each IF node has 14.025 um2 of extracted drain and
       source area (21.450 and 3.300 before), DRC is clean and LVS matches
       (signoff run signoff/core.toml, SIGNOFF PASS). The offset samples at
       tt read 0.48 to 11.22 mV (0.39 to 4.98 mV before; the same seeds now
       fall on other switch fingers, and one run without mismatch gave
       -0.012 mV against -0.015 mV), and the LO at the RF pins -120.07 dBm
       against -121.67 dBm. The switches of each pair, not each switch,
       now share a centroid; no gradient was simulated.
   * - R11
     - The iip3 row moved from -10.4 to -10.8 dBm at tt between the CI runs
       of 8f1d81c and 2176490, with no cause recorded.
     - moderate
     - None to the circuit. The cause is recorded (design failures,
       section 6.15), and the bench's limits are stated with it.
     - one iip3 run at tt a commit, extracted core
     - The CI figures were confirmed (8f1d81c -10.398 dBm, 2176490
       -10.784 dBm). At the bench's reltol of 1e-4 the move fell at 5a2f7a1
       (-10.487 to -10.784 dBm), whose taps sit behind open switches and
       whose gain and IF fundamentals equal its parent's to 0.0002 dB: at
       reltol 1e-5 the two read -10.624 and -10.634 dBm. At 1e-5 the real
       move is 0.24 dB, 0.14 dB at d82d49a (the detector's larger input on
       the IF pins: that commit with its parent's detector reads -10.374
       dBm) and 0.07 dB at e472325 (the balanced LO routing, of which the
       end dummies take 0.01 dB). The CI run of c4da7b7 read -9.639 dBm,
       1.04 dB of solver error (the circuit moved 0.01 dB at reltol 1e-5),
       so the bench now runs at reltol 1e-5 (design failures, section
       6.15).
   * - R12
     - The logic bench ran only the defaults' waits, so a counter sized for
       the defaults passed it, and the selftest bench failed only when
       ready never rose, so a ready wait shorter than the ready time let
       the first strobe read the cleared 'absent'.
     - moderate
     - The selftest bench fails when a strobe reaches clk before ready,
       after printing the mask. The waits and the logic bench's model use
       one margin of 20% over the slowest time with mismatch, with one IF
       half-period added first on the hold's latencies. The logic bench
       runs a second elaboration with waits of 40, 70 and 34 cycles, beyond
       the 5-bit counter of the defaults, and a planted fault sizes the
       counter from the ready wait alone (design failure 7.1).
     - selftest bench at every corner, logic bench (logic_bench row), the
       faults seq_short_wait and seq_counter_width, a patched copy of the
       selftest bench run by hand
     - The logic bench runs 349 checks with no failure (245 on the
       defaults, 100 on the long waits, 4 in the field). On copies
       seq_short_wait gives 41 failed checks, seq_counter_width 12 and
       seq_pass_on_either_strobe 15 (commit fb8e113). A copy with the ready
       wait at 12 cycles (the seq_short_wait patch) gave pass_mask = 7 at
       ss_cold, and the bench stopped on strobe 1 coming before ready.
   * - R13
     - At ff_hot the own-level margin over eight samples of a seed outside
       the project was 0.56 to 2.82 dB (1.30 dB nominal), and at ss_cold
       the least weakened margin was 0.37 dB of eight; the false-reject
       share was not recorded.
     - moderate
     - make selftest-mismatch runs ss_cold and ff_hot and judges the mask
       of every run; the share of good parts that fail is estimated from
       the samples, and the levers are named with numbers (datasheet,
       section 6).
     - make selftest-mismatch
     - At commit fb8e113 (extracted core of layout 7185832) 17 of 18
       masks were 7. Sample 7 at ff_hot gave 0 (design failure 4.18). The
       least weakened margin at ss_cold was 0.42 dB and the least
       own-level margin at ff_hot about -0.19 dB, and a normal fit
       estimated 3.0% of good parts failing at ss_cold and 2.0% at ff_hot,
       against 0.1%. Commit d7a9a3d made the pad 0.6 dB stronger and the
       taps 0.6 dB higher (design failure 4.18, attempt 1). Its circuit
       gave 18 masks of 7 in make selftest-mismatch, a least weakened
       margin of 0.40 dB at ss_cold and a least own-level margin of
       0.93 dB at ff_hot, about 2.1% and 0.04% of good parts failing; the
       pending list keeps the ss_cold figure, and the datasheet (section 6)
       names the levers with numbers. make coverage on the same circuit
       caught all 25 single faults at ss_cold and ff_hot (coverage
       record).

1.4 Review of the processor-time cuts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before any cut, a reviewer read the plan of cuts against the circuit, the
benches, the design failures and a stored selftest waveform. The table
below keeps its five findings, each a bound on what a cut may do, with
what was done under it.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 18 16

   * - ID
     - Failing case
     - Severity
     - Bound
     - Check
     - Status
   * - CPU1
     - The hold charges only on the IF peaks, every 100 ns, and an attack
       wait of 2 cycles misses the second peak for a slow part at another
       IF phase.
     - serious
     - ATTACK is not cut, and a wait built on IF peaks gets one IF
       half-period added before any margin.
     - selftest at four tone phases at ss_hot and ff_hot with mismatch,
       before any change to ATTACK
     - ATTACK stays at 4 cycles (0.4 us against a bound of 0.31 us with the
       half-period). The check was not run, because ATTACK was not changed.
   * - CPU2
     - A forget wait of 8 cycles starts the next weakened climb 26 to 30 mV
       higher and would leave the 0.37 dB sample at ss_cold about 0.1 dB.
     - moderate
     - No wait lowers the following strobe's margin below 0.37 dB weakened
       at ss_cold with mismatch and 1.30 dB own-level at ff_hot nominal.
     - selftest bench at ss_cold, make selftest-mismatch at ss_cold and
       ff_hot
     - FORGET stays at 14 cycles. A ready wait of 18 cycles lowered every
       weakened margin at ss_cold (least 1.351 to 1.300 dB, design failure
       6.12) and was withdrawn. With the waits of a630425, the least
       weakened margin with mismatch at ss_cold is 0.42 dB. The own-level
       margin at ff_hot nominal is 1.26 dB on the balanced layout of R10,
       which changes no wait.
   * - CPU3
     - A ready timer 2.5 times faster strobes at 0.9 us with 6.5% of the
       preamp gates' step left, and a good part reads present at its
       absent strobe.
     - serious
     - The first strobe stays at least 1.5 us after test unless the preamp
       gates are precharged while the detector is not ready.
     - selftest at ss_hot with mismatch, trip row
     - The first strobe stays 2.0 us after test, and no precharge was
       added, so the check was not needed and not run.
   * - CPU4
     - READY gave 22% over the slowest ready time while the analog model
       accepted 10%, and the bench could not see a strobe before ready.
     - moderate
     - As R12.
     - selftest bench, logic bench
     - As R12: one margin of 20% for the waits and the model.
   * - CPU5
     - The start-up bench's 13 us and 50 ps are fixed by its definition and
       design failure 6.1, and the safe cuts add up to about 1,000 to
       1,400 s, so a figure of 10,000 s had no source.
     - moderate
     - The processor-time figure is set from a table of each bench measured
       alone.
     - the README's CI table
     - The README's CI table gives each bench's processor time a run at tt
       with its runs in CI, 11,947 s in all against 12,414 s measured in
       the CI run of abbc9f6. The cuts taken save about 120 s (the iip3
       step); the start-up bench is unchanged. After the CI run of c4da7b7
       the iip3 bench runs at reltol 1e-5 (1075 s a run), and the table
       sums to 12,567 s (design failure 6.15); with the trip bench's
       seventh run (design failure 4.19) it sums to 12,679 s.

1.5 Review of the I/Q pair's plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A reviewer read the plan of the I/Q pair (architecture, section 8) with
runs of the 900 MHz LO buffer at 1.81 GHz and a feasibility run of a
static divider outside the project. The table below keeps its five
findings with the run or test that covers each in the pair's first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 18 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Check
     - Status
   * - IQ1
     - A loopback at 6.02 dB over the trip point, weakened by 6.02 dB,
       left no window for a good part and a one-step fault.
     - serious
     - Loopback re-centred, the weakened strobe through one pad below the
       step, strobes absent, weakened, own level.
     - selftest bench at every corner, make coverage
     - The single channel's self-test: pass_mask = 7 at the five corners
       in the CI runs, and 25 of 25 faults caught by make coverage at
       ss_cold and ff_hot (commit d7a9a3d). The pair's own loopback is not
       built; it comes with the drawn pair (architecture, section 8.2).
   * - IQ2
     - The 900 MHz LO buffer at 1.81 GHz and ss_cold latched from 0.15 to
       0.2 V, skewed by 9 degrees from 0.25 V and swung 0.67 V from 0.3 V.
     - serious
     - First stage redesigned for 1.81 GHz; every row at 0.3 V, the phase
       error at 0.2 V recorded.
     - quadrature bench at every corner with mismatch, iq_toggle at 2.2 GHz
     - The redesigned buffer (first stage 8/24 um) gives a nominal phase
       error under 0.03 degrees at every corner and 0.00005 degrees at
       0.2 V at ss_cold, and the divider divides at 2.2 GHz from all four
       states (commit 46216d1). With mismatch ss_cold reaches -3.33
       degrees against 3 (design failure 9.2); pending.
   * - IQ3
     - The LO path would draw about 1.5 mA and the pair 6.8 mA on ff,
       against a 1.5 mA and 6.5 mA budget.
     - serious
     - Budget stage by stage; LO path 1.3 mA target, 1.8 mA limit; pair
       5.6 mA target, 7.0 mA limit on each process.
     - quadrature (lo_idd_ma), iq_idd
     - LO path 1.687 mA at tt (buffer 0.940, latches 0.238, drivers 0.508;
       commit 46216d1), within its limit and over its target; the pair
       6.72 mA on the ff process at 1.8 V and 27 C (commit 61b4b1c).
   * - IQ4
     - The iq bench with every corner and sample would take CI over 30
       minutes, and the pair's start-up cannot fit.
     - moderate
     - iq at tt, ss_cold, ff_hot and 8 samples at tt; CPU measured before
       it joins CI; full mismatch and start-up as recorded make targets.
     - CI wall time recorded
     - The pair's benches take about 3,500 s in CI (pair record, section
       6); make iq-mismatch and make iq-startup run outside CI and were run
       once at 01fd7d9 (pair record, section 7: start-up at most 1.842 us
       at ff_hot; 45 runs, the imbalance and image-rejection rows missed with
       a replica for each channel, before design failure 9.3's fix), and
       make iq-mismatch again at 65d1ec0 (every row met in all 45 runs).
       CI's time is in the pair record and the README.
   * - IQ5
     - The slave's true outputs would make Q lead I at the IF and put the
       wanted tone at -5 MHz of I + jQ.
     - moderate
     - Q drivers take the slave's inverted outputs; the bench checks the
       sign of the wanted tone.
     - iq bench, measurement tests
     - nip_lodiv drives Q from the slave's inverted outputs; the iq bench
       reads the wanted tone at +5 MHz (image rejection 51.0 to 70.5 dB
       nominal, CI run of 991f7fe), its post step prints nothing and fails when the wanted
       tone is not the larger, and tests/cases/test_iq.py checks a swapped
       pair fails (pytest, 151 passed).

2 Departures from the plan's budgets
------------------------------------

The design departs from the reviewed budgets in the ways listed below.
None of them changes a block, a port or a mode, and none has been through
a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Plan
     - Design
     - Reason
   * - Core transconductors at L = 0.15 um
     - L = 0.25 um
     - At L = 0.15 the PMOS gm/gds is 8, which sends a third of the RF
       current into the source node instead of the quad.
   * - R_L = 2 kohm, I_REM = 0.2 mA
     - R_L = 2.36 kohm, I_REM = 0.17 mA at the same 0.4 V drop
     - Gain margin at ff_hot (failure 1.3 of the design failures).
   * - Gain shunts of 2 R_L and 2 R_L / 3
     - Shunts of their own 1.9 kohm unit
     - The IF node carries more load than R_L (failure 1.5).
   * - CMFB reference I_CM x R_CM with R_CM matched to R_L
     - 8/9 of (vdd - V_DROP) from a divider and a temperature-stable current,
       compared with 8/9 of the IF common mode
     - The amplifier's input pair needs the lower level at 1.62 V
       (failure 1.2).
   * - CMFB slew of at least 5 V/us at the PMOS gates
     - About 2.5 V/us, from boost currents of 16 uA up and 12 uA down into
       6.9 pF
     - A stronger boost limit-cycles with the 7 ns IF pole in the loop
       (failure 1.9).
   * - IF common mode within 1% 0.3 us after a 100 ns ramp
     - 0.23 to 0.39 us (make cmstep at commit fcae6dd, extracted core)
     - The bias core itself settles 0.14 to 0.25 us after the ramp
       (failures 2.10 and 1.12). Listed in the pending list.
   * - Common-mode step with the LO running in CI if it fits
     - make cmstep, outside CI
     - signoff runs only benches that a locked row reads, and CI already
       exceeds the project's 20-minute target (design failure 6.7).
   * - Model IM3 from g3 and the quad's current headroom
     - IIP3 from the third-order term of the current that enters the quad,
       with the quad held and its source nodes free, read from two-tone IM3
       at 905 MHz; the transconductor's own series is printed beside it
     - The transconductor alone gives +11 to +14 dBm, 20 dB above the iip3
       bench (failure 8.5). The two-tone term gives -12.7 to -10.3 dBm,
       1.2 dB below the iip3 bench at tt (failure 8.7).
   * - eta about 0.85
     - 0.75 to 0.82 over the corners (model bench)
     - The source nodes of the quad carry the drains of both transconductors.
   * - Model bench of 20 CPU minutes over five corners, with three
       transistor gains a corner
     - 143 to 173 s a corner, with one transient that steps the code down
       after each window
     - Three runs of 0.95 us at 20 ps take 310 s a corner (failure 8.6).
   * - Self-test sequence of at most 10 us, 30 CPU minutes over five corners
     - 67 cycles of the 10 MHz tester clock (6.7 us), a 7.3 us run at a
       100 ps step, 380 to 550 s a corner
     - The waits come from the detector's timing in the selftest bench
       (failure 4.14), and the 100 ps step gave the decisions of a 50 ps
       run at tt.
   * - Gain and step benches at 20 ps
     - 40 ps, and the three codes of the step bench in one run
     - Within 0.04 dB of 20 ps at tt in about half the CPU time, which CI's
       30-minute aim needed with the model and the selftest bench added.
