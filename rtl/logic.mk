# Counter, window, extremes and readout logic: Verilator model for d_cosim, Icarus tests, and the
# analog model's own test

LOGIC_RTL       := rtl/homtrap_counter.sv rtl/homtrap_window.sv rtl/homtrap_extremes.sv \
                   rtl/homtrap_readout.sv rtl/homtrap_logic.sv
LOGIC_COSIM_TOP := rtl/homtrap_logic_cosim.v
LOGIC_COSIM_DIR := build/cosim
LOGIC_COSIM_SO  := $(LOGIC_COSIM_DIR)/homtrap_logic_cosim.so
LOGIC_TEST_DIR  := build/logic
LOGIC_IVERILOG  := iverilog -g2012 -Wall -I tests/logic
LOGIC_TIMEOUT   := timeout 600

# ring_single stand-in at 100 MHz gated for 25 clk cycles
LOGIC_SMOKE_COUNT := 50

.PHONY: cosim test-logic lint-logic reset-test

# d_cosim model
cosim: $(LOGIC_COSIM_SO)

# vlnggen names its output after the one .v file among its arguments and exits with
# status 0 after a Verilator error. The recipe therefore checks that the library exists.
$(LOGIC_COSIM_SO): $(LOGIC_RTL) $(LOGIC_COSIM_TOP)
	rm -rf $(LOGIC_COSIM_DIR)/homtrap_logic_cosim_obj_dir $@
	mkdir -p $(LOGIC_COSIM_DIR)
	cd $(LOGIC_COSIM_DIR) && ngspice vlnggen -- -j 2 --top-module homtrap_logic_cosim \
		$(abspath $(LOGIC_RTL) $(LOGIC_COSIM_TOP))
	test -f $@

# lint
lint-logic:
	verilator --lint-only -Wall --top-module homtrap_logic_cosim $(LOGIC_RTL) $(LOGIC_COSIM_TOP)

# self-checking tests
$(LOGIC_TEST_DIR)/window_test.vvp: tests/logic/window_test.sv tests/logic/report.svh $(LOGIC_RTL)
	mkdir -p $(LOGIC_TEST_DIR)
	$(LOGIC_IVERILOG) -o $@ -s window_test $(LOGIC_RTL) tests/logic/window_test.sv

$(LOGIC_TEST_DIR)/extremes_test.vvp: tests/logic/extremes_test.sv tests/logic/report.svh $(LOGIC_RTL)
	mkdir -p $(LOGIC_TEST_DIR)
	$(LOGIC_IVERILOG) -o $@ -s extremes_test $(LOGIC_RTL) tests/logic/extremes_test.sv

$(LOGIC_TEST_DIR)/model_test.vvp: tests/logic/model_test.sv tests/logic/report.svh rtl/homtrap_model.sv
	mkdir -p $(LOGIC_TEST_DIR)
	$(LOGIC_IVERILOG) -o $@ -s model_test rtl/homtrap_model.sv tests/logic/model_test.sv

$(LOGIC_TEST_DIR)/reset_test.vvp: tests/logic/reset_test.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_TEST_DIR)
	$(LOGIC_IVERILOG) -o $@ -s reset_test $(LOGIC_RTL) tests/logic/reset_test.sv

test-logic: lint-logic $(LOGIC_TEST_DIR)/window_test.vvp $(LOGIC_TEST_DIR)/extremes_test.vvp \
		$(LOGIC_TEST_DIR)/model_test.vvp $(LOGIC_COSIM_SO)
	$(LOGIC_TIMEOUT) vvp -n $(LOGIC_TEST_DIR)/window_test.vvp | tee $(LOGIC_TEST_DIR)/window_test.log
	tail -n 1 $(LOGIC_TEST_DIR)/window_test.log | grep -qE '^[0-9]+ passed, 0 failed$$'
	$(LOGIC_TIMEOUT) vvp -n $(LOGIC_TEST_DIR)/extremes_test.vvp | tee $(LOGIC_TEST_DIR)/extremes_test.log
	tail -n 1 $(LOGIC_TEST_DIR)/extremes_test.log | grep -qE '^[0-9]+ passed, 0 failed$$'
	$(LOGIC_TIMEOUT) vvp -n $(LOGIC_TEST_DIR)/model_test.vvp | tee $(LOGIC_TEST_DIR)/model_test.log
	tail -n 1 $(LOGIC_TEST_DIR)/model_test.log | grep -qE '^[0-9]+ passed, 0 failed$$'
	$(LOGIC_TIMEOUT) ngspice -b tests/logic/cosim_smoke.sp > $(LOGIC_TEST_DIR)/cosim_smoke.log 2>&1
	tests/logic/expect_lines.sh $(LOGIC_TEST_DIR)/cosim_smoke.log \
		"count = $(LOGIC_SMOKE_COUNT)" "overflow = 0" "en_high_ns = 500" \
		"other_rings_enabled = 0" "refused = 0" "sel_single_at_sample = 1" "busy_at_end = 0"

# reset test, one figure, and only a failed simulation stops make
# Recipe lines are quiet to keep the figure the only name = number line.
reset-test: $(LOGIC_TEST_DIR)/reset_test.vvp
	@$(LOGIC_TIMEOUT) vvp -n $(LOGIC_TEST_DIR)/reset_test.vvp > $(LOGIC_TEST_DIR)/reset_test.log
	@cat $(LOGIC_TEST_DIR)/reset_test.log
	@grep -qE '^unknown_outputs = [0-9]+$$' $(LOGIC_TEST_DIR)/reset_test.log
