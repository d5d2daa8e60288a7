# cw_selftest on the stock IHP SG13G2 flow
export DESIGN_NAME     = cw_selftest
export DESIGN_NICKNAME = cw_selftest
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CW_ROOT)/rtl/cw_selftest.sv
export SDC_FILE           = $(CW_ROOT)/flow/cw_selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid
export MAKE_TRACKS   = $(CW_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(CW_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
