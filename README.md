<!-- ------------------------------------------------------------------------
  README.md   nipreuse down-converter
------------------------------------------------------------------------- -->

# nipreuse down-converter

The nipreuse down-converter translates a 905 MHz RF signal to a 5 MHz IF for
a low-power 802.15.4 receiver on SKY130, from a 1.8 V supply. Each side of the
pseudo-differential input drives an NMOS and a stacked PMOS transconductor
that share one bias current, so their RF currents add while only the NMOS
current is drawn from the supply. A common-mode feedback loop on the PMOS
gates leaves about a fifth of the current for a double-balanced NMOS
switching quad, whose resistive load is therefore large for a given drop. A
loopback path, an attenuator into the RF pins and a detector on the IF pins,
lets production test check each gain code without an RF probe.

```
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
```

## Results

The circuit meets every row of the specification. The table lists the
worst figure of each row over its corners and mismatch samples, from the CI
run of commit c4da7b7 on a clean clone (`.ci/run`, whose `make check` ran
`signoff run` on both configurations; `build/signoff/nipreuse/spec/table.md`).
The drawn core `nip_core` is simulated extracted (capacitance only) in every
bench that includes it, and every other block as schematic. signoff labels
every row of a configuration of kind models "met on the schematic"; its
runs name nip_core among neither the schematic cells nor the unextracted
ones, and the conversion gain at tt, ss_cold and ff_hot equals, to four
digits, that of the analog configuration `signoff/core.toml` in the same
run, whose values are marked as from the layout. The datasheet
(`doc/datasheet.rst`) gives the least, typical and greatest value of each
row, the gain of each code, the self-test timing, the model and the curves.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Conversion gain, typical corner (function_typical) | >= 20 dB | 23.76 dB | tt | extracted core |
| Loopback self-test (selftest) | = 7 | 7 | every corner | extracted core, sequencer RTL in co-simulation |
| Conversion gain, every corner (conversion_gain) | >= 20 dB | 22.57 dB | ff_hot | extracted core |
| Conversion gain, drawn core (core_conversion_gain, `signoff/core.toml`) | >= 20 dB | 22.57 dB | ff_hot | extracted core |
| Gain step (gain_step) | 4.5 to 7.5 dB | 5.44 to 5.82 dB | ss_cold | extracted core |
| IIP3 (iip3) | >= -20 dBm | -10.6 dBm (one run at reltol 1e-5; the CI run at 1e-4 read -9.6 dBm) | tt | extracted core |
| IF offset, 8 mismatch samples (if_offset) | <= 80 mV | 12.7 mV | ss_hot | extracted core |
| Start-up (startup) | <= 2 us | 1.84 us | ff_hot | extracted core |
| LO start-up (lo_startup) | <= 2 us | 0.78 us | ff_hot | extracted core |
| Detector trip, 8 mismatch samples (trip_error) | -3 to +3 dB | -0.70 to +1.25 dB | ss_hot, ff_cold | schematic (no core in the bench) |
| Supply current at 1.8 V and 27 C (supply_current) | <= 4.0 mA | 2.95 mA | ff process | extracted core |
| CMFB phase margin (cmfb_phase_margin) | >= 45 deg | 66.2 deg | ss_cold | extracted core |
| Model against transistors (model_gain_error) | <= 1 dB | 0.51 dB | ff_cold | model and extracted core |
| DSB noise figure, stretch (model_nf_dsb) | <= 14 dB | 13.0 dB | ff_hot | model, estimate from .noise |
| IIP3 of the model, stretch (model_iip3) | >= -15 dBm | -12.7 dBm | ss_cold | model |
| Sequencer bench and reset test (logic_bench) | 0 failures | 0 of 349 checks | one run | RTL in Icarus |
| Sequencer slack, slow and fast, 5% derate (logic_slack) | >= 0 ns | 0.11 ns | hold, fast | routed sequencer |
| Sequencer routing and DRC (logic_route) | 0 | 0 | one run | routed sequencer |

