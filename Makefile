# ----------------------------------------------------------------------------
# Makefile  Benches, tests and sign-off of the mixer
# ----------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rx_gain tx_gain rx_compression rx_supply isolation power noise function ifbuf_loop startup device_voltage
CORNER  ?= tt

.PHONY: all sim test pytest signoff crossings clean

all: test

# Python with the packages that the post-scripts and tests import
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at one corner, then the results table
sim: $(VENV)/done
	@mkdir -p build/sim
	@for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim signoff/kudam.toml $$bench --corner $(CORNER) > build/sim/$$bench.log 2>&1 || exit 1; \
	    grep -E '^\s*[A-Za-z_]+\s*=' build/sim/$$bench.log || true; \
	done

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# signoff run on each configuration; SIGNOFF FAIL or ERROR exits non-zero
signoff: $(VENV)/done
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

# shortest benches at the corner crossings, outside CI; rewrites the table in doc/crossings.rst
crossings: $(VENV)/done
	$(PYTHON) scripts/crossings.py 4

clean:
	rm -rf build
