export DESIGN_NAME = ishvane_logic
export DESIGN_NICKNAME = ishvane_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(ISHVANE_ROOT)/rtl/ishvane_logic.sv
export SDC_FILE = $(ISHVANE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's adder cells put the a2 reading through two full-adder carries before
# Y's register, 0.8 ns late at the slow corner. ABC alone builds a shallower adder.
export ADDER_MAP_FILE :=

# slow and fast corners, each repaired
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# The SDC is read again once the tree is built, then timing is repaired. SDC_FILE
# is unset by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ISHVANE_ROOT)/flow/post_cts.tcl
export ISHVANE_SDC = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(ISHVANE_ROOT)/flow/final_report.tcl

# a few dozen cells
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export NUM_CORES = 2

# The comparators' SR latches drive the logic and the logic drives the switch
# drivers, so port buffers would only add delay to the 0.6 ns select path.
export DONT_BUFFER_PORTS = 1