In the same run the CMFB loop crossed unity between 4.77 MHz (ss_hot) and
7.92 MHz (ff_cold), the IM3 slope between -40 and -35 dBm per tone was
3.49 at tt (3.08 at reltol 1e-5), the smallest quad switch margin beyond
saturation, read from node voltages, was 0.26 V (ff_hot), and the IF
common mode moved by at most 2.9 mV across any measurement window. The six planted faults were caught:
the swapped CMFB inputs (-111.5 dB) and the PMOS coupling capacitors tied
to the opposite RF pins (10.22 dB) by function_typical, the sequencer that
passes a code on either strobe (15 failed checks), the one whose ready
wait is cut to 12 cycles (41) and the one whose wait counter is sized from
the ready wait alone (12) by logic_bench, and the crossed quad gates of
the layout by LVS. The drawn core, with the quad's IF nodes balanced
(layout 7185832), passed DRC in the kit's KLayout deck and in Magic's full
rules and matched its schematic in LVS (12 devices, 10 ports, 811.9 um2,
186.3 fF of wiring). Both configurations ended in SIGNOFF PASS. The
pending list keeps three targets of the project's own, none of them a row
of the specification, and the I/Q pair, which is not built yet.

Every figure of the locked rows was compared with its value in a signoff
run of commit a630425 on this machine, against the resolution that the
processor-time review sets (gain and step 0.05 dB, IIP3 0.2 dB, offset
0.5 mV, start-up 20 ns, trip 0.1 dB, supply 0.01 mA, phase margin
0.5 deg, model error 0.05 dB, masks equal). That run's iip3 stopped at
its time-out (design failure 6.13), so iip3 is compared with a run of
2176490, whose circuit is the same (-10.784 dBm). In the CI run of
c4da7b7 four rows moved by more, each explained below. The other values
stayed within it, and the stretch rows and the slack, for which the
review gives no resolution, moved by under 0.001. The selftest row's
masks stayed 7; its margins moved with the attenuator (datasheet,
section 6).

- The IF offset's samples differ by up to 10 mV, because the balanced
  layout exchanges the nodes of the quad's second row, so the same seeds
  fall on other switch fingers, and the attenuator of c4da7b7 has fewer
  devices ahead of the other blocks in the netlist. Without mismatch the
  offset at tt is -0.012 mV against -0.015 mV before (layout record,
  section 3.1).
- The LO start-up at ff_cold read 0.768 us against 0.746 us. Its bench
  and every block in it are unchanged but for the core's layout.
- The upper gain step at ss_cold read 5.565 dB against 5.649 dB, and the
  model's error at ss_cold moved by up to 0.08 dB from the CI run of
  61ddb4c. Both come from the step deck at a 40 ps step. That deck at a
  20 ps step gave the same three code gains at c4da7b7 as on both layouts
  before (24.633, 19.203 and 13.640 dB, steps 5.430 and 5.563 dB), so the
  moves are the 40 ps run's step error, up to about 0.08 dB either way,
  and not the circuit.
- The iip3 row read -9.639 dBm, 1.04 dB from the 20 ps run of 61ddb4c,
  at the bench's reltol of 1e-4. At reltol 1e-5 the circuits of 546d15c
  and c4da7b7 read -10.620 and -10.610 dBm (one run each at tt), so the
  move was the solver's, and the bench now runs at 1e-5 (design failure
  6.15). At that tolerance the figure is 0.17 dB from 2176490's at 1e-4.

The loopback self-test strobes each code three times: with the loop open
(absent), with the loop closed through the attenuator's 5.6 to 6.1 dB pad
(absent), and at its own level (present), so a code whose gain is a step
too low or too high fails. With the pad 0.6 dB stronger and the taps 0.6 dB
higher (commit d7a9a3d, design failure 4.18), `make selftest-mismatch`
returned pass_mask = 7 in all eight mismatch samples and the nominal part
at ss_cold and at ff_hot. From the samples' spread about 2.1% of good
parts would still fail a weakened strobe at ss_cold, against 0.1%, and
0.04% their own-level strobe at ff_hot (datasheet section 6, which names
what would lower it; the pending list keeps it). `make coverage` caught
all 25 single faults of the gain-code and loopback path (shunt switches,
decode outputs, pass switches, taps, pad, preamp and comparator) at
ss_cold and ff_hot, each with a mask other than 7 (circuit of commit
d7a9a3d, extracted core of layout 7185832; datasheet section 6 and
`doc/coverage.rst`). The
sequencer holds its test pins low and passes user_code straight to the gain
pins while test_enable is low, as it is in the field with no tester clock.

