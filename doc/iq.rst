.. ---------------------------------------------------------------------------
.. iq.rst   design record of the I/Q pair nipreuse_iq
.. ---------------------------------------------------------------------------

nipreuse_iq I/Q pair
====================

1 Description
-------------

nipreuse_iq places two channels of the down-converter, each a
transconductor (nip_gm), a drawn core (nip_core) and a quad load
(nip_quad), behind one RF termination (nip_term), and drives them from one
LO path: the self-biased LO buffer (nip_lobuf) clocked at 1.80 GHz, twice
the LO frequency, into a static master-slave divide-by-two (nip_lodiv)
that gives the four phases at 900 MHz. One bias block (nip_bias, with
the Q channel's mirrors in nip_biasq) feeds both channels from one
reference. Each channel keeps its own CMFB loop.
The architecture (section 8, I/Q pair) sets the plan, and the design
review's rows IQ1 to IQ5 its repairs. This is a first cut: its rows are
the project's own and live in ``signoff/iq.toml``, with the limits of the
architecture (section 8.3), written once at the start and never eased.
The pair's loopback self-test is not built; it comes with a drawn pair.

The pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V analog supply and ground
   * - vddlo
     - supply
     - LO path supply (buffer, divider and drivers)
   * - rfp, rfn
     - input
     - RF input, 100 ohm differential, shared by both channels
   * - lo2p, lo2n
     - input
     - LO at 1.80 GHz, AC-coupled, 0.3 V peak from 50 ohm per side
   * - ifip, ifin
     - output
     - I channel IF, 5 MHz
   * - ifqp, ifqn
     - output
     - Q channel IF, 5 MHz, lagging I by 90 degrees for an RF above the LO
   * - g0, g1, g2
     - input
     - Gain code, one-hot, to both quads

2 Blocks
--------

The table below lists the new and changed cells.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Cell
     - File
     - Contents
   * - nip_term
     - spice/term.sp
     - 2 x 50 ohm res_high_po, centre tap grounded, moved out of nip_gm;
       both tops instantiate it
   * - nip_gm
     - spice/gm.sp
     - AC coupling, gate bias and CMFB, without the termination
   * - nip_lobuf
     - spice/lobuf.sp
     - First stage 8/24 um into a 4/12 um second stage, 390 fF coupling,
       minimum antiphase hold at stage three, last stage 4/10 um; the single
       channel runs it at 900 MHz
   * - nip_lodiv
     - spice/lodiv.sp
     - Two differential transmission-gate latches, the master clocked by
       ckp alone and the slave by ckn alone, each with its own clock
       inverter; the Q drivers take the slave's inverted outputs; four
       drivers (1/3 then 4/12 um), each for one quad's two gates
   * - nip_bias
     - spice/bias.sp
     - The single channel's bias, with its mirror gates (pgate, pcasc,
       ncasc, ctat) brought out as ports for the Q channel's mirrors
   * - nip_biasq
     - spice/biasq.sp
     - The Q channel's mirrors (ibn_q, ibcm_q, ibota_q) on nip_bias's
       mirror gates, copies of the I channel's; only the pair holds it
   * - nipreuse_iq
     - spice/nipreuse_iq.sp
     - The top of the pair, not a listed cell

3 Design
--------

3.1 Quadrature
~~~~~~~~~~~~~~

The master latch becomes transparent on ckp's rising edge and the slave
on ckn's, so the I phases change at ckp's rising edges and the Q phases at
ckn's, and the I/Q phase depends on the skew between the two rising edges
and not on either clock's duty. The slave changes a quarter LO period after
the master; its inverted outputs drive the Q quad, so LO_Q leads LO_I by
90 degrees and, for an RF above the LO, Q lags I at the IF and the wanted
tone lies at +5 MHz of I + jQ (review IQ5). Every state of the two latches
lies on the one cycle, so the order does not depend on the starting state;
the iq_toggle bench starts four copies of the path from the four states.

