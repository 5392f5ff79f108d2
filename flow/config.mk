# gurquad_ctrl on the kit's stock ORFS platform; flow/run sets GURQUAD_FLOW

export DESIGN_NAME = gurquad_ctrl
export DESIGN_NICKNAME = gurquad_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GURQUAD_FLOW)/../rtl/gurquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GURQUAD_FLOW)/constraint.sdc

# repair at both ends of the kit's range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# The power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

# The platform's tracks miss the cell grid, which slows the router a lot.
export MAKE_TRACKS = $(GURQUAD_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(GURQUAD_FLOW)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells as fill break the later checks, so fill with plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
