# Paths are relative to rtl/, since the top Makefile runs make -C rtl.
COSIM_DIR := ../build/cosim
TEST_DIR := ../build/rtl
IVERILOG := iverilog -g2012 -Wall

RTL := lomtrim_ctrl.sv

PDK_ROOT ?= /opt/pdk
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
GATES := ../build/logic/lomtrim_ctrl.v

.PHONY: all reset tb tb_gates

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

# GATE-LEVEL TESTBENCH
# The netlist comes from the top Makefile's logic target. Icarus cannot take the conditional
# paths in the cells' specify blocks and says so for each one. Every path there has zero delay
# and Icarus ignores specify blocks anyway, so those messages go to a log.
$(TEST_DIR)/ctrl_tb_gates.vvp: tb/ctrl_tb.sv $(GATES)
	@mkdir -p $(TEST_DIR)
	iverilog -g2012 -s ctrl_tb -o $@ $^ $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v \
	    2> $(TEST_DIR)/ctrl_tb_gates.compile.log || { cat $(TEST_DIR)/ctrl_tb_gates.compile.log >&2; exit 1; }

tb_gates: $(TEST_DIR)/ctrl_tb_gates.vvp
	@vvp -n $< > $(TEST_DIR)/ctrl_tb_gates.log || { cat $(TEST_DIR)/ctrl_tb_gates.log; exit 1; }
	@cat $(TEST_DIR)/ctrl_tb_gates.log
	@grep -qx 'failures = 0' $(TEST_DIR)/ctrl_tb_gates.log
