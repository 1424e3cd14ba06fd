# ---------------------------------------------------------------------------
# Makefile   build, demo and sign-off of the nipreuse down-converter
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := build/venv

# The benches' post steps and the layout script run on the environment's Python.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all demo test check signoff gmid layout layout-png cmstep crossings plots model selftest selftest-toneoff selftest-mismatch coverage iq-mismatch iq-startup clean FORCE

all: check

# Sequencer for the co-simulation (Icarus)
# SEQUENCER_PARAMETERS takes -P overrides of the wait counts, for example
# -Pnip_seq.FORGET_CYCLES=28. The overrides are kept in a file that changes
# only with them, so that a change rebuilds the sequencer.
SEQUENCER_PARAMETERS ?=

build/nip_seq.parameters: FORCE
	@mkdir -p $(@D)
	@echo '$(SEQUENCER_PARAMETERS)' | cmp -s - $@ || echo '$(SEQUENCER_PARAMETERS)' > $@

build/nip_seq.vvp: rtl/nip_seq.sv build/nip_seq.parameters
	iverilog -g2012 $(SEQUENCER_PARAMETERS) -o $@ rtl/nip_seq.sv

# Python environment
$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q numpy pytest gdstk
	touch $@

# Demo
demo: layout
	signoff sim signoff/nipreuse.toml gain --corner tt | grep -E '^gain tt|gain_db'

# Measurement code
test: $(VENV)/installed
	$(PYTHON) -m pytest -p no:cacheprovider tests/cases

# Sign-off of every configuration
# signoff runs up to -j simulations at a time, one core each, and times each
# out on its wall time. The single channel's configuration, about four
# fifths of CI's processor time, runs on three quarters of the cores; the
# other configurations run one after another on the rest, beside it. On
# two or more cores the two lanes never start more simulations than the
# machine has cores, so a run's wall time stays its own processor time
# (design failure 6.16). Each configuration writes its own log, printed
# whole once both lanes have ended.
CORES        := $(shell nproc)
SIDE_CORES   := $(shell c=$(CORES); echo $$(( c / 4 > 1 ? c / 4 : 1 )))
MAIN_CORES   := $(shell c=$(CORES); s=$(SIDE_CORES); echo $$(( c - s > 1 ? c - s : 1 )))
MAIN_CONFIG  := signoff/nipreuse.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: layout build/nip_seq.vvp
	@mkdir -p build/logs; \
	run() { \
		name=build/logs/$$(basename $$1 .toml); start=$$(date +%s); \
		signoff run $$1 -j $$2 > $$name.log 2>&1; code=$$?; \
		echo "-j $$2, $$(( $$(date +%s) - start )) s of wall time" > $$name.time; \
		return $$code; \
	}; \
	run $(MAIN_CONFIG) $(MAIN_CORES) & main=$$!; \
	( status=0; for config in $(SIDE_CONFIGS); do run $$config $(SIDE_CORES) || status=1; done; exit $$status ) & side=$$!; \
	status=0; wait $$main || status=1; wait $$side || status=1; \
	for config in $(CONFIGS); do \
		name=build/logs/$$(basename $$config .toml); \
		echo "--- signoff run $$config ($$(cat $$name.time))"; cat $$name.log; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

# gm/ID tables and plot (generated, committed)
gmid:
	$(PYTHON) gmid/gmid.py

# Drawn core (gdstk); the GDS stays in build/
layout: $(VENV)/installed
	$(PYTHON) layout/core.py build/gds/nip_core.gds

# Layout plot (committed), through KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-png: layout
	$(KLAYOUT_PYTHON) layout/png.py build/gds/nip_core.gds doc/core_layout.png

# Common-mode step at every corner, outside CI: no locked row reads it
cmstep: layout
	for corner in tt ss_hot ff_cold ss_cold ff_hot; do \
		signoff sim signoff/nipreuse.toml cmstep --corner $$corner || exit 1; \
	done

# ---------------------------------------------------------------------------
# Loopback self-test
# ---------------------------------------------------------------------------

