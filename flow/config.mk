# ORFS design configuration of kaytap_logic on sky130hd

export KAYTAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = kaytap_logic
export PLATFORM = sky130hd

# Same file list as the project's Makefile, so a new module or port needs no edit here
export VERILOG_FILES = $(KAYTAP_ROOT)/rtl/kaytap_pkg.sv \
	$(filter-out $(KAYTAP_ROOT)/rtl/kaytap_pkg.sv,$(sort $(wildcard $(KAYTAP_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(KAYTAP_ROOT)/flow/constraint.sdc
export KAYTAP_SDC = $(SDC_FILE)

# ORFS takes the first -period of the SDC as picoseconds; give it in ps
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Corners
PDK_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Power only, read by flow/run.sh
export TYPICAL_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAYTAP_ROOT)/flow/post_cts.tcl

export NUM_CORES ?= 1
