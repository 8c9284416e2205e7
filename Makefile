# ============================================================================
# Makefile   yamrefpipe build, benches and tests
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/yamrefpipe.toml
CORNER  ?= tt
BENCH   ?= adc

.PHONY: all build gmid trimdrive adc bench test pytest signoff pending clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: gmid trimdrive

gmid: build/gmid/nfet_tt.csv

build/gmid/nfet_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner tt --temp 27 --out build/gmid

# The committed driver must equal what its generator writes.
trimdrive:
	mkdir -p build
	$(PYTHON) tools/trimdrive.py > build/trimdrive.sp
	cmp build/trimdrive.sp benches/trimdrive.sp

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# Main job: sixteen DC levels through the whole converter at typical.
adc:
	signoff sim $(CONFIG) adc --corner tt

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
