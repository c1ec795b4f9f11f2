# Sequencer on the always-on rail, kit standard cells
export DESIGN_NAME     = lithe_seq
export DESIGN_NICKNAME = lithe_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/lithe_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Source paths are dropped from the netlist, because they reorder synthesis and the layout
# would then change with the folder that the project is checked out in.
export SYNTH_REPEATABLE_BUILD = 1

# Both Liberty corners in every timing step, so repair sees slow setup and fast hold
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
# The stock margin leaves 1 um between the pins and the ring's via stacks, where the router
# met spacing errors on Metal3, so the margin is widened to give the pins room to jog.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 25
export PLACE_DENSITY    = 0.60

# Clock tree
# The Liberty fanout limit of 8 holds on clock nets too, so leaves get 8 sinks at most.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# Hold is repaired to 0.1 ns, so that a different extraction of the same layout keeps it positive.
export HOLD_SLACK_MARGIN = 0.1

# Routing
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
