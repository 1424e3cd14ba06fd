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
            [nip_atten]--pass switch (loop & g[k])---+
                                                     v
 rfp,rfn ---+--[nip_gm: 2x50R term, AC coupling, gate bias, CMFB]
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

The table lists the worst figure of each row over its corners and mismatch
samples, from `signoff run signoff/nipreuse.toml` in the CI run of commit
fcae6dd on a clean clone (`build/signoff/nipreuse/spec/table.md`). The drawn
core `nip_core` is simulated extracted (capacitance only) in every bench
that includes it, and every other block as schematic. signoff labels every
row of a configuration of kind models "met on the schematic"; its runs name
nip_core among neither the schematic cells nor the unextracted ones, and the
conversion gain at tt, ss_cold and ff_hot equals, to four digits, that of the
analog configuration `signoff/core.toml` in the same CI run, whose values
are marked as from the layout. The rows of the sequencer and the loopback
are not measured and stand in `signoff/pending`. The model's rows were not
part of that CI run; their figures come from `signoff sim` of the model
bench at each corner (section "Model" below).

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Conversion gain, typical corner (function_typical) | >= 20 dB | 23.8 dB | tt | extracted core |
| Conversion gain, every corner (conversion_gain) | >= 20 dB | 22.6 dB | ff_hot | extracted core |
| Conversion gain, drawn core (core_conversion_gain, `signoff/core.toml`) | >= 20 dB | 22.6 dB | ff_hot | extracted core |
| Gain step (gain_step) | 4.5 to 7.5 dB | 5.46 to 5.84 dB | ss_cold | extracted core |
| IIP3 (iip3) | >= -20 dBm | -10.4 dBm | tt | extracted core |
| IF offset, 8 mismatch samples (if_offset) | <= 80 mV | 9.8 mV | ss_hot | extracted core |
| Start-up (startup) | <= 2 us | 1.84 us | ff_hot | extracted core |
| LO start-up (lo_startup) | <= 2 us | 0.78 us | ff_hot | extracted core |
| Detector trip, 8 mismatch samples (trip_error) | -3 to +3 dB | -1.43 to +1.18 dB | ss_cold | schematic (no core in the bench) |
| Supply current at 1.8 V and 27 C (supply_current) | <= 4.0 mA | 2.94 mA | ff process | extracted core |
| CMFB phase margin (cmfb_phase_margin) | >= 45 deg | 66.3 deg | ss_cold | extracted core |
| Loopback self-test (selftest) | = 7 | not measured | | pending |
| Model against transistors (model_gain_error) | <= 1 dB | 0.59 dB | ff_cold, top code | model and extracted core |
| DSB noise figure, stretch (model_nf_dsb) | <= 14 dB | 13.0 dB | ff_hot | model, estimate from .noise |
| IIP3, stretch (model_iip3) | >= -15 dBm | -15.2 dBm (unmet) | ss_cold | model |
| Sequencer bench, slack and routing (logic_bench, logic_slack, logic_route) | 0, >= 0 ns, 0 | not measured | | pending |

In the same run the CMFB loop crosses unity between 4.78 MHz (ss_hot) and
7.92 MHz (ff_cold) with the same margin in both switch states, the IM3 slope
between -40 and -35 dBm per tone is 3.12, and the smallest quad switch margin
beyond saturation, read from node voltages, is 0.26 V (ff_hot, extracted
core). Across each measurement window the IF common mode moves by at most
3.1 mV (offset bench, a sample at ss_cold). Both planted faults were
caught: the swapped CMFB inputs by conversion_gain, and the crossed quad
gates of the layout by LVS. The drawn core passed DRC in the kit's KLayout
deck and in Magic's full rules and matched its schematic in LVS (12 devices,
10 ports, 833 um2, 175 fF of wiring). The verdicts were SIGNOFF PASS for
`core` and SIGNOFF OPEN for `nipreuse`, every failed item being in the
pending list.

