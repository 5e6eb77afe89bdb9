# Seaquad

CONFIG := signoff/seaquad.toml
CORNER ?= tt
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := convert gain trim p1db s11 wake powerdown baseband dac startup lostart noise headroom

GDS := build/gds/rf_core.gds
EXTRACTED := build/extracted/rf_core_fingers.spice
LAYOUT_PNG := doc/rf_core_layout.png

.PHONY: all deps gmid test layout gds layout-png signoff check convert pending crossings clean core $(BENCHES)

all: check

# install the Python packages the scripts import
deps: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir numpy pytest klayout psutil
	touch $@

# build the gm/ID tables from ngspice sweeps
gmid: deps
	$(VENV)/bin/python tools/gmid.py build/gmid

# run the project's own tests
test: deps
	$(VENV)/bin/python -m pytest -q tests

# draw the RF core, extract it and merge the fingers that Magic writes one by one
gds: $(GDS)
$(GDS): $(VENV)/.done layout/rf_core.py layout/lo_buffer.py
	$(VENV)/bin/python layout/rf_core.py rf_core $@

layout: $(EXTRACTED)
$(EXTRACTED): $(GDS) circuits/rf_core.spice circuits/mixer_core.spice circuits/lo_buffer.spice layout/extract.toml
	signoff extract layout/extract.toml rf_core
	$(VENV)/bin/python -m seaquad.extracted build/extracted/rf_core.spice $@ \
	  --schematic circuits/rf_core.spice --top rf_core

# picture of the drawn core for the docs
layout-png: $(GDS)
	$(VENV)/bin/python tools/layout_png.py $(GDS) $(LAYOUT_PNG) 480

# sign off every configuration
signoff: deps
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

# the open items are printed whatever the verdict
check: gmid test layout
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI
# (JOBS=3 caps the simulations that run at once)
crossings: deps layout
	signoff run $(if $(JOBS),-j $(JOBS)) crossings/crossings.toml

# one bench at one corner, for example make gain CORNER=slow_cold
$(BENCHES): deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the core's own row, on the drawn core alone
core: deps layout
	signoff sim signoff/rf_core.toml core --corner $(CORNER)

clean:
	rm -rf build
