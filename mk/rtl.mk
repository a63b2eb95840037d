# LOGIC
RTL_DIR      := build/rtl
IVERILOG     ?= iverilog
VVP          ?= vvp
RTL_FLAGS    := -g2012 -Wall
RTL_SOURCES  := rtl/controller.sv

.PHONY: rtl tb controller_tb reset_tb

rtl: $(RTL_DIR)/controller_cosim.vvp $(RTL_DIR)/controller_cosim_short_wait.vvp

tb: controller_tb reset_tb

$(RTL_DIR):
	mkdir -p $@

# d_cosim wants the wrapper as the only top module
$(RTL_DIR)/controller_cosim.vvp: $(RTL_SOURCES) rtl/controller_cosim.sv | $(RTL_DIR)
	$(IVERILOG) $(RTL_FLAGS) -s controller_cosim -o $@ $^

# The calibration bench starts from a settled operating point and covers the searches only,
# so it runs the same RTL with a 4-clock bias wait. The top bench keeps the 20 us wait.
$(RTL_DIR)/controller_cosim_short_wait.vvp: $(RTL_SOURCES) rtl/controller_cosim.sv | $(RTL_DIR)
	$(IVERILOG) $(RTL_FLAGS) -s controller_cosim -Pcontroller_cosim.SETTLE_CYCLES=4 -o $@ $^

$(RTL_DIR)/controller_tb.vvp: $(RTL_SOURCES) tb/controller_tb.sv | $(RTL_DIR)
	$(IVERILOG) $(RTL_FLAGS) -s controller_tb -o $@ $^

$(RTL_DIR)/reset_tb.vvp: $(RTL_SOURCES) tb/reset_tb.sv | $(RTL_DIR)
	$(IVERILOG) $(RTL_FLAGS) -s reset_tb -o $@ $^

# BENCHES
# Each bench passes only on its own last line, so a crash or a missing line fails too.
controller_tb: $(RTL_DIR)/controller_tb.vvp
	$(VVP) -n $< | tee $(RTL_DIR)/controller_tb.log
	@tail -n 2 $(RTL_DIR)/controller_tb.log | grep -q '^failures = 0$$'

reset_tb: $(RTL_DIR)/reset_tb.vvp
	$(VVP) -n $< | tee $(RTL_DIR)/reset_tb.log
	@tail -n 2 $(RTL_DIR)/reset_tb.log | grep -q '^unknown_outputs = 0$$'