One picosecond of skew is 0.32 degrees at 900 MHz. At ss_cold the 1.62 V
supply is below the two thresholds' sum, and the buffer's self-biased
first stages run in weak inversion, where their mismatch sets most of the
skew. The first stage was made 8/24 um for its area, with a half-size
second stage so that it swings further (design failures, section 9.1).

3.2 Bias
~~~~~~~~

Both channels' transconductor, CMFB and amplifier currents are mirrored
from one beta multiplier. The NMOS transconductor current still follows
the constant-gm reference, 0.787 mA per side at ss_cold and 1.317 mA at
ff_hot: a temperature-stable reference held it within 10% of 1.0 mA but
widened the gain's spread over the corners by 1.3 dB, which the single
channel's self-test cannot take (design failures, section 1.13; pending
list).

The Q channel's mirrors are their own cell, nip_biasq, on nip_bias's
mirror gates, so the single channel's bias carries no Q gate load: with
them inside nip_bias, its IF common mode drifted 46.9 mV across the gain
bench's window at ss_hot (design failures, section 2.11). The two
channels' NMOS gate-bias nodes are one node, ibn, fed by both ibn mirrors
into both channels' replicas. A replica for each channel set most of the
I/Q gain imbalance, since its threshold mismatch moves only its own
channel's current; on one node the replicas' mismatch moves both gains
alike (design failures, section 9.3).

4 Budgets and results
---------------------

The table below sets each budget of the architecture (section 8.3)
against the first cut's figures, from the pair's configuration in the CI
run of commit 991f7fe on a clean clone (``signoff run signoff/iq.toml``,
SIGNOFF OPEN), with the Q mirrors in nip_biasq and the two channels'
replicas on one node. The CI run of 991f7fe, with a replica for each
channel, read -0.77 to +0.57 dB of imbalance and 27.1 to 40.8 dB of image
rejection over the eight samples at tt, both missed. The buffer, divider, bias, transconductors and quads are
schematic and the two cores extracted in every bench that holds them.

.. list-table::
   :header-rows: 1
   :widths: 24 14 20 26 16

   * - Quantity (row)
     - Target
     - Limit
     - First cut
     - Run
   * - Conversion gain, each channel, top code (iq_gain_i, iq_gain_q)
     - 23.5 dB typical
     - >= 20 dB at tt, ss_cold, ff_hot
     - 22.66 to 24.79 dB (I 22.657, Q 22.658 at ff_hot)
     - iq bench, CI run of 991f7fe
   * - Gain imbalance, 8 samples at tt (iq_imbalance)
     - <= 0.1 dB
     - <= 0.2 dB
     - -0.13 to +0.10 dB; 0.007 dB nominal
     - iq bench, CI run of 991f7fe
   * - Phase error at the IF, 8 samples at tt (iq_phase_error)
     - <= 1.5 deg
     - <= 3 deg
     - -0.74 to +1.35 deg
     - iq bench, CI run of 991f7fe
   * - Image rejection, nominal (iq_irr)
     - >= 35 dB
     - >= 30 dB at tt, ss_cold, ff_hot
     - 51.0 dB (ss_cold) to 70.5 dB (ff_hot)
     - iq bench, CI run of 991f7fe
   * - Image rejection, 8 samples at tt (iq_irr_mismatch)
     - >= 35 dB
     - >= 30 dB
     - 38.5 to 68.0 dB
     - iq bench, CI run of 991f7fe
   * - LO phase error at the quad gates, 8 samples at every corner
       (quadrature_phase_error)
     - <= 1.5 deg
     - <= 3 deg
     - -3.33 deg at ss_cold (sample 8); -2.73 to +2.07 deg at ss_hot,
       within 1.62 deg at the others. Not met at ss_cold
     - quadrature bench, CI run of 991f7fe
   * - LO phase error at 0.2 V of LO, ss_cold (stretch row)
     - recorded
     - 3 deg, not gated
     - 0.00005 deg, nominal
     - quadrature bench, CI run of 991f7fe
   * - Divider at 2.2 GHz, ss_cold (divider_toggle)
     - divides
     - divides from every state
     - divides_correctly = 1, four starting states
     - iq_toggle bench, CI run of 991f7fe
   * - LO path current at tt (lo_path_current)
     - <= 1.3 mA
     - <= 1.8 mA
     - 1.687 mA. Target not met
     - quadrature bench, CI run of 991f7fe
   * - Supply of the pair, 1.8 V and 27 C (iq_supply_current)
     - <= 5.6 mA typical
     - <= 7.0 mA on each process
     - 5.64 to 6.72 mA, the greatest on the ff process
     - iq_idd bench, CI run of 991f7fe
   * - Input match at 905 MHz (iq_input_match)
     - <= -18 dB
     - <= -15 dB
     - -18.58 dB (tt) to -17.13 dB (ff_hot). Target not met at ff_hot
     - iq_s11 bench (.ac estimate), CI run of 991f7fe
   * - Start-up on a 10 us ramp
     - as the single channel
     - 2 us, recorded, not gated
     - 0.040 us (ss_cold) to 1.842 us (ff_hot), set by the IF common
       modes (section 7.1)
     - make iq-startup at 01fd7d9, a replica for each channel and the
       Q mirrors in nip_bias; not rerun

