# ---------------------------------------------------------------------------
# Makefile   build, demo and sign-off of the nipreuse down-converter
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all demo test check signoff gmid clean

all: check

# Demo
demo:
	signoff sim signoff/nipreuse.toml gain --corner tt | grep -E '^gain tt|gain_db'

# Measurement code
test:
	$(PYTHON) -m pytest -p no:cacheprovider tests/cases

# Sign-off of every configuration
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

# gm/ID tables and plot (generated, committed)
gmid:
	$(PYTHON) gmid/gmid.py

# Crossings outside CI, two runs at a time (build/crossings/)
.PHONY: crossings
crossings:
	TMPDIR=/tmp $(PYTHON) benches/crossings.py build/crossings

clean:
	rm -rf build