The Python model (`model/`, bench `model`) departs from the specification's
model, which takes IM3 from the transconductor's third-order series. Its
gain reduces to eta a1, the quad's input admittance seen from the pins,
and its IIP3 comes from the two-tone current that enters the quad, because
the transconductor's own series is far more linear. At commit 8f1d81c the
model bench (model, core extracted) gave a transconductor IIP3 of
+11.0 dBm at tt and +10.3 to +11.7 dBm over the corners, taken after the
gate networks settle, and a model IIP3 of -11.6 dBm at tt from the quad's
current. The iip3 bench read -10.4 dBm at tt on the transistors at
8f1d81c (extracted core), and -10.68 dBm in the CI run above; design
failure 6.15 traces the move, most of which was solver error. The 1.2 dB gap
lies on the quad's input side, because the iip3 bench at the low code,
with 11.6 dB less differential IF swing, read -10.58 dBm at tt at
8f1d81c, only 0.18 dB from the top code (datasheet, section 7).

The common-mode step bench (`make cmstep`, not run by `signoff run` because
no locked row reads it) gave the figures below at commit fcae6dd, each from
`signoff sim signoff/nipreuse.toml cmstep` at one corner with the extracted
core. cm_settle_us is the time from the end of the 100 ns supply ramp until
the IF common mode stays within 1% of its final value. It misses the 0.3 us
target at tt, ss_hot and ss_cold, which the pending list keeps with its three
recorded attempts (design failure 1.12).

| Corner | cm_settle_us | bias_settle_us | step_peak_mv | step_settle_us | step_overshoot_pct |
|---|---|---|---|---|---|
| tt | 0.311 | 0.188 | 52.5 | 0.058 | 4.4 |
| ss_hot | 0.393 | 0.250 | 61.8 | 0.073 | 4.4 |
| ff_cold | 0.225 | 0.140 | 42.2 | 0.045 | 4.0 |
| ss_cold | 0.390 | 0.224 | 58.0 | 0.068 | 5.0 |
| ff_hot | 0.274 | 0.161 | 46.1 | 0.051 | 4.0 |

## I/Q pair

`nipreuse_iq` (`spice/nipreuse_iq.sp`) is the first cut of the I/Q pair of
the architecture (section 8): two channels of the down-converter behind one
RF termination, driven from one LO path, the LO buffer clocked at 1.80 GHz
into a static master-slave divide-by-two, with one shared bias. Its rows
are the project's own, in `signoff/iq.toml`, with the architecture's limits
(section 8.3) written once at the start. `doc/iq.rst` gives its design, its
budgets against the results, the LO path stage by stage and the records of
its make targets.

```
 lo2p,lo2n (1.8 GHz) --[nip_lobuf]-- ckp,ckn --[nip_lodiv: master/slave /2, drivers]
                                                  | lip,lin (I)        | lqp,lqn (Q)
 rfp,rfn --[nip_term]--+--[nip_gm]--[nip_core]--[nip_quad]--> ifip,ifin
                       |                 ^ lip,lin
                       +--[nip_gm]--[nip_core]--[nip_quad]--> ifqp,ifqn
                                         ^ lqp,lqn
 [nip_bias]+[nip_biasq] -> one set of currents for each channel, from one reference
```

The table below sets the pair's figures beside the single channel's, both
from the CI run of commit 991f7fe on a clean clone (`signoff run` of
`signoff/iq.toml` and `signoff/nipreuse.toml`), with the cores extracted
and every other block as schematic; the single channel's LO buffer
current is from its block bench (lobuf_block, schematic, at 46216d1). In
991f7fe both channels' NMOS gate-bias replicas share one node, which took
the imbalance over eight samples at tt from -0.77 to +0.57 dB (CI run of
01fd7d9) to the figure below (design failure 9.3).

| Figure | Single channel | Pair, I and Q | Corner, run |
|---|---|---|---|
| Conversion gain, top code | 22.57 to 24.62 dB | 22.66 to 24.79 dB | every corner (single), tt, ss_cold, ff_hot (pair) |
| Gain imbalance I over Q, 8 samples | - | -0.13 to +0.10 dB (limit 0.2 dB) | tt |
| Phase error at the IF, 8 samples | - | -0.74 to +1.35 deg (limit 3 deg) | tt |
| Image rejection, nominal | - | 51.0 to 70.5 dB (limit 30 dB) | ss_cold, ff_hot |
| Image rejection, 8 samples | - | 38.5 to 68.0 dB (limit 30 dB) | tt |
| LO phase error at the quad gates, 8 samples | - | -3.33 to +2.07 deg (limit 3 deg, not met at ss_cold) | every corner |
| LO path current | 0.62 mA (buffer at 900 MHz, lobuf_block) | 1.687 mA (limit 1.8 mA) | tt |
| Supply current, 1.8 V and 27 C | 3.27 mA (ff) | 5.64 to 6.72 mA (the ff process, limit 7.0 mA) | each process |
| Input match at 905 MHz | - | -18.6 to -17.1 dB (limit -15 dB, .ac estimate) | tt, ss_cold, ff_hot |