The iq bench's IF common mode drifted 6.5 mV across its window at
ss_cold, against 1.9 mV at tt (1.6 to 2.5 mV over the eight samples) and
0.1 mV at ff_hot in the CI run of 991f7fe, and 13.5 mV at ss_cold in the
CI run of 01fd7d9; make iq-mismatch at 65d1ec0 read 31 to 43 mV over
the samples at ss_hot (section 7.2). The pair's bias carries
the Q mirrors' gate load, which slows its settling after the 100 ns
supply ramp (design failures, section 2.11); the single channel's bias no
longer does. No row reads the drift.

5 LO path, stage by stage
-------------------------

The table below gives the LO path's current at each stage, from the
quadrature bench at tt (commit 46216d1, 0.3 V LO at 1.80 GHz into two
extracted cores' gates), against the architecture's estimate. The latches'
share was taken from a copy of the divider with its drivers on a supply of
their own.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage
     - Estimate (mA)
     - tt (mA)
     - ss_cold, ff_hot (mA)
   * - Buffer at 1.80 GHz, into the divider's clocks
     - 0.84
     - 0.940
     - 0.652, 1.850
   * - Latches with their clock inverters
     - 0.13
     - 0.238
     - 0.654, 0.853 (with the drivers)
   * - Four drivers
     - 0.68
     - 0.508
     -
   * - Whole LO path
     - about 1.5 (target 1.3, limit 1.8)
     - 1.687
     - 1.307, 2.704

The path meets its 1.8 mA limit at tt and misses the 1.3 mA target. The
skew's sources at ss_cold, from copies of the run decks with the inner
nodes saved (seven of the eight samples), are given below as the rms over
the samples of each stage's I-minus-Q delay less the nominal.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Stage
     - rms (deg)
     - Sample 8 (deg)
   * - Buffer stage 1
     - 0.29
     - -0.62
   * - Buffer stage 2
     - 0.52
     - -0.95
   * - Buffer stage 3
     - 0.31
     - -0.61
   * - Buffer stage 4
     - 0.23
     - -0.27
   * - Latch
     - 0.50
     - -0.54
   * - Driver, first inverter
     - 0.46
     - -0.12
   * - Driver, output stage
     - 0.28
     - -0.13
   * - Buffer, all stages
     - 1.04
     - -2.46
   * - Divider, all stages
     - 0.92
     - -0.79

The divider's phases run a duty of 53.6% (tt) to 56.8% (ss_cold), because
a latch's rising and falling outputs take different paths; no row limits
it, and the I/Q phase does not depend on it.

6 Benches and CI
----------------

The table below lists the pair's benches, their runs in CI and the
processor time of one run at tt, measured alone with ``/usr/bin/time``
around ``signoff sim signoff/iq.toml BENCH --corner tt`` (one run each).

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 16 16

   * - Bench
     - Runs in CI
     - Simulated time
     - Processor time a run (s)
     - In CI (s)
   * - iq
     - 11: tt, ss_cold, ff_hot and 8 samples at tt
     - 0.95 us at 40 ps
     - 183
     - 2013
   * - quadrature
     - 81: 8 samples at 5 corners, 1 at 0.2 V of LO, and the 40 of the
       divider fault
     - 30 ns
     - 13
     - 1053
   * - iq_idd
     - 3: each process at 1.8 V and 27 C
     - 0.67 us
     - 125
     - 375
   * - iq_toggle
     - 1: ss_cold
     - four LO paths at 2.2 GHz
     - 47
     - 47
   * - iq_s11
     - 3: tt, ss_cold, ff_hot
     - .ac
     - 4
     - 12
   * - Sum
     -
     -
     -
     - 3500

The iq bench's time is from one run at commit 67ef94b (circuit of
61b4b1c), the quadrature bench's from ten runs at 46216d1 (130 s), and
iq_idd's from one run at a880ec4. The architecture (section 8.4) puts the
iq bench at 11 runs in CI, which this table keeps. CI's processor time is
given in section 6.1 with the clean-clone run.

