export CDR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(CDR_FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = cdr_logic
export DESIGN_NICKNAME = cdr_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(CDR_FLOW_DIR)/implementation.sdc
# The kit's full-adder cells chain into ripple carries, which left the error counter and the window compare 390 ps
# short of the word period at the slow library. Without them the adders and compares keep yosys's Kogge-Stone carries.
export ADDER_MAP_FILE =
export ABC_CLOCK_PERIOD_IN_PS := $(shell sed -nE 's/^set word_period ([0-9.]+).*/\1/p' $(CDR_FLOW_DIR)/cdr_logic.sdc)

# synthesis maps at the slow library, the flow repairs at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export FASTROUTE_TCL = $(CDR_FLOW_DIR)/fastroute.tcl

# The detailed router takes the access points that pin_access found before global routing, which the global
# router's incremental passes update for cells that repair moves, in place of finding them all again. These
# arguments replace every one that ORFS would pass, so they repeat its defaults.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# no stage's timing report is read, the final report's cell usage and extraction are kept
export SKIP_REPORT_METRICS = 1

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 15

# timing repair after the tree runs in post_cts.tcl, which reads the port budgets again against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CDR_FLOW_DIR)/post_cts.tcl

export OR_SEED = 17