# Every corner, outside CI (signoff runs the same bench for its row)
selftest: layout build/nip_seq.vvp
	status=0; \
	for corner in tt ss_hot ff_cold ss_cold ff_hot; do \
		signoff sim signoff/nipreuse.toml selftest --corner $$corner || status=1; \
	done; \
	exit $$status

# Tester tone off at tt: no code may pass, so the mask must be 0. signoff
# reports its row as missed here, and only the printed mask is read.
selftest-toneoff: layout build/nip_seq.vvp
	@mkdir -p build/logs
	-signoff sim signoff/nipreuse.toml selftest --corner tt --at tone=0 \
		--out build/signoff/selftest-toneoff > build/logs/selftest-toneoff.log 2>&1
	@cat build/logs/selftest-toneoff.log
	@grep -Eq 'pass_mask=0([^0-9.]|$$)' build/logs/selftest-toneoff.log \
		|| { echo "selftest-toneoff: the mask is not 0" >&2; exit 1; }

# Eight mismatch samples at the two ends of the margins: the weakened
# strobe's at ss_cold and the own-level strobe's at ff_hot
MISMATCH_CORNERS ?= ss_cold ff_hot

# signoff's row line read 'met' with a sample at mask 0, so the mask of
# every run is read from its own log. Both corners run whatever the first
# gives.
selftest-mismatch: layout build/nip_seq.vvp
	@mkdir -p build/logs
	@status=0; for corner in $(MISMATCH_CORNERS); do \
		log=build/logs/selftest-mismatch-$$corner.log; \
		signoff sim signoff/nipreuse.toml selftest --corner $$corner --samples 8 -j 8 \
			--out build/signoff/selftest-mismatch-$$corner > $$log 2>&1 \
			|| { cat $$log; exit 1; }; \
		cat $$log; \
		runs=$$(find build/signoff/selftest-mismatch-$$corner -name run.log | wc -l); \
		passed=$$(find build/signoff/selftest-mismatch-$$corner -name run.log \
			-exec grep -lx 'pass_mask = 7' {} + | wc -l); \
		echo "selftest-mismatch: $$passed of $$runs runs at $$corner gave pass_mask = 7"; \
		[ $$runs -eq 9 ] && [ $$passed -eq $$runs ] || status=1; \
	done; \
	exit $$status

# Single faults of the gain-code and loopback path, each applied to a copy
# and run at ss_cold and ff_hot (build/coverage/coverage.csv)
COVERAGE_JOBS ?= 4

coverage: layout build/nip_seq.vvp
	$(PYTHON) tests/coverage/run.py $(COVERAGE_JOBS)

# Crossings outside CI, two runs at a time (build/crossings/)
crossings: layout build/nip_seq.vvp
	TMPDIR=/tmp $(PYTHON) benches/crossings.py build/crossings

# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------
# Gain against RF level and IF frequency, and a start-up waveform, at tt on
# the extracted core, outside CI. The plots in doc/ are generated and
# committed; the figures go to build/plots/figures.txt.
PLOT_RUNS := build/plots/compression/spec/compression/tt \
             build/plots/ifresponse/spec/ifresponse/tt \
             build/plots/startup/spec/startup/tt

$(VENV)/plots-installed: $(VENV)/installed
	$(VENV)/bin/pip install --no-cache-dir -q matplotlib
	touch $@

plots: layout $(VENV)/plots-installed
	@mkdir -p build/plots; status=0; pids=""; \
	for bench in compression ifresponse startup; do \
		signoff sim signoff/nipreuse.toml $$bench --corner tt --out build/plots/$$bench \
			> build/plots/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/plots/compression.log build/plots/ifresponse.log build/plots/startup.log; \
	exit $$status
	$(PYTHON) benches/plots/plot.py $(PLOT_RUNS) doc/plots | tee build/plots/figures.txt

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------

.PHONY: logic flow

# Icarus bench (build/logic/)
logic:
	$(PYTHON) benches/logic/run.py

