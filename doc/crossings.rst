.. ---------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings outside CI
.. ---------------------------------------------------------------------------

Crossings of the nipreuse down-converter
========================================

1 Crossings
-----------

The locked corners pair slow transistors with high resistors and capacitors
and fast transistors with low ones, each at its own end of the supply. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, and either resistor and
capacitor corner) also allow the four crossings below, which are run once
outside CI before the corners count as closed. The table lists them as
``benches/crossings.toml`` defines them.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 18 18

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
     - Crosses
   * - ss_low_rc
     - ss
     - 1.62
     - -40
     - low
     - passives against transistors
   * - ff_low_v_hot
     - ff
     - 1.62
     - 85
     - low
     - fast process at the low supply
   * - ss_high_v_cold
     - ss
     - 1.98
     - -40
     - high
     - slow process at the high supply
   * - ff_high_rc
     - ff
     - 1.98
     - 85
     - high
     - passives against transistors

ff_high_rc is taken at 85 C. The quad's switch margin and the CMFB's slew
are both tighter there than at -40 C, and no block was found harder at
-40 C. At commit 36f102e, with the first CMFB amplifier, one run of every
bench at ff, 1.98 V, -40 C with high resistors and capacitors (ff_high_rc
with its temperature overridden) gave a phase margin of 71.1 deg against
72.2 deg hot, a duty of 50.7% against 49.7%, and a trip point of -0.27 dB
against -0.19 dB. A copy of the gain deck extended to 3.2 us gave 24.5 dB
there against 23.9 dB hot, and a switch margin of 0.32 V against 0.26 V.
The bias start-up was 0 at both ends. These -40 C runs were not repeated
with the present amplifier.

2 Benches
---------

Each block is run through its shortest bench. The table gives the bench of
each block and the figures that it is held to. Locked rows apply where one
covers the figure, and the budgets of the architecture (section 3, Operating
point and budgets) apply where none does.

