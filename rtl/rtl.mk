#======================================================================
# rtl.mk    controller build and Icarus testbenches
#======================================================================

IVERILOG   ?= iverilog
VVP        ?= vvp
IVFLAGS    := -g2012 -Wall
RTL_BUILD  := build/rtl
CTRL_RTL   := rtl/moudet_ctrl.sv
CTRL_COSIM := rtl/moudet_ctrl_cosim.v
CTRL_TESTS := $(RTL_BUILD)/moudet_ctrl_tb.vvp $(RTL_BUILD)/moudet_ctrl_reset_tb.vvp

.PHONY: rtl logic

#----------------------------------------------------------------------
# Cosimulation image for ngspice
#----------------------------------------------------------------------

rtl: $(RTL_BUILD)/moudet_ctrl.vvp

$(RTL_BUILD)/moudet_ctrl.vvp: $(CTRL_COSIM) $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s moudet_ctrl_cosim -o $@ $^

#----------------------------------------------------------------------
# Testbenches
#----------------------------------------------------------------------

$(RTL_BUILD)/%_tb.vvp: tests/rtl/%_tb.sv $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s $(basename $(@F)) -o $@ $^

logic: $(CTRL_TESTS)
	$(VVP) -n $(RTL_BUILD)/moudet_ctrl_tb.vvp
	$(VVP) -n $(RTL_BUILD)/moudet_ctrl_reset_tb.vvp