The selftest bench runs the sequencer's RTL in ngspice's co-simulation
(`d_cosim` with Icarus) around the whole circuit, the drawn core extracted.
The tester drives a 905 MHz tone of 200 mV peak per side from 50 ohm, the RF
pins are open, and the sequencer's pins have 1 ns edges through 1 kohm. The
bench prints the comparator's margin at every strobe (hold less reference,
positive for the expected decision), the detector's timing and the IF with
the loop closed, taken as half its peak-to-peak over the 200 ns before the
strobe. The table below gives the figures of `signoff sim ... selftest` at a
100 ps step. Only the tt run used the sequencer's wait counts (READY 16,
FORGET 12, ATTACK 4); the others had FORGET_CYCLES raised by `-P`, so that
the hold's whole fall could be measured. The attack is the largest time from
the loop's rise until the hold crosses the reference, and the forget is the
largest time from the loop's fall until it crosses back.

| Corner | FORGET_CYCLES | pass_mask | ready_us | Attack (ns) | Forget (ns) | IF, loop closed (mV) | Least absent margin (mV) | Least present margin (mV) | Simulated | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 4 | 0.80 | 56 | 1245 | 96.6 to 99.2 | -6.6 (codes 1 and 0 fail) | 246 | 6.5 us | 360 s |
| ss_hot | 22 | 7 | 0.84 | 47 | 1720 | 94.8 to 98.9 | 39.1 | 230 | 8.4 us | 383 s |
| ff_cold | 22 | 7 | 0.79 | 15 | 790 | 94.0 to 100.9 | 69.1 | 226 | 8.4 us | 602 s |
| ss_cold | 30 | 7 | 1.46 | 22 | 2142 | 106.3 to 116.1 | 53.1 | 221 | 10 us | 505 s |
| ff_hot | 22 | 7 | 0.49 | 18 | 655 | 84.0 to 89.1 | 68.0 | 225 | 8.4 us | 467 s |

The sequencer's FORGET_CYCLES of 12 is too short at every corner but ff_cold
and ff_hot, and READY_CYCLES of 16 leaves 0.14 us after ready at ss_cold.
READY_CYCLES = 20 and FORGET_CYCLES = 28 cover the slowest corner (ss_cold)
by 0.54 us and 0.66 us, and ATTACK_CYCLES = 4 is ten times the slowest
attack. With those counts the sequence ends at 9.9 us, which the bench's
10 us run covers, and at ss_cold the bench returned pass_mask = 7 in 570 s
of CPU, with least margins of 46.4 mV (absent) and 219 mV (present). The
other corners were not run with those counts. The IF with the loop closed is about twice the design's
50 mV, because the attenuator's tap table sets the single-ended level at
the RF pins to 50 mV / G_k. At 50 ps the tt run took 453 s and gave the same
decisions, with margins within 0.7 mV of the 100 ps run. With the tester
tone off, `make selftest-toneoff` gave pass_mask = 0 at tt (524 s of CPU for
10 us), with the hold 64.2 to 64.7 mV under the reference at every strobe.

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

The whole of `.ci/run` took 1543 s of wall time on 8 cores, against a
target of 20 minutes. A second clean-clone run, of commit 8ac9d1c (the
measurement helpers shared and KLU set once in the harness), took 1684 s
and gave the same worst figure in every row of the table above. signoff takes the rows in the order of the locked
limits file, so the start-up deck (12 minutes a run under full load) starts
only after the gain, step, IIP3 and 40 offset runs, about 9.5 minutes into
the run, and extraction makes each full-circuit run about 40% slower than
on the schematic core (the extracted core has 72 single-finger devices
against 10 instances). The runs' processor time, as measured one at a time
at tt on the extracted core with the machine otherwise lightly loaded, is
listed below.

| Bench | Runs in CI | Simulated time | CPU time a run (tt) |
|---|---|---|---|
| startup | 5 | 13 us at 50 ps | 618 s (ss_hot, default solver) |
| iip3 | 1 | 3 x 0.95 us at 10 ps | 609 s (default solver) |
| step | 5 | 3 x 0.95 us at 20 ps | 310 s (default solver) |
| gain | 5, and 5 more for the circuit fault | 0.95 us at 20 ps | 124 s (default solver), 100 s at ff_hot with KLU |
| cmstep | outside CI | 1.0 us at 20 ps | 97 s (ff_hot, KLU) |
| trip | 40 | 8 x 2.8 us at 0.2 ns | 64 s |
| offset | 40 | 0.65 us at 50 ps | 43 s (KLU), 48 s (default solver) |
| idd | 3 | 0.67 us at 50 ps | 48 s (ss_hot, default solver) |
| cmfb | 5 | .ac, 4 runs | 3 s |
| model | 5 | 1.95 us at 40 ps, and block .ac, .noise, a short transient and 2 x 225 ns two-tone transients at 20 ps | 143 to 173 s (whole command, both runs) |

