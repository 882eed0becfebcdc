# ==============================================================================
# config.mk    OpenROAD flow settings of alcap_ctrl
# ==============================================================================

FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT     := $(abspath $(FLOW_FOLDER)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = alcap_ctrl
export DESIGN_NICKNAME    = alcap_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/alcap_ctrl.sv
export SDC_FILE           = $(FLOW_FOLDER)/alcap_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Without CORNERS the flow times and repairs the typical corner alone.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# worst slack of each corner, beside the flow's worst over both
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/final_metrics.tcl

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# Pins on the left and right edges sit beside the Metal3 pads of the ring's
# via stacks at every rail, and one such pair stayed a spacing violation
# through 17 router iterations. The top and bottom edges have no stacks.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty limits every net to a fanout of 8, the tree's leaves included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, which slows routing threefold.
export MAKE_TRACKS        = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_FOLDER)/fastroute.tcl

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