The pair's one row that is not met, the LO phase error with mismatch at
ss_cold, stands in the pending list with its best figure and the attempts
recorded in the design failures (section 9.2), with the divider fault's
entry on that row, which signoff cannot judge while the row misses; `signoff
run signoff/iq.toml` ended in SIGNOFF OPEN in the CI run of 991f7fe, with
the single channel's configuration and the core's in SIGNOFF PASS. The
Q channel's mirrors are their own cell, nip_biasq, so the single channel's
bias no longer carries their gate load, which had slowed its settling
after the supply ramp (design failure 2.11). The earlier CI run of
e9246f5 had failed on two single-channel runs, which were the project's
own faults and are mended: the model voided its step run at ff_hot on a
stale operating-point message, because the bias's Q outputs were left
open (design failure 8.10), and the trip bench's search window reached
only 1.6 dB under the design level at ss_hot (design failure 4.19). The
stretch row of the single channel's supply at every corner reads 4.38 mA
at ff_hot, over 4.0 mA, with the new LO buffer. The pair's start-up and its eight
samples at every corner are the make targets `iq-startup` and
`iq-mismatch` (records in `doc/iq.rst`, section 7). `make iq-startup` ran
at 01fd7d9, before nip_biasq and the shared replica node, and was not
rerun: start-up at most 1.84 us (ff_hot). `make iq-mismatch` on a clean
clone of 65d1ec0 met every row in all 40 samples of the five corners:
imbalance -0.19 to +0.12 dB, image rejection 34.6 dB at worst (ss_cold),
phase error -1.25 to +2.14 deg; at 01fd7d9, with a replica for each
channel, the imbalance had reached -1.06 dB and the image rejection
24.2 dB.

## CI time

In the clean-clone run of c3b0c13 (`env -i HOME= CI=true bash .ci/run`
with the design documents beside it and nothing else running), `make
check` took 5,969 s of wall time and the whole of `.ci/run` 44,319 s of
processor time (user 44,133 s, system 186 s) on 8 cores, and passed. The
single channel's configuration ran with -j 6 for 5,950 s, and beside it
the core's and the pair's ran one after another with -j 2 for 456 s and
4,851 s. Every simulation held a whole core, and each took about three
times its processor time in the table below (the gain bench 205 to 306 s
against 72 s, the start-up bench 1,626 to 2,253 s against 696 s, the
selftest bench 1,491 to 3,320 s against 577 s); the core's gain bench at
tt alone took 118 s at the start of the same session. The same benches
therefore took 2.2 times the processor time of the run of 991f7fe below.
The single channel's and the core's configurations ended in SIGNOFF PASS,
the pair's in SIGNOFF OPEN on its two pending items. The run of 7549c55,
the same two lanes with the earlier time-outs, was stopped by hand after
about 4,400 s, once its selftest run at ff_cold had reached 40 minutes
(design failure 6.16).

Before, with the I/Q pair's configuration, `make check` took 2646 s of
wall time and the whole of `.ci/run` 20,035 s of processor time on 8
cores (clean clone of 991f7fe, `env -i HOME= CI=true bash .ci/run` with the design
documents beside it and nothing else running), against the aim of 30
minutes and the project's own target of 20 minutes, which the pending
list keeps. The pair's benches take about 3,500 s of it (`doc/iq.rst`,
section 6). The clean-clone run of 01fd7d9, with the same benches, took
2888 s and 21,712 s. The clean-clone run of e9246f5, with the same benches but one
run fewer a trip sample, took 2508 s and 18,780 s; most benches' runs
took 9 to 18% longer in the run of 01fd7d9, so the machine ran slower.
Before the pair, `make check` took 1883 s of wall time and `.ci/run`
13,926 s of processor time (clean clone of c4da7b7). `.ci/run` prints both, the
processor time from the shell's `times` of every finished child. The
clean-clone runs of abbc9f6 and 61ddb4c, with the same benches, took 1673
and 1737 s and 12,414 and 12,785 s. In the run of c4da7b7 the start-up
bench, which nothing in that commit touches, took 22 to 33% longer a
corner than in the run of 61ddb4c, so the machine itself ran slower, and
the times vary by up to about 10% from run to run. The clean-clone run of
a630425 took 1836 s for `make check` and about 13,600 s of processor time.
Since then the iip3 bench ran at a 20 ps step (455 s a run against 603 s
at 10 ps) and, after the run of c4da7b7, at reltol 1e-5 (1075 s, design
failure 6.15), and the logic bench has a second elaboration and a third
planted fault. The waits of the selftest bench were kept (design failure
6.12).

