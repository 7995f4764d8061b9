# Micobal receiver front-end

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/micobal.toml
CORE_CONFIG := signoff/micobal_core.toml
CORNER ?= tt
CROSSINGS := ss_cold,ff_hot_low,ff_wcs,ss_bcs
BENCHES := conv_gain s11 lo_feedthrough ripple_rf ripple_if noise bias_enable bias_startup \
           replica_loop gm_ac lo_only power_down trim_search

.PHONY: all gain test pytest signoff venv tools clean layout picture $(addprefix bench-,$(BENCHES)) \
        mismatch300 crossings flat-core

all: gain

# set-up
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing PDK: $$PDK_ROOT/ihp-sg13g2" >&2; exit 1; }

# drawn core
LAYOUT_GDS := build/gds/core.gds
CORE_SCHEMATIC := ip/core.spice ip/gm.spice ip/quad.spice ip/trim.spice

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/core.py $(CORE_SCHEMATIC)
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# main job: conversion gain at the typical corner
gain: venv tools
	signoff sim $(CONFIG) conv_gain --corner tt

# tests: measurement code, then the whole sign-off run
test: pytest signoff

pytest: venv tools
	$(PYTHON) -m pytest -q tests

# both configurations, the core's drawn from source first
signoff: venv tools layout
	status=0; signoff run $(CONFIG) || status=1; signoff run $(CORE_CONFIG) || status=1; exit $$status

# picture of the drawn core for the docs (committed, made by layout/picture.py)
picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_GDS) -rd png=doc/core_layout.png -rd width=400

# one bench at one corner, e.g. make bench-s11 CORNER=slow
$(addprefix bench-,$(BENCHES)): bench-%: venv tools
	signoff sim $(CONFIG) $* --corner $(CORNER)

# sweeps too long for CI; their summaries are kept in doc/runs/
mismatch300: venv tools
	mkdir -p doc/runs
	signoff sim $(CONFIG) trim_search --corner $(CORNER) --samples 300 -j 2 --schematic --out build/signoff/mismatch300_$(CORNER) \
	  > doc/runs/mismatch300_$(CORNER).txt; status=$$?; \
	$(PYTHON) -m micobal.mismatch build/signoff/mismatch300_$(CORNER) >> doc/runs/mismatch300_$(CORNER).txt || status=1; \
	cat doc/runs/mismatch300_$(CORNER).txt; exit $$status

# each block's shortest bench at the crossings of crossings/micobal.toml;
# the figures are kept in doc/runs/crossings.md
crossings: venv tools
	signoff sim crossings/micobal.toml s11 gm_ac conv_gain bias_startup bias_enable \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/signoff/crossings
	signoff sim crossings/micobal.toml trim_search --corner $(CROSSINGS) --samples 2 -j 2 \
	  --out build/signoff/crossings_trim

# the benches at tt on a flat copy of the schematic core, named as an extraction names it;
# ripple_if is left out because without mismatch its 300 MHz residual is numerical noise
FLAT_BENCHES := $(filter-out ripple_if,$(BENCHES))
flat-core: venv tools
	$(PYTHON) tests/flatten.py build/flat/core.spice
	signoff sim tests/flat_core.toml $(FLAT_BENCHES) --corner tt -j 2 --out build/signoff/flat_core
	signoff sim tests/flat_core.toml $(FLAT_BENCHES) --corner tt --schematic -j 2 --out build/signoff/flat_core_schematic

clean:
	rm -rf build
