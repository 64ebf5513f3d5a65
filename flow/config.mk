# Control logic of quadclock on ASAP7, read by the stock ORFS Makefile
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = quadclock_logic
export DESIGN_NICKNAME = quadclock_logic

export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# Routing
# A free site either side of each cell lets the router reach every pin on its
# own. Abutted cells are solved a whole cluster of neighbouring pins at a time,
# which took four times the CPU for pin access.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Port budgets count from the built tree, so the SDC is read again after CTS
# and timing is repaired there instead of in the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LOGIC_CONSTRAINTS = $(SDC_FILE)

# Reports that the bench never reads. Empty net voltages skip the final
# report's IR drop analysis, and the hook ends the report before its images.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report_end.tcl
