FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)/rtl/pll_ctrl*.sv))
export SDC_FILE = $(FLOW_SOURCE)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow is 1.60 V at 100 C, below the 1.71 V supply floor. The kit has no hd
# Liberty at 125 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TYPICAL_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Synthesis maps at the slow corner, where the setup paths are. The
# three-input majority and parity cells take 2.5 to 3 times their typical
# delay there, and abc strings carry chains of them, so they are not used.
# The kit's full-adder cells would make ripple chains too, and the early
# generic abc pass would undo the carry lookahead.
override LIB_FILES := $(SLOW_LIB_FILES)
export LIB_FILES
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4 \
    sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
    sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40
export OR_SEED = 1
