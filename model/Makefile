# Paths are relative to model/, since the sign-off tool runs make -C model. Under the sign-off
# tool the bench builds in its own run folder.
BUILD_DIR := $(or $(SIGNOFF_DIR),../build/model)
IVERILOG := iverilog -g2012 -Wall

SOURCES := ../rtl/lomtrim_ctrl.sv lomtrim_core_model.sv lomtrim_chip.sv logic_tb.sv

.PHONY: logic

$(BUILD_DIR)/logic_tb.vvp: $(SOURCES)
	@mkdir -p $(BUILD_DIR)
	$(IVERILOG) -s logic_tb -o $@ $^

# LOGIC BENCH
# Only the figure line goes to stdout. A simulation that stops, or a log without the line, fails
# the run, and a count above zero is left for the sign-off tool to judge.
logic: $(BUILD_DIR)/logic_tb.vvp
	@vvp -n $< +cases=../tests/cases > $(BUILD_DIR)/logic.log || { cat $(BUILD_DIR)/logic.log >&2; exit 1; }
	@grep -E '^failures = [0-9]+$$' $(BUILD_DIR)/logic.log || { cat $(BUILD_DIR)/logic.log >&2; exit 1; }
	@grep -E '^mode_failures = [0-9]+$$' $(BUILD_DIR)/logic.log || { cat $(BUILD_DIR)/logic.log >&2; exit 1; }