## Model

The Python model (`model/`) gives the conversion gain at each code, IM3,
IIP3 and the DSB noise figure from block benches that the command bench
`model` runs at the same corner, beside one transistor run of the whole
circuit. The quad is held in one switch state through the LO buffer's
output resistance (229 ohm high, 136 ohm low) in every block bench. The
differential current of the NMOS and PMOS transconductors is
i(v) = a1 v + a2 v^2 + a3 v^3 of the differential voltage at the RF pins,
with a1 from `.ac` at 905 MHz and a2, a3 from the harmonics of a -20 dBm
tone, the quad's source nodes being held at RF by 1 F to ground. A share eta
of it enters the quad (`.ac` at 905 MHz, source nodes free), the square wave
of the LO converts it with 2/pi, and Z_IF is the load of each code at 5 MHz
with the bench's 1 pF and 100 kohm per side, the quad's static output
resistance included:

    G = (2/pi) |eta a1| |Z_IF|
    IIP3: A = sqrt(4/3 |b1 / b3|), P = A^2 / (2 x 100 ohm)
    F_DSB = [(pi^2/8) G^2 (S_lower + S_upper + 2 S_src) + S_IF] / (2 G^2 S_src)

IIP3 comes from the series b1 v + b2 v^2 + b3 v^3 of the current that enters
the quad (source nodes free), because the transconductor alone is far more
linear (+11 to +14 dBm, printed as transconductor_iip3_dbm) than the circuit
(design failure 8.5). Two tones of equal power at 910 and 915 MHz drive the
pins at -40 and -35 dBm per tone, and the current is read at 905 and 910 MHz
over 200 ns, so b3 = I(905 MHz) / ((3/4) A^3) at -40 dBm and b1 is the
910 MHz term less the cubic's (9/4) b3 A^3. The command fails when the IM3
slope between the two levels is more than 0.5 from 3 (design failure 8.7). The noise figure is an estimate from `.noise`
at the two switch-state operating points (default solver): the noise of the
DUT ahead of the switches, referred to the source at 895 and 905 MHz, folds
from every odd LO harmonic (pi^2/8), the noise behind the switches (load,
shunts, common-mode sense, detector input) is taken at 5 MHz, the source is
100 ohm at 290 K, and the bench's IF load is noiseless. The transistor gain
comes from one transient that steps the code down after each 400 ns window
(`benches/model/convert.sp`, 40 ps step, 100 ns left after each change); at
tt it reads 0.028, 0.033 and 0.030 dB above the step bench.

The table lists the figures of `signoff sim signoff/nipreuse.toml model
--corner C`, one corner at a time (`make model`), with the extracted core,
at the commit that took IM3 from two tones. Gains are for codes 2, 1 and 0.

| Corner | Model gain (dB) | Transistor gain (dB) | gain_error_db | nf_dsb_db | iip3_dbm | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 24.11, 18.11, 12.15 | 23.84, 18.03, 12.21 | 0.27, 0.08, 0.06 | 11.8 | -11.6 | 161 |
| ss_hot | 24.08, 18.21, 12.35 | 23.98, 18.26, 12.47 | 0.10, 0.04, 0.12 | 12.5 | -12.3 | 151 |
| ff_cold | 23.97, 17.95, 12.00 | 23.41, 17.73, 11.94 | 0.56, 0.22, 0.05 | 10.9 | -10.4 | 173 |
| ss_cold | 24.90, 19.28, 13.61 | 24.67, 19.25, 13.69 | 0.23, 0.03, 0.08 | 10.3 | -12.7 | 143 |
| ff_hot | 23.10, 17.12, 11.18 | 22.62, 16.97, 11.18 | 0.48, 0.16, 0.00 | 13.0 | -10.3 | 165 |

