# Seaquad

CONFIG := signoff/seaquad.toml
CORNER ?= tt
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := convert gain trim p1db s11 wake powerdown baseband dac startup lostart noise headroom

.PHONY: all deps gmid test signoff check convert pending crossings clean $(BENCHES)

all: check

# install the Python packages the scripts import
deps: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir numpy pytest
	touch $@

# build the gm/ID tables from ngspice sweeps
gmid: deps
	$(VENV)/bin/python tools/gmid.py build/gmid

# run the project's own tests
test: deps
	$(VENV)/bin/python -m pytest -q tests

# sign off every configuration
signoff: deps
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

# the open items are printed whatever the verdict
check: gmid test
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI
# (JOBS=3 caps the simulations that run at once)
crossings: deps
	signoff run $(if $(JOBS),-j $(JOBS)) crossings/crossings.toml

# one bench at one corner, for example make gain CORNER=slow_cold
$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
