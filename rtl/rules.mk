# ============================================================================
# rules.mk           Icarus build of the trim logic
# ============================================================================

RTL_BUILD_DIR := build/rtl
RTL_SOURCES   := rtl/trim_fsm.sv
RTL_TOP       := trim_fsm_cosim

.PHONY: rtl
rtl: $(RTL_BUILD_DIR)/trim_fsm.vvp

$(RTL_BUILD_DIR)/trim_fsm.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL_SOURCES)