# Stock ORFS flow on sky130hd, one thread (build/flow/)
flow:
	$(PYTHON) flow/run.py

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Model against the transistors at every corner, one corner at a time,
# outside signoff run (each corner runs two simulations side by side)
model: layout
	for corner in tt ss_hot ff_cold ss_cold ff_hot; do \
		signoff sim signoff/nipreuse.toml model --corner $$corner || exit 1; \
	done

# ---------------------------------------------------------------------------
# LO leakage
# ---------------------------------------------------------------------------

.PHONY: loleak

# LO level at the RF pins at tt on the extracted core, outside CI: no locked
# row reads it, and the core's layout record keeps its figure. signoff sim
# exits 0 without a figure, so the log is read for it.
loleak: layout
	@mkdir -p build/logs
	signoff sim signoff/nipreuse.toml loleak --corner tt --out build/signoff/loleak \
		> build/logs/loleak.log 2>&1 || { cat build/logs/loleak.log; exit 1; }
	@cat build/logs/loleak.log
	@grep -Eq 'lo_at_rf_dbm=-?[0-9]' build/logs/loleak.log \
		|| { echo "loleak: no lo_at_rf_dbm figure" >&2; exit 1; }

# ---------------------------------------------------------------------------
# I/Q pair
# ---------------------------------------------------------------------------

IQ_CORNERS := tt,ss_hot,ff_cold,ss_cold,ff_hot
IQ_JOBS    ?= 8

# Eight mismatch samples of the iq bench at every corner, outside CI, which
# runs them at tt alone: nine runs a corner, the nominal one and eight
# samples. Each run's figures are gathered into build/iq-mismatch/figures.txt
# beside signoff's own table, also when a row is missed. signoff sim exits 0
# without a figure, so every run is read for irr_db.
iq-mismatch: layout
	@mkdir -p build/logs
	@status=0; \
	signoff sim signoff/iq.toml iq --corner $(IQ_CORNERS) --samples 8 -j $(IQ_JOBS) \
		--out build/iq-mismatch > build/logs/iq-mismatch.log 2>&1 || status=1; \
	cat build/logs/iq-mismatch.log; \
	for run in $$(find build/iq-mismatch/spec/iq -mindepth 1 -maxdepth 1 -type d | sort); do \
		echo "--- $$(basename $$run)"; grep -E '^[a-z_]+ = ' $$run/post.log; \
	done > build/iq-mismatch/figures.txt; \
	expected=$$(( $$(echo $(IQ_CORNERS) | tr ',' ' ' | wc -w) * 9 )); \
	runs=$$(grep -c '^--- ' build/iq-mismatch/figures.txt); \
	measured=$$(grep -c '^irr_db = ' build/iq-mismatch/figures.txt); \
	echo "iq-mismatch: $$measured of $$runs runs printed irr_db, $$expected expected (build/iq-mismatch/figures.txt)"; \
	[ $$runs -eq $$expected ] && [ $$measured -eq $$runs ] || status=1; \
	exit $$status

# Start-up of the pair on a 10 us ramp at every corner, outside CI: one run
# takes tens of processor minutes, so its row is recorded, not gated. The
# configuration lives outside signoff/ for that reason.
iq-startup: layout
	@mkdir -p build/logs
	@status=0; \
	signoff sim benches/iq_startup.toml iq_startup --corner $(IQ_CORNERS) -j $(IQ_JOBS) \
		--out build/iq-startup > build/logs/iq-startup.log 2>&1 || status=1; \
	cat build/logs/iq-startup.log; \
	expected=$$(echo $(IQ_CORNERS) | tr ',' ' ' | wc -w); \
	runs=$$(find build/iq-startup/spec/iq_startup -mindepth 1 -maxdepth 1 -type d | wc -l); \
	measured=$$(grep -lx 'startup_us = .*' build/iq-startup/spec/iq_startup/*/post.log 2>/dev/null | wc -l); \
	echo "iq-startup: $$measured of $$runs runs printed startup_us, $$expected expected"; \
	[ $$runs -eq $$expected ] && [ $$measured -eq $$runs ] || status=1; \
	exit $$status
