# pdsm_digital on ihp-sg13g2: ORFS design configuration
export DESIGN_NAME = pdsm_digital
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/pdsm_ctrl.sv $(PROJECT)/rtl/pdsm_sinc2.sv $(PROJECT)/rtl/pdsm_digital.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/pdsm_digital.sdc

# Repair both corners, since the stock flow repairs only one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep every output port on its flip-flop: inputs alone are buffered, and the
# flip-flops that set on reset drive their port from Q_N
export BUFFER_PORTS_ARGS = -inputs
export DFF_MAP_FILE = $(PROJECT)/flow/cells_dff.v

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid; the platform's miss it
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Fill without decap cells, which break the rules after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
