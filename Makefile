# ==============================================================================
# Makefile    ALCAP set-up, simulation and sign-off
# ==============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

# post scripts call python3, which must be the one with numpy
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: run test pytest signoff tables crossings noise-parts records plots clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# channel at one corner, clock running; the extracted core needs the layout
run: $(PYTHON) layout
	signoff sim signoff/alcap.toml channel --corner $(CORNER) --samples 0

# gm/ID and gate-current tables, committed under tables/
tables: $(PYTHON)
	$(PYTHON) scripts/device_tables.py --out tables --work build/tables

# five largest noise shares, from the schematics, outside CI
noise-parts: $(PYTHON)
	signoff sim records/schematic.toml noise_parts --corner $(CORNER) --samples 0 --out build/noise-parts

# shortest benches at the crossings of the supply and temperature ranges, and
# the lpf bench at the corners of its rows, outside CI; each log is kept under
# build/crossings
CROSSINGS        := ss_cold ff_hot_low ff_cold_high ss_hot_high ff_hot_wcs ff_hot_low_wcs ss_cold_bcs
CROSSING_BENCHES := ac loop psrr channel
CROSSING_JOBS    ?= 2

crossings: $(PYTHON) layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench $$corner"; grep -E "^(row|$$bench )" build/crossings/$$bench.$$corner.log; \
	done; done
	@signoff sim crossings/crossings.toml lpf --samples 0 -j $(CROSSING_JOBS) \
	  --out build/crossings/lpf > build/crossings/lpf.log 2>&1; echo "lpf exit $$?"
	@echo "== lpf"; grep -E "^(row|lpf )" build/crossings/lpf.log

# datasheet plots under doc/plots, from runs kept under build/plots and from
# the records in doc/records, which `make records` must have brought up to date
# the corners of the locked limits, and the typical one (listed first) for the
# low-pass and settle curves
PLOT_RUNS   = $(foreach corner,$(RECORD_CORNERS),ac.$(corner) noise.$(corner)) \
              lpf.$(firstword $(RECORD_CORNERS)) settle.$(firstword $(RECORD_CORNERS))
PLOT_NAMES := blocks gain noise lowpass settle hp_code thd_amplitude
PLOT_JOBS  ?= 2

plots: $(PYTHON) layout
	@test -n "$(RECORD_CORNERS)" || { echo "plots: no corners read from signoff/alcap.limits.toml"; exit 1; }
	@mkdir -p build/plots
	@for run in $(PLOT_RUNS); do echo "$${run%.*} $${run#*.}"; done | \
	  xargs -P $(PLOT_JOBS) -L 1 sh -c 'echo "$$0 $$1"; signoff sim signoff/alcap.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out build/plots/$$0-$$1 > build/plots/$$0-$$1.log 2>&1 || { echo "$$0 $$1 failed, see build/plots/$$0-$$1.log"; exit 1; }'
	$(PYTHON) scripts/plots.py --runs build/plots --out doc/plots --only $(PLOT_NAMES)
	$(LAYOUT_PYTHON) layout/plot_layout.py

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

.PHONY: logic flow

# Verilator bench and Icarus reset test of alcap_ctrl
logic:
	signoff sim signoff/alcap.toml logic --corner tt --samples 0 --out build/logic

# OpenROAD flow of alcap_ctrl, slack at its slow and fast corners
flow:
	signoff sim signoff/alcap.toml flow --corner tt --samples 0 --out build/flow

# model records at tt, ss_cold and ff_hot, outside CI, joined into
# doc/records/NAME.csv; a corner that fails is written there as a failure
RECORD_CORNERS = $(shell $(PYTHON) scripts/model_records.py corners)
RECORDS        := thd_sweep hp_codes noise_density shift_sweep

records: $(addprefix records-,$(RECORDS))

records-%: $(PYTHON) layout
	@mkdir -p build/records
	@test -n "$(RECORD_CORNERS)" || { echo "records: no corners read from signoff/alcap.limits.toml"; exit 1; }
	@for corner in $(RECORD_CORNERS); do \
	  rm -f build/records/$*.$$corner.csv; \
	  signoff sim records/model.toml $* --corner $$corner --samples 0 \
	    --out build/records/$*.$$corner > build/records/$*.$$corner.log 2>&1; \
	  echo "== $* $$corner (exit $$?)"; \
	done
	$(PYTHON) scripts/model_records.py $* --collect records-$*

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# gdstk from PyPI beside the kit's PCells, which need the klayout of $(PYTHON_EXE)
PYTHON_EXE    ?= python3
LAYOUT_VENV   := build/layout-venv
LAYOUT_PYTHON := $(LAYOUT_VENV)/bin/python

.PHONY: layout

$(LAYOUT_PYTHON):
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) -m pip install --quiet gdstk

layout: $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) layout/alcap_core.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