6.1 CI run
~~~~~~~~~~

The clean-clone CI run of commit 991f7fe (``env -i HOME= CI=true bash
.ci/run``) took 2646 s of wall time for ``make check`` and 20,035 s of
processor time (user 19,904 s, system 131 s) on 8 cores, and passed. The
pair's configuration ended in SIGNOFF OPEN (spec 10 of 11 items, faults 1
of 2; the quadrature row at ss_cold and the divider fault's entry on it,
both pending), and the single channel's and the core's in SIGNOFF PASS.
The run of 01fd7d9 took 2888 s and 21,712 s and passed, with the
imbalance and image-rejection rows pending. The earlier
clean-clone run of e9246f5 took 41 min 48 s and 18,780 s and failed on
two single-channel runs, the model at ff_hot and the trip bench's sample
3 at ss_hot; both were the project's own faults, mended in 956ed1f
(design failures, sections 4.19 and 8.10). The clean-clone run of
c3b0c13, on a machine that ran each simulation about three times slower,
took 5,969 s and 44,319 s and passed; the pair's configuration ran with
-j 2 after the core's, beside the single channel's, for 4,851 s (iq runs
398 to 646 s, quadrature runs 17 to 39 s), and ended in SIGNOFF OPEN on
the same two items (design failures, section 6.16). CI stays over its
30-minute aim (pending row ci-time).

7 Records of the make targets
-----------------------------

Both targets ran on commit 01fd7d9 (a clean clone of branch iq-pair),
side by side on 8 cores: ``make iq-startup IQ_JOBS=5`` and ``make
iq-mismatch IQ_JOBS=3``, with nothing else on the machine; that pair
circuit is that of e9246f5. ``make iq-mismatch`` ran again on a clean
clone of 65d1ec0, alone on the machine, after the Q mirrors became
nip_biasq and the channels' replicas shared one node; ``make
iq-startup`` was not rerun. The cores are extracted and every other
block is schematic.

7.1 Start-up
~~~~~~~~~~~~

``make iq-startup`` runs the pair on a 10 us supply ramp with the LO
running and reads each time after the supply's 1.62 V crossing. Its limit
of 2 us is recorded and not gated, as the architecture (section 8.4)
sets. All five runs printed startup_us (target exit status 0; 1,760 s of
wall time, 6,776 s of processor time). The table below gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 20 20

   * - Corner
     - Bias (us)
     - IF common modes (us)
     - Quadrature (us)
     - Start-up (us)
   * - tt
     - 0
     - 1.031
     - 0
     - 1.031
   * - ss_hot
     - 0
     - 0.045
     - 0
     - 0.045
   * - ff_cold
     - 0
     - 1.838
     - 0.612
     - 1.838
   * - ss_cold
     - 0
     - 0.040
     - 0
     - 0.040
   * - ff_hot
     - 0
     - 1.842
     - 0.664
     - 1.842

