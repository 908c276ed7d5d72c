export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The sequencer takes about 2000 um2 of cells, but the platform's power ring and its TopMetal
# stripes (75.6 um pitch) want a core of about 100 um with 20 um of margin for the ring.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# Liberty limits every driver to a fanout of 8, the tree's leaves included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
