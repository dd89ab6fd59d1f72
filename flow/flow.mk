#======================================================================
# flow.mk    moudet_ctrl through the OpenROAD flow
#======================================================================

FLOW_HOME   ?= /opt/orfs/flow
FLOW_WORK   := $(CURDIR)/build/flow
FLOW_LOG    := $(FLOW_WORK)/flow.log
FLOW_CORES  ?= 1
FLOW_MAKE    = $(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
               DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
               NUM_CORES=$(FLOW_CORES) \
               OPENROAD_EXE=$$(command -v openroad) YOSYS_EXE=$$(command -v yosys)

.PHONY: flow

# The flow starts from an empty folder each time, because its own make
# rules do not follow changes of config.mk or the SDC. Its output goes
# to flow.log, so that only the figures reach the bench.
flow:
	@for tool in openroad yosys; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f $(FLOW_HOME)/Makefile || { echo "no OpenROAD flow in FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@$(FLOW_MAKE) finish > $(FLOW_LOG) 2>&1 \
	    || { tail -n 30 $(FLOW_LOG) >&2; echo "flow failed, see $(FLOW_LOG)" >&2; exit 1; }
	@$(FLOW_MAKE) run RUN_SCRIPT=$(CURDIR)/flow/corner_slack.tcl RUN_LOG_NAME_STEM=7_corner_slack >> $(FLOW_LOG) 2>&1 \
	    || { tail -n 30 $(FLOW_LOG) >&2; echo "corner slack failed, see $(FLOW_LOG)" >&2; exit 1; }
	@$(PYTHON) -m moudet.flow_report $(FLOW_WORK)
