#======================================================================
# Makefile    build, main job and checks
#======================================================================

SIGNOFF    ?= signoff
PYTHON_EXE ?= python3
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV       := build/venv

# The benches' post scripts call python3, so the environment's bin
# leads the path once it exists.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON     ?= python3

.PHONY: all sweep test unit signoff curve crossings mismatch abuse plots layout extract venv clean

all: sweep

include rtl/rtl.mk
include flow/flow.mk

#----------------------------------------------------------------------
# Main job: typical-corner sweep and readback
#----------------------------------------------------------------------

sweep: venv rtl extract
	$(SIGNOFF) sim signoff/moudet.toml sweep --corner tt --samples 0
	$(PYTHON) -m moudet.report build/signoff/moudet.sim.sweep/spec/sweep/tt

#----------------------------------------------------------------------
# Readback curve, regenerated from a fine typical-corner sweep
#----------------------------------------------------------------------

curve: venv rtl extract
	$(SIGNOFF) sim benches/curve.toml curve --corner tt --samples 0
	$(PYTHON) -m moudet.make_curve build/signoff/curve.sim.curve/spec/curve/tt/sweep_points.txt -o moudet/data/readback_tt.csv

#----------------------------------------------------------------------
# Anchor mismatch table, one perturbed device a run
#----------------------------------------------------------------------

mismatch:
	$(PYTHON) doc/notes/mismatch.py

#----------------------------------------------------------------------
# Crossing corners, outside CI, recorded in doc/crossings.md
#----------------------------------------------------------------------

CROSSING_BENCHES ?= op sweep steps bias lock testpin buffer
JOBS             ?= 4

crossings: venv rtl
	$(PYTHON) -m moudet.crossings $(CROSSING_BENCHES) -j $(JOBS)

#----------------------------------------------------------------------
# Abuse records, outside CI, recorded in doc/abuse.md
#----------------------------------------------------------------------

ABUSE_RUNS := tone_late:tt test_sel:tt en_toggle:tt tone_lost:tt,ss_cold overdrive:tt,ss_cold
RUN_NAME    = make $@, $(shell date -u +%Y-%m-%d), commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells circuit benches moudet || echo -dirty)

abuse: venv rtl extract
	@for run in $(ABUSE_RUNS); do \
	    bench=$${run%%:*}; corners=$${run#*:}; \
	    $(SIGNOFF) sim benches/abuse.toml $$bench --corner $$corners --samples 0 -j $(JOBS) \
	        --out build/abuse/$$bench || exit 1; \
	done
	$(PYTHON) -m moudet.abuse build/abuse --run "$(RUN_NAME)" -o doc/abuse.md

#----------------------------------------------------------------------
# Datasheet curves from the run folders of the whole check
#----------------------------------------------------------------------

PLOT_RUN ?= build/signoff/moudet

plots: venv
	$(VENV)/bin/python -m pip install -q -e ".[plots]"
	$(PYTHON) -m moudet.plots $(PLOT_RUN) --run "$(RUN_NAME), from $(PLOT_RUN)" -o doc/plots

#----------------------------------------------------------------------
# Python environment
#----------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

#----------------------------------------------------------------------
# Layout of det_array
#----------------------------------------------------------------------

layout:
	$(KLAYOUT) layout/det_array.py

extract: layout
	$(SIGNOFF) extract signoff/det_array.toml det_array
	$(PYTHON) layout/merge_fingers.py build/extracted/det_array.spice -o build/extracted/det_array_merged.spice

#----------------------------------------------------------------------
# Whole check
#----------------------------------------------------------------------

test: venv rtl unit logic extract signoff

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv rtl extract
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build spec
