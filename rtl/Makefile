# Paths are relative to rtl/, since the top Makefile runs make -C rtl.
COSIM_DIR := ../build/cosim
TEST_DIR := ../build/rtl
IVERILOG := iverilog -g2012 -Wall

RTL := lomtrim_ctrl.sv

.PHONY: all reset tb

all: $(COSIM_DIR)/lomtrim_ctrl.vvp

# D_COSIM IMAGE
$(COSIM_DIR)/lomtrim_ctrl.vvp: $(RTL) lomtrim_ctrl_cosim.sv
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -s lomtrim_ctrl_cosim -o $@ $^

# TESTBENCHES
$(TEST_DIR)/%.vvp: tb/%.sv $(RTL)
	@mkdir -p $(TEST_DIR)
	$(IVERILOG) -s $* -o $@ $^

# The sign-off tool reads the one figure line. A log without it fails the run.
reset: $(TEST_DIR)/reset_tb.vvp
	@vvp -n $< > $(TEST_DIR)/reset.log
	@grep -E '^unknown_outputs = [0-9]+$$' $(TEST_DIR)/reset.log || { cat $(TEST_DIR)/reset.log >&2; exit 1; }

tb: $(TEST_DIR)/ctrl_tb.vvp
	@vvp -n $< > $(TEST_DIR)/ctrl_tb.log || { cat $(TEST_DIR)/ctrl_tb.log; exit 1; }
	@cat $(TEST_DIR)/ctrl_tb.log
	@grep -qx 'failures = 0' $(TEST_DIR)/ctrl_tb.log