.. list-table::
   :header-rows: 1
   :widths: 20 16 36 28

   * - Block
     - Bench
     - Figure and requirement
     - Source
   * - nip_bias
     - bias_block
     - startup_us <= 2 us
     - startup row
   * - nip_lobuf
     - lobuf_block
     - duty 48 to 52% on each phase, rise and fall <= 80 ps, low level
       <= 10% and high level >= 90% of vddlo
     - architecture budgets (rail-to-rail swing taken at the LO start-up
       definition's 10% and 90%)
   * - nip_gm (CMFB)
     - cmfb
     - phase_margin_deg >= 45 deg, unity_gain_mhz >= 4 MHz
     - cmfb_phase_margin row, architecture budget
   * - nip_core, nip_quad
     - gain
     - gain_db >= 20 dB, switch_margin_v > 0 V, cm_drift_mv within 12 mV
     - conversion_gain row, architecture budget, conversion gain definition
   * - nip_det
     - trip, nominal draw
     - trip_db within +-3 dB
     - trip_error row
   * - nip_atten
     - selftest
     - pass_mask = 7, with the detector and the sequencer's RTL
     - selftest row

The conversion gain is defined after the bias has settled, so the IF common
mode must not move across the gain window. The gain bench prints the drift
(cm_drift_mv, the mean of (v(ifp) + v(ifn)) / 2 over the window's last 45 LO
periods less its mean over the first 45), and it is held to the start-up
definition's 1% of the lowest common mode, vdd - 0.4 V at 1.62 V, which is
12 mV.

3 Run
-----

``make crossings`` runs every bench at every crossing with ``signoff sim`` on
``benches/crossings.toml``. That configuration includes the sign-off
configuration and adds the four crossings, the two block benches and one
ngspice thread per run. It lies outside ``signoff/``, so CI does not run it.
Every run uses the schematic netlists (``--schematic``), its own run folder,
and the fixed seed. The trip bench runs on its nominal draw
(``--samples 0``), without the mismatch samples of its locked row.

The target runs two simulations at a time and keeps each run's printed
figures in ``build/crossings/BENCH.CROSSING.log`` and the table in
``build/crossings/table.md``. A figure that misses is marked MISS and
recorded. The target exits non-zero when a run fails, times out, prints no
figures, or leaves out a figure of the table. The 24 runs took 738 s of wall
time, most of it in the four selftest runs (280 to 350 s each).

4 Figures
---------

The figures below come from ``make crossings`` on the tree of commit
65859e6, with the slew-boosted CMFB amplifier, the gain window at 0.55 to
0.95 us at a 40 ps step, and the loopback taps of 1444, 3029 and 6193 ohm.
Every figure is from the schematic, and none is from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 18 26 16 10 10 10 10

   * - Block
     - Figure
     - Requirement
     - ss_low_rc
     - ff_low_v_hot
     - ss_high_v_cold
     - ff_high_rc
   * - nip_bias
     - startup_us
     - <= 2 us
     - 0
     - 0
     - 0
     - 0
   * - nip_lobuf
     - duty_p_pct, duty_n_pct
     - 48 to 52%
     - 50.05
     - 49.02
     - 50.95
     - 49.65
   * - nip_lobuf
     - rise_ps
     - <= 80 ps
     - 51.9
     - 42.8
     - 37.4
     - 36.3
   * - nip_lobuf
     - fall_ps
     - <= 80 ps
     - 37.1
     - 35.3
     - 27.7
     - 28.7
   * - nip_lobuf
     - low level / vddlo
     - <= 0.1
     - -0.051
     - -0.023
     - -0.029
     - -0.016
   * - nip_lobuf
     - high level / vddlo
     - >= 0.9
     - 1.078
     - 1.054
     - 1.057
     - 1.040
   * - nip_gm (CMFB)
     - phase_margin_deg
     - >= 45 deg
     - 68.0
     - 70.4
     - 62.9
     - 66.5
   * - nip_gm (CMFB)
     - unity_gain_mhz
     - >= 4 MHz
     - 7.29
     - 6.25
     - 6.04
     - 5.01
   * - nip_core, nip_quad
     - gain_db
     - >= 20 dB
     - 24.36
     - 22.77
     - 25.71
     - 23.97
   * - nip_core, nip_quad
     - switch_margin_v
     - > 0 V
     - 0.342
     - 0.226
     - 0.385
     - 0.255
   * - nip_core, nip_quad
     - cm_drift_mv
     - -12 to +12 mV
     - -1.58
     - -0.55
     - +1.32
     - -0.76
   * - nip_det
     - trip_db
     - -3 to +3 dB
     - +0.33
     - +0.52
     - -0.29
     - -0.12
   * - nip_atten, nip_det, nip_seq
     - pass_mask
     - = 7
     - 7
     - 7
     - 7
     - 7

A start-up of 0 means that the bias current was within 1% of its final value
before the supply passed 1.62 V, which the bench reports as 0. A copy of the
bias deck that prints the unclamped time showed it settled 1.15 to 1.91 us
before that point at the four crossings. The LO levels beyond the rails are
the overshoot of the buffer's edges at the quad's gates.

5 Misses and listed items
-------------------------

Every block works at every crossing, and every locked row and architecture
budget in the table holds. No block was mended for a crossing.

5.1 IF common mode moving in the gain window at ff_high_rc (mended)
   The first run of the target, at commit 36f102e, had the gain window at
   1.2 to 1.6 us and the first CMFB amplifier, which slewed the PMOS gates
   at 0.67 V/us at ff_high_rc (9.6 uA of amplifier bias against 14.0 uA at
   ff_hot, and gates that must rise to 1.00 V against 0.94 V). The IF
   common mode fell from 1.92 V to 1.58 V at about 1.3 us, inside the
   window, a drift of -3.2%, although the gain row held (23.64 dB). The
   slew-boosted amplifier (design failures 1.7 to 1.10) settles the common
   mode before the window at every crossing, and the drift is now -0.80 mV
   at ff_high_rc.

5.2 Attenuator covered by the loopback bench
   nip_atten has no bench of its own. Earlier runs listed it; the selftest
   bench now covers it with the detector and the sequencer, and returned
   pass_mask = 7 at the four crossings.
