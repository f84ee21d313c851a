export DESIGN_NAME     = readout
export DESIGN_NICKNAME = readout
export PLATFORM        = sky130hd

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# SOURCES
# The slang front end reads the SystemVerilog, and VERILOG_TOP_PARAMS sets the column's parameters
# at elaboration: the reference array's 64 pixels and the 400-cycle pixel reset. STARTUP_CYCLES keeps
# the module's default, the 3 ms hold.
export VERILOG_FILES      = $(PROJECT)/rtl/readout.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = N 64 RESET_CYCLES 400
export SDC_FILE           = $(PROJECT)/flow/readout.sdc

# CORNERS
# The flow repairs setup and hold at both corners. They are the kit's usual timing extremes for
# sky130_fd_sc_hd: slow is ss at 100 C and 1.60 V, fast is ff at -40 C and 1.95 V.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export NUM_CORES = 2
