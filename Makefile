#======================================================================
# Makefile    build, main job and checks
#======================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sweep test unit signoff curve mismatch clean

all: sweep

include rtl/rtl.mk

#----------------------------------------------------------------------
# Main job: typical-corner sweep and readback
#----------------------------------------------------------------------

sweep: rtl
	$(SIGNOFF) sim signoff/moudet.toml sweep --corner tt --samples 0
	$(PYTHON) -m moudet.report build/signoff/moudet.sim.sweep/spec/sweep/tt

#----------------------------------------------------------------------
# Readback curve, regenerated from a fine typical-corner sweep
#----------------------------------------------------------------------

curve: rtl
	$(SIGNOFF) sim benches/curve.toml curve --corner tt --samples 0
	$(PYTHON) -m moudet.make_curve build/signoff/curve.sim.curve/spec/curve/tt/sweep_points.txt -o moudet/data/readback_tt.csv

#----------------------------------------------------------------------
# Anchor mismatch table, one perturbed device a run
#----------------------------------------------------------------------

mismatch:
	$(PYTHON) doc/notes/mismatch.py

#----------------------------------------------------------------------
# Whole check
#----------------------------------------------------------------------

test: rtl unit logic signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build spec
