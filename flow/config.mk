# Trock control logic through the stock ORFS flow on ihp-sg13g2 (run by flow/run.sh)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = trock_ctrl
export DESIGN_NICKNAME = trock_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# ABC would otherwise take clk_half's period, the first in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 1600

# The area script maps the watchdog's fb2 paths about 0.25 ns shorter than the speed script
export ABC_AREA = 1

# slow and fast Liberty, both repaired and both reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The wider setup margin makes repair push the watchdog's fb2 paths, which routing then erodes
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The grid has no core ring (flow/pdn.tcl), so the core reaches to within 2 um of the die's edge
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export CORE_MARGIN = 2
export PDN_TCL = $(FLOW_DIR)pdn.tcl

# The platform's tracks miss the cells' grid, so use the cells' own pitches
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too. At 100 um between buffers the fb2 root
# still drove 16 loads.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Metal fill for the KLayout deck's density rules. Routing leaves few gaps on Metal2 and Metal3 wide
# enough for the platform's 2 um fill at 1 um spacing, so flow/fill.json adds 1 um shapes there and
# spaces them at the filler rules' 0.42 um.
# The platform sets FILL_CONFIG after this file is read, hence the override.
export USE_FILL = 1
override export FILL_CONFIG = $(FLOW_DIR)fill.json

export DETAILED_ROUTE_END_ITERATION = 64

# slack of each corner for the report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
