# lo_ctrl on ihp-sg13g2: the OpenROAD-flow-scripts design configuration (benches/flow.py and `make flow` run it
# with DESIGN_CONFIG set to this file and WORK_HOME in the run folder). Settings after signoff's closing notes.
LO_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LO_ROOT     := $(abspath $(LO_FLOW_DIR)/..)

export DESIGN_NAME     = lo_ctrl
export DESIGN_NICKNAME = lo_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(LO_ROOT)/rtl/lo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(LO_FLOW_DIR)/lo_ctrl.sdc
# the SDC again after the clock tree (POST_CTS_TCL): SDC_FILE is unset by then
export LO_CTRL_SDC     = $(LO_FLOW_DIR)/lo_ctrl.sdc

# The repair at both corners, not the typical one alone: slow 1.08 V 125 C for setup, fast 1.32 V -40 C for hold
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired with 0.1 ns to spare at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# Die 140 um square, core 100 um square 20 um inside it: the platform's power ring wants a core of 100 um or
# more (its rings sit 4.5 um outside the core, 5 um wide, 2 um apart). The flow bench's run of 2026-12-22
# (signoff sim signoff/lo24.toml flow) placed 155 cells, 2,660 um2 with the flow's buffers: 28 % of the core.
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.35

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# port budgets follow the built tree: timing repair after CTS runs from flow/post_cts.tcl with the SDC re-read
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(LO_FLOW_DIR)/post_cts.tcl

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global-routing layer
# adjustment of 0.3
export MAKE_TRACKS     = $(LO_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL   = $(LO_FLOW_DIR)/fastroute.tcl

# Fill cells only: decap cells break rule M1.b in the kit's DRC
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2

# the only seed of the flow, fixed
export OR_SEED         = 1