CPU is the user time of the whole command (both simulations, which run side
by side, and Python). The model's IIP3 meets the stretch limit of -15 dBm
at every corner, with IM3 slopes of 3.09 to 3.18. The iip3 bench reads
-10.4 dBm at tt, 1.2 dB above the model. The difference has not been traced.
The model holds the quad in a static switch state, and the iip3 bench
measures IM3 at 5 MHz with the LO switching and the two-tone envelope at
5 MHz inside the CMFB loop's bandwidth. The gain error grows with the load of the code and is
largest at the fast corners, which points at the quad's output conductance
while it switches (both switches of a pair on near each LO crossing), a
term that the static load leaves out. eta is 0.75 to 0.82, below the
plan's 0.85.

The second circuit fault, `tests/faults/pmos_coupling_swapped.patch`, ties
each PMOS coupling capacitor to the opposite RF pin, so the NMOS and PMOS
RF currents subtract. On a patched copy at tt the gain bench read 10.26 dB
(function_typical, limit 20 dB), and the model bench printed a1 = 3.25 mS
against 15.45 mS, a model gain of 10.57 dB against 10.29 dB on the
transistors (gain_error_db 0.28 dB at the top code), nf_dsb_db = 24.6 dB and
iip3_dbm = -0.2 dBm. Its [[fault]] entry expects function_typical to fail.
The model bench has not yet run inside a whole `signoff run`, so the CI
times above do not include its five runs of about 2.5 CPU minutes each.
| selftest | 5 | 10 us at 100 ps | 360 s for 6.5 us (tt), 602 s for 8.4 us (ff_cold) |

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make demo` | Makes the Python environment (`build/venv`), draws the core, and runs the gain bench at the typical corner on the extracted core, printing the conversion gain. |
| `make check` | The whole test: the measurement code's pytest cases, the drawn core, then `signoff run` on every configuration in `signoff/` side by side, then the pending list. |

`make check` is the project's test command, and CI runs it through `.ci/run`.
Other targets are listed in the table below.

| Target | What it does |
|---|---|
| `make layout` | Draws `nip_core` with `layout/core.py` into `build/gds/nip_core.gds` (never committed). |
| `make layout-png` | Writes the layout plot `doc/core_layout.png` (generated, committed) through KLayout's Python module (`$PYTHON_EXE`). |
| `make cmstep` | Runs the common-mode step bench at the five corners, outside CI. |
| `make model` | Runs the model bench at the five corners, one at a time, outside `signoff run`. |
| `make selftest` | Runs the selftest bench at the five corners, outside CI. |
| `make selftest-toneoff` | Runs the selftest bench at tt with the tester tone off, outside CI, and fails unless pass_mask is 0. |
| `make crossings` | Runs each block's shortest bench at the four crossings outside CI (`benches/crossings.toml`), recorded in `doc/crossings.rst`. |
| `make gmid` | Regenerates the gm/ID tables and their plot (`gmid/`), which are generated files and committed. |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. It runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in `signoff/pending`. |
| ngspice 45 | Every simulation, with its Icarus co-simulation libraries (`ivlng.so`, `ivlng.vpi`). |
| Icarus Verilog 13 | Compiles the sequencer (`build/nip_seq.vvp`) for the selftest bench. |
| SKY130 (`$PDK_ROOT/sky130A`) | Device models. |
| Python 3 with numpy, pytest and gdstk | The measurement code, its tests and the layout script; `make` installs them into `build/venv`. |
| Magic, Netgen and KLayout | DRC, LVS and extraction of the drawn core, run by `signoff`; KLayout's Python module also draws the layout plot. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top `nipreuse.sp` |
| `layout/` | The gdstk script that draws `nip_core`, and the script of its plot |
| `benches/` | One ngspice deck a bench, the shared circuit and harness, and `post.py`, which computes figures from the raw files |
| `benches/blocks/` | Block testbenches of the bias and the LO buffer |
| `nipmeas/` | Measurement code: raw-file reader and figure functions |
| `model/` | Python model of gain, IM3 and noise, and its command bench |
| `benches/model/` | Block benches of the model and its one-run transistor gain |
| `gmid/` | gm/ID sweep script, its tables and plot |
| `signoff/` | Sign-off configurations (`nipreuse.toml` of kind models, `core.toml` of kind analog for the drawn core), the locked limits and the pending list |
| `tests/cases/` | pytest cases of the measurement code, the model and the crossings script |
| `tests/faults/` | Planted faults, each a patch that signoff applies to a copy |
| `doc/` | Design failures, the design review's findings, the crossings record and the layout plot |
