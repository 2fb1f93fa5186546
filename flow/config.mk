# Wake-up sequencer flow settings

flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
project_dir := $(abspath $(flow_dir)/..)
sky130_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

# Read the SystemVerilog source through slang
export VERILOG_FILES = $(project_dir)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# Repair at both Liberty corners
# These views bracket the 1.62 to 1.98 V supply. The hold margin covers the
# difference between the flow's single extraction and the extraction at each
# corner in the sign-off timing.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130_libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sky130_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die
# The die is sized for the 27 um pitch of the met4 and met5 power straps, not
# for the cells, which fill about a third of the core.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Repair against the built tree
# The stock repair after the tree is skipped and run in the hook instead,
# once the constraints are read again with the tree in place. The flow unsets
# SDC_FILE before the hook runs, so the path is passed under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export SEQUENCER_FLOW_DIR = $(flow_dir)

# Pad the tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/pad_tie_cells.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(flow_dir)/pad_tie_cells.tcl
export PRE_CTS_TCL = $(flow_dir)/pad_tie_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/pad_tie_cells.tcl

# Limit the flow to two cores
export NUM_CORES = 2
