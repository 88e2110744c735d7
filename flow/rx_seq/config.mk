export DESIGN_NAME = rx_seq
export PLATFORM = sky130hd

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/rx_seq.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The receiver runs from 1.62 V at -40 and 125 C. Of the two ss libraries at
# 1.60 V, the cold one is slower for this netlist (worst setup slack 9.39 ns
# against 9.58 ns hot, after routing). The receiver's fast corner is 1.98 V at
# -40 C, and ff_n40C_1v95 is the kit's nearest library.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# the core holds two straps of each supply on met4 and on met5 (27 um pitch),
# and the ring outside it leaves room for the nine pins
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# repair and routing
# hold is repaired to 100 ps, above the difference between the flow's own
# multi-corner timing and the single-corner sessions of timing.tcl
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