A zero means settled by the crossing. Every corner is within 2 us, the ff
corners with 0.16 us to spare, and the IF common modes set the start-up
everywhere. The LO phases' order (Q leading I at 900 MHz) was checked at
the end of every run.

7.2 Mismatch at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make iq-mismatch`` runs the iq bench at the five corners, nominal and
eight mismatch samples each. Its last run was on a clean clone of commit
65d1ec0 (``make iq-mismatch IQ_JOBS=8``, 1,146 s of wall time and 8,700 s
of processor time), with the Q mirrors in nip_biasq and both channels'
replicas on one node. All 45 runs printed irr_db, every row was met and
the target exited with status 0. The nominal runs at tt, ss_cold and
ff_hot read as in the CI run of 991f7fe. The table below gives the
samples' range at each corner.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Corner
     - Gains I, Q (dB)
     - Imbalance (dB)
     - Phase error (deg)
     - Image rejection (dB)
   * - tt
     - 23.48 to 24.06
     - -0.13 to +0.10
     - -0.74 to +1.35
     - 38.5 to 68.0
   * - ss_hot
     - 23.61 to 24.15
     - -0.19 to +0.09
     - -0.57 to +1.87
     - 35.7 to 49.2
   * - ff_cold
     - 23.08 to 23.79
     - -0.05 to +0.12
     - -0.65 to +1.00
     - 41.0 to 53.6
   * - ss_cold
     - 24.27 to 25.06
     - -0.14 to +0.11
     - -0.79 to +2.14
     - 34.6 to 48.4
   * - ff_hot
     - 22.40 to 22.79
     - -0.06 to +0.07
     - -1.25 to +0.79
     - 38.9 to 52.3

Every sample's gain is over 20 dB, every imbalance within 0.2 dB (the
largest -0.19 dB at ss_hot sample 4), every phase error within 3 degrees
and every image rejection over 30 dB (the least 34.6 dB at ss_cold
sample 5). The nominal ss_hot and ff_cold runs, which CI does not make,
read 57.9 and 66.7 dB of image rejection and 0.001 and -0.006 dB of
imbalance. The IF common mode drifted 31 to 43 mV across the window at
ss_hot, against at most 6.5 mV nominal elsewhere; no row reads the drift.

The target's earlier run, at 01fd7d9 with a replica for each channel and
the Q mirrors inside nip_bias (2,582 s of wall time, 7,551 s of
processor time, IQ_JOBS=3), exited with status 1: the imbalance reached
-1.06 dB and was outside 0.2 dB in 31 of 40 samples, and the image
rejection fell to 24.2 dB (ss_cold sample 2), under 30 dB in 13 of 40.

8 Not done
----------

The first cut leaves the items below open. Each unmet row stands in the
pending list with its best figure.

- The LO phase error with mismatch at ss_cold, -3.33 degrees against 3
  (design failures, section 9.2, four attempts).
- The divider fault's entry on the quadrature row, which signoff cannot
  judge while that row misses; the same patch is judged by the toggle row.
- The LO path's 1.3 mA target at tt (1.687 mA), the pair's 5.6 mA target
  (section 4) and the input match's -18 dB target at ff_hot are missed;
  their limits are met.
- The NMOS transconductor current within 10% of 1.0 mA at every corner
  (design failures, section 1.13).
- The bias's settling after a fast supply ramp within 0.3 us (pending
  row cm-settle, from the single channel); the pair's own drift with the
  Q mirrors on the bias is recorded in section 4.
- The pair's loopback self-test, which comes with a drawn pair.
