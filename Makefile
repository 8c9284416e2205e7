# ============================================================================
# Makefile   yamrefpipe build, benches and tests
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/yamrefpipe.toml
DRAWN   := signoff/mdac1.toml
CORNER  ?= tt
BENCH   ?= adc

.PHONY: all build gmid trimdrive layout adc bench crossings flow test pytest signoff pending clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: gmid trimdrive layout

gmid: build/gmid/nfet_tt.csv

build/gmid/nfet_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner tt --temp 27 --out build/gmid

# The committed driver must equal what its generator writes.
trimdrive:
	mkdir -p build
	$(PYTHON) tools/trimdrive.py > build/trimdrive.sp
	cmp build/trimdrive.sp benches/trimdrive.sp

layout:
	$(PYTHON) layout/mdac1.py

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# Main job: sixteen DC levels through the whole converter at typical.
adc: layout
	signoff sim $(CONFIG) adc --corner tt --out build/adc
	@cat build/adc/spec/adc/tt/codes.txt

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)_$(CORNER)

# Block benches at the crossing corners, outside CI.
crossings:
	tools/crossings.sh

# Controller through the stock OpenROAD flow
flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side; either one failing fails the target.
# Seven and two cores keep the whole-converter runs (2.2 GB each) in memory.
signoff:
	mkdir -p build
	signoff run $(CONFIG) -j 7 > build/signoff_models.log 2>&1 & models=$$!; \
	signoff run $(DRAWN) -j 2 > build/signoff_drawn.log 2>&1 & drawn=$$!; \
	wait $$models; models_status=$$?; wait $$drawn; drawn_status=$$?; \
	cat build/signoff_models.log build/signoff_drawn.log; \
	test $$models_status -eq 0 && test $$drawn_status -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
