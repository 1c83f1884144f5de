# ----------------------------------------------------------------------------
# Makefile  Benches, tests and sign-off of the mixer
# ----------------------------------------------------------------------------
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rx_gain tx_gain rx_compression rx_supply isolation power noise function ifbuf_loop startup model
CORNER  ?= tt
LAYOUTS := kudam_ifbuf kudam_core
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT    ?= $(or $(PYTHON_EXE),python3)
RESULTS ?= build/signoff

.PHONY: all sim test pytest signoff crossings layout extract layout-png records plots datasheet clean

all: test

# Python with the packages that the post-scripts and tests import
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at one corner on the extracted cells, side by side up to JOBS at once; each
# bench's figures are printed in the order of the list, a failing bench prints its log's tail,
# and sim fails at the end
JOBS ?= $(shell nproc)
sim: $(VENV)/done extract
	@mkdir -p build/sim
	@rm -f $(BENCHES:%=build/sim/%.$(CORNER).status)
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I '{}' sh -c \
	    'signoff sim signoff/kudam.toml {} --corner $(CORNER) > build/sim/{}.$(CORNER).log 2>&1; \
	     echo $$? > build/sim/{}.$(CORNER).status' || true
	@failed=""; \
	for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    log=build/sim/$$bench.$(CORNER).log; \
	    if [ "$$(cat build/sim/$$bench.$(CORNER).status 2>/dev/null)" = 0 ]; then \
	        grep -E '^[A-Za-z_]\w* [^:]*: \w+=|^row ' $$log; \
	    else \
	        tail -12 $$log; failed="$$failed $$bench"; \
	    fi; \
	done; \
	test -z "$$failed" || { echo "sim: failed at $(CORNER):$$failed"; exit 1; }

# Magic scripts to .mag and GDS under build/; always redrawn, each takes seconds
layout:
	@mkdir -p build/mag build/gds
	@for cell in $(LAYOUTS); do \
	    echo "== layout $$cell"; \
	    $(MAGIC) layout/$$cell.tcl > build/mag/$$cell.log 2>&1 < /dev/null \
	        || { tail -5 build/mag/$$cell.log; exit 1; }; \
	done

# Magic's netlists of the drawn cells, their fingers merged into one instance
# a transistor, which the benches simulate five times faster
extract: layout $(VENV)/done
	@for cell in $(LAYOUTS); do \
	    echo "== extract $$cell"; \
	    signoff extract layout/extraction.toml $$cell > build/mag/$$cell.extract.log 2>&1 \
	        || { tail -5 build/mag/$$cell.extract.log; exit 1; }; \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# layout plots for the documentation; needs Python with the klayout module
layout-png: layout
	$(PLOT) layout/plot.py build/gds/kudam_core.gds doc/kudam_core_layout.png 1400
	$(PLOT) layout/plot.py build/gds/kudam_ifbuf.gds doc/kudam_ifbuf_layout.png 700

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# signoff run on each configuration; SIGNOFF FAIL or ERROR exits non-zero
signoff: $(VENV)/done extract
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

# shortest benches at the corner crossings, outside CI; rewrites the table in doc/crossings.rst
crossings: $(VENV)/done
	$(PYTHON) scripts/crossings.py 4

# model sweeps too long for CI, from a model bench run at $(CORNER); rewrites doc/records,
# RUN names the commit simulated, e.g. RUN="commit 18a9b01"
records: $(VENV)/done extract
	$(if $(RUN),,$(error RUN must name the commit that the model bench simulates))
	@mkdir -p build/sim
	signoff sim signoff/kudam.toml model --corner $(CORNER) > build/sim/model.$(CORNER).log 2>&1 \
	    || { tail -5 build/sim/model.$(CORNER).log; exit 1; }
	$(PYTHON) scripts/records.py --corner $(CORNER) --run "signoff sim of $(RUN)" \
	    --parameters build/signoff/kudam.sim.model/spec/model/$(CORNER)/model_parameters.json

# datasheet curves and results table from the sign-off run in $(RESULTS), outside CI;
# RUN names that run in the text, e.g. RUN="CI run of commit 18a9b01"
plots: $(VENV)/done
	$(if $(RUN),,$(error RUN must name the run that made $(RESULTS)))
	$(PYTHON) scripts/plots.py --results $(RESULTS)/kudam --run "$(RUN)"

datasheet: $(VENV)/done
	$(if $(RUN),,$(error RUN must name the run that made $(RESULTS)))
	$(PYTHON) scripts/datasheet_table.py --results $(RESULTS) --run "$(RUN)"

clean:
	rm -rf build