The table below gives the processor time of one run of each bench at tt,
measured alone with `/usr/bin/time` around `signoff sim signoff/nipreuse.toml
BENCH --corner tt` (nominal, no mismatch), at most four runs at a time on
8 cores with nothing else running (commits 737b7db to abbc9f6, extracted
core; the iip3 bench at reltol 1e-5 on c4da7b7 and the trip bench with
its seventh run on 956ed1f, two samples, with other simulations on the
machine). A second run of the start-up, step and model benches with other
simulations on the machine read 654 s, 168 s and 291 s, so a figure is good
to about 10%. The runs in CI are those of both configurations and the
planted faults.

| Bench | Runs in CI | Simulated time | Processor time a run (s) | In CI (s) |
|---|---|---|---|---|
| startup | 5 | 13 us at 50 ps | 696 | 3480 |
| selftest | 5 | 9 us at 100 ps, with the sequencer in co-simulation | 577 | 2887 |
| offset | 40 | 0.65 us at 50 ps | 41 | 1650 |
| model | 5 | 1.95 us at 40 ps, block .ac, .noise and transients of up to 225 ns | 262 | 1309 |
| gain | 5, 3 more in `signoff/core.toml`, 2 more for the circuit faults | 0.95 us at 40 ps | 72 | 716 |
| step | 5 | 1.95 us at 40 ps, the code stepped down in one run | 140 | 702 |
| iip3 | 1 | 3 x 0.95 us at 20 ps, reltol 1e-5 | 1075 | 1075 |
| trip | 40 | 7 x 2.8 us at 2 ns, the first run for the window | 14 | 560 |
| idd | 3 | 0.67 us at 50 ps | 57 | 171 |
| flow | 1 | ORFS on sky130hd, one thread | 93 | 93 |
| cmfb | 5 | .ac, 4 runs | 6 | 31 |
| logic | 1, and 1 for each of the three logic faults | Icarus, two elaborations | 1 | 5 |
| Sum | | | | 12,679 |

