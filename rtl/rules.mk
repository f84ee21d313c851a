# READOUT RTL

# Keep the including Makefile's default goal.
readout_default_goal := $(.DEFAULT_GOAL)

READOUT_RTL := rtl/readout.sv rtl/readout_cosim.v
READOUT_TB  := tb/readout_tb.sv
COSIM_DIR   := build/cosim
LOGIC_DIR   := build/logic

.PHONY: cosim cosim-smoke logic-tb logic

cosim: $(COSIM_DIR)/readout_cosim.so

# vlnggen writes its library and Verilator's work folder into the current
# folder and exits 0 even when Verilator fails, so it runs inside the build
# folder and the library is checked afterwards.
$(COSIM_DIR)/readout_cosim.so: $(READOUT_RTL) rtl/rules.mk
	rm -rf $@ $(COSIM_DIR)/readout_cosim_obj_dir
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module readout_cosim \
	    $(abspath $(READOUT_RTL)) > readout_cosim.log 2>&1 || true
	@test -f $@ || { cat $(COSIM_DIR)/readout_cosim.log; echo "vlnggen did not write $@"; exit 1; }

cosim-smoke: $(COSIM_DIR)/readout_cosim.so
	tests/cosim/run_smoke.sh

# The testbench, then a start-up hold shorter than one pixel reset, which must
# stop elaboration.
logic-tb:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s readout_tb -o $(LOGIC_DIR)/readout_tb.vvp $(READOUT_RTL) $(READOUT_TB)
	vvp -n $(LOGIC_DIR)/readout_tb.vvp
	! iverilog -g2012 -s readout -Preadout.RESET_CYCLES=400 -Preadout.STARTUP_CYCLES=399 \
	    -o $(LOGIC_DIR)/short_hold.vvp rtl/readout.sv > $(LOGIC_DIR)/short_hold.log 2>&1
	grep -q 'STARTUP_CYCLES must be RESET_CYCLES or more' $(LOGIC_DIR)/short_hold.log

# The scene bench among pixel models at N = 4 and N = 64 and the reset test from unknown
# inputs, the logic bench of signoff/shrelo.toml, about 2 minutes on one core.
logic:
	$(PYTHON) tb/logic_bench.py --check

.DEFAULT_GOAL := $(readout_default_goal)
