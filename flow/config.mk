export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# libraries
# the kit's Liberty files are named, because the platform carries older copies of them
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
# the platform's TopMetal straps need a core at least 54 um wide, far more than the cells
export DIE_AREA = 0 0 94 94
export CORE_AREA = 17.5 17.5 76.5 76.5

# hold is repaired to 50 ps before routing, so the routed wires cannot take it below zero
export HOLD_SLACK_MARGIN = 0.05