With the iip3 bench at 20 ps and reltol 1e-4 (455 s) the sum was 96% of
the processor time of the CI run of abbc9f6. The other
corners run slower (the selftest bench took 380 to 550 s at 7.3 us over the
corners), and signoff's drawing, extraction, DRC and LVS of the core and
the Python steps add the rest. The start-up and selftest benches are 51% of
the sum. The start-up deck's 13 us and 50 ps are fixed by its definition
and design failure 6.1, and the selftest bench's waits by the margins of
its strobes (design review, section 1.4), so the sum supports about
13,100 s of processor time for CI as it stands, about 29 minutes
of wall time on 8 cores and about 110 minutes on 2. `make check` never starts more
simulations than the machine has cores (design failure 6.16), and each
bench's time-out is about three times its processor time a run at tt
(design failure 6.13), doubled by each configuration's patience (6.16). The 20-minute target needs about 9,600 s, which
the table does not support.

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make demo` | Makes the Python environment (`build/venv`), draws the core, and runs the gain bench at the typical corner on the extracted core, printing the conversion gain. |
| `make check` | The whole test: the measurement code's pytest cases, the drawn core and the sequencer's co-simulation image, then `signoff run` on every configuration in `signoff/`, the single channel's on three quarters of the cores and the others one after another on the rest beside it, then the pending list. |

`make check` is the project's test command, and CI runs it through `.ci/run`.
Other targets are listed in the table below. None of them runs in CI.

| Target | What it does |
|---|---|
| `make layout` | Draws `nip_core` with `layout/core.py` into `build/gds/nip_core.gds` (never committed). |
| `make layout-png` | Writes the layout plot `doc/core_layout.png` (generated, committed) through KLayout's Python module (`$PYTHON_EXE`). |
| `make plots` | Runs the compression, IF response and start-up benches at tt and writes the datasheet's curves to `doc/plots/` (generated, committed), installing matplotlib into `build/venv`. |
| `make model` | Runs the model bench at the five corners, one at a time. |
| `make selftest` | Runs the selftest bench at the five corners. |
| `make selftest-toneoff` | Runs the selftest bench at tt with the tester tone off, and fails unless pass_mask is 0. |
| `make logic`, `make flow` | Run the sequencer's Icarus bench and its OpenROAD flow, as the logic and flow benches do. |
| `make selftest-mismatch` | Runs the selftest bench with eight mismatch samples at ss_cold and ff_hot, and fails unless every run's own log gives pass_mask = 7. |
| `make coverage` | Applies each single fault of `tests/coverage/` (gain-code and loopback path) to a copy and runs the selftest bench at ss_cold and ff_hot, recorded in `doc/coverage.rst`. `python3 tests/coverage/generate.py` writes the patches from the circuit. |
| `make loleak` | Runs the LO leakage bench at tt: the LO level at the RF pins on the extracted core. |
| `make cmstep` | Runs the common-mode step bench at the five corners. |
| `make crossings` | Runs each block's shortest bench at the four crossings (`benches/crossings.toml`), recorded in `doc/crossings.rst`. |
| `make iq-mismatch` | Runs the I/Q pair's iq bench with eight mismatch samples at every corner into `build/iq-mismatch/`, recorded in `doc/iq.rst`. |
| `make iq-startup` | Runs the pair's start-up on a 10 us supply ramp at every corner (`benches/iq_startup.toml`, outside `signoff/`), recorded in `doc/iq.rst`; its 2 us limit is recorded, not gated. |
| `make gmid` | Regenerates the gm/ID tables and their plot (`gmid/`), which are generated files and committed. |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. It runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in `signoff/pending`. |
| ngspice 45 | Every simulation, with its Icarus co-simulation libraries (`ivlng.so`, `ivlng.vpi`). |
| Icarus Verilog 13 | The sequencer's bench, and its image (`build/nip_seq.vvp`) for the selftest bench. |
| Yosys with `read_slang`, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | The sequencer's flow on sky130hd. |
| SKY130 (`$PDK_ROOT/sky130A`) | Device models and the sky130_fd_sc_hd cells. |
| Python 3 with numpy, pytest and gdstk | The measurement code, the model, their tests and the layout script; `make` installs them into `build/venv`. matplotlib is added there by `make plots` only. |
| Magic, Netgen and KLayout | DRC, LVS and extraction of the drawn core, run by `signoff`; KLayout's Python module also draws the layout plot. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, the top `nipreuse.sp` and the I/Q pair's top `nipreuse_iq.sp` |
| `rtl/` | The self-test sequencer in SystemVerilog |
| `layout/` | The gdstk script that draws `nip_core`, the script of its plot, and the scripts that read the extracted core's IF-to-LO coupling and inner nodes |
| `benches/` | One ngspice deck a bench, the shared circuits and harness, `post.py`, which computes figures from the raw files, and `lopath.py`, which does so for the pair's LO path |
| `benches/blocks/` | Block testbenches of the bias, the LO buffer, the attenuator and the core's NMOS current |
| `benches/model/` | Block benches of the model and its one-run transistor gain |
| `benches/logic/` | The sequencer's self-checking Icarus bench and its behavioural model of the analog side |
| `benches/plots/` | The datasheet's sweeps and the script of its plots |
| `flow/` | The sequencer's OpenROAD flow: its script, settings and constraints |
| `nipmeas/` | Measurement code: raw-file reader, figure functions, and the I/Q pair's image rejection, phase and imbalance |
| `model/` | Python model of gain, IM3 and noise, and its command bench |
| `gmid/` | gm/ID sweep script, its tables and plot |
| `signoff/` | Sign-off configurations (`nipreuse.toml` of kind models, `core.toml` of kind analog for the drawn core, `iq.toml` of kind models for the I/Q pair), the locked limits and the pending list |
| `tests/cases/` | pytest cases of the measurement code, the model, the logic bench's reader and the crossings script |
| `tests/faults/` | Planted faults, each a patch that signoff applies to a copy |
| `tests/coverage/` | Single faults of the self-test's coverage run, their generator and runner |
| `doc/` | The datasheet and its plots, design failures, the design review's findings, and the records of the crossings, the self-test's coverage, the model, the core's layout and the I/Q pair (`iq.rst`) |
