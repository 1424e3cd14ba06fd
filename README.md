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
3c67731 on a clean clone (`build/signoff/nipreuse/spec/table.md`). Every
figure comes from the schematic: no block is drawn yet, so the conversion
gain row still runs on the schematic core, and the rows of the model, the
sequencer and the loopback are not measured. They stand in `signoff/pending`.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Conversion gain, typical corner (function_typical) | >= 20 dB | 24.3 dB | tt | schematic |
| Conversion gain, every corner (conversion_gain) | >= 20 dB | 23.2 dB | ff_hot | schematic, extracted core pending |
| Gain step (gain_step) | 4.5 to 7.5 dB | 5.52 to 5.88 dB | ss_cold | schematic |
| IIP3 (iip3) | >= -20 dBm | -9.9 dBm | tt | schematic |
| IF offset, 8 mismatch samples (if_offset) | <= 80 mV | 11.1 mV | ss_hot | schematic |
| Start-up (startup) | <= 2 us | 1.85 us | ff_hot | schematic |
| LO start-up (lo_startup) | <= 2 us | 0.78 us | ff_hot | schematic |
| Detector trip, 8 mismatch samples (trip_error) | -3 to +3 dB | -1.43 to +1.18 dB | ss_cold | schematic |
| Supply current at 1.8 V and 27 C (supply_current) | <= 4.0 mA | 2.91 mA | ff process | schematic |
| CMFB phase margin (cmfb_phase_margin) | >= 45 deg | 72.5 deg | ss_cold | schematic |
| Loopback self-test (selftest) | = 7 | not measured | | pending |
| Model against transistors (model_gain_error) | <= 1 dB | not measured | | pending |
| Sequencer bench, slack and routing (logic_bench, logic_slack, logic_route) | 0, >= 0 ns, 0 | not measured | | pending |

In the same run the CMFB loop crosses unity between 3.8 MHz (ss_hot) and
6.4 MHz (ff_cold), so it misses the 4 MHz that the plan budgets at ss_hot,
and the gain bench's smallest quad switch margin beyond saturation is
0.26 V (ff_hot). The
verdict was SIGNOFF OPEN: every failed item is in the pending list. The
whole of `.ci/run` took 1751 s of wall time on 8 cores, most of it in the
start-up, offset, trip and IIP3 benches.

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
| `make crossings` | Runs each block's shortest bench at the four crossings outside CI (`benches/crossings.toml`), recorded in `doc/crossings.rst`. |
| `make gmid` | Regenerates the gm/ID tables and their plot (`gmid/`), which are generated files and committed. |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. It runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in `signoff/pending`. |
| ngspice 45 | Every simulation. |
| SKY130 (`$PDK_ROOT/sky130A`) | Device models. |
| Python 3 with numpy, pytest and gdstk | The measurement code, its tests and the layout script; `make` installs them into `build/venv`. |
| Magic, Netgen and KLayout | DRC, LVS and extraction of the drawn core, run by `signoff`; KLayout's Python module also draws the layout plot. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top `nipreuse.sp` |
| `layout/` | The gdstk script that draws `nip_core`, and the script of its plot |
| `benches/` | One ngspice deck a bench, the shared harness, and `post.py`, which computes figures from the raw files |
| `benches/blocks/` | Block testbenches of the bias and the LO buffer |
| `nipmeas/` | Measurement code: raw-file reader and figure functions |
| `gmid/` | gm/ID sweep script, its tables and plot |
| `signoff/` | Sign-off configurations (`nipreuse.toml` of kind models, `core.toml` of kind analog for the drawn core), the locked limits and the pending list |
| `tests/cases/` | pytest cases of the measurement code and of the crossings script |
| `tests/faults/` | Planted faults, each a patch that signoff applies to a copy |
| `doc/` | Design failures, the design review's findings, the crossings record and the layout plot |
