# clkgen through the stock ORFS flow for ihp-sg13g2 (rtl/flow.sh: FLOW_ROT1, FLOW_ROT3, FLOW_MOSLIB)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME   = clkgen
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../clkgen.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = ROT1 $(FLOW_ROT1) ROT3 $(FLOW_ROT3)
export SDC_FILE      = $(FLOW_DIR)/clkgen.sdc
export CORNERS       = slow fast
export OR_SEED       = 1

# synthesis: abc's areas are MOS counts (rtl/moslib.py), as in rtl/synth.tcl
export LIB_FILES     = $(FLOW_MOSLIB)
export ABC_AREA      = 1

# a fixed core, the one that 50 % utilization gives the default rotation (ROT1 0, ROT3 2): the
# platform's TopMetal2 straps need 54 um of width; at 50 % the smallest netlist (no rotation)
# got 53 um (PDN-0185)
export DIE_AREA  = 0 0 96.785 96.785
export CORE_AREA = 17.76 18.9 79.2 75.6
export PLACE_DENSITY    = 0.92

# the cells as mapped: no port buffers, no resizing or buffering, no clock tree
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export PRE_CTS_TCL       = $(FLOW_DIR)/cts.tcl

# tracks on the cells' grid; fill cells only (decaps are MOS)
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/grt.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
