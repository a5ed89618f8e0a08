# ORFS design configuration of the byte's logic (top write_byte) on asap7, read by flow/run.sh

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM         = asap7
export DESIGN_NAME      = write_byte
export DESIGN_NICKNAME  = write_byte

# SystemVerilog through Yosys's built-in slang frontend, all files at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE         = $(FLOW_DIR)/write_byte.sdc

# synthesis maps against the slow Liberty; the stock default is the fast one
export CORNER           = WC
# adders left to Yosys's parallel-prefix mapping and ABC, not the platform's ripple of full-adder cells
export ADDER_MAP_FILE =
# ABC's delay target, clk_core's period in ps (the flow cannot read it from the SDC's variables)
export ABC_CLOCK_PERIOD_IN_PS = 1333
# every later step loads both corners, so repair_timing repairs setup and hold at each
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
# hold repaired to 10 ps beyond zero (ps, the Liberty's unit), so the bench's own timing,
# one corner at a time with extracted parasitics, still finds it met
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# floorplan: about 29k cells from synthesis on half of the core. A larger core (40 %, density 0.5)
# routed no faster and lengthened clk_core's tree, which the FIFO's crossing bound counts.
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# runtime: the whole flow runs once a sign-off run, on two threads
export NUM_CORES       ?= 2
export SKIP_LAST_GASP   = 1
# placement spreads for routability, not timing; the tree and the routes are repaired for timing
export GPL_TIMING_DRIVEN = 0
