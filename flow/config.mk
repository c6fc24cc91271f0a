# ------------------------------------------------------------------------------
# config.mk: ORFS design settings of the power-down controller
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- design
export DESIGN_NAME        = refbuf_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/refbuf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/refbuf_ctrl.sdc

# ORFS unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads this copy of the name
export REFBUF_SDC_FILE    = $(FLOW_DIR)/refbuf_ctrl.sdc

# ---- corners
# The platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty; the flow repairs both
export CORNERS            = slow fast

# ---- floorplan
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ---- clock tree
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- timing repair
export HOLD_SLACK_MARGIN       = 0.1
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_DIR)/post_cts.tcl

# ---- routing
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ---- finishing
# Decap cells are left out of the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack_report.tcl
