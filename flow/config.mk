export PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_FLOW)/../rtl/*.sv))
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

# slang reads the functions' return statements that the stock reader refuses
export SYNTH_HDL_FRONTEND = slang

# the platform's map gives a ripple of full adders
export ADDER_MAP_FILE :=

# the phase fraction's prefix tree, the vote and the choices made by its carry keep the structure
# they are written with
export SYNTH_KEEP_MODULES = fraction_adder$$rx_logic.loop.fraction_sum vote$$rx_logic.loop_vote \
    fraction_adder$$rx_logic.loop.code_carry fraction_adder$$rx_logic.interpolators.move_carry \
    late_select$$rx_logic.loop.code_pick late_select$$rx_logic.interpolators.difference_pick \
    clamp_pick$$rx_logic.loop.step_pick vote_pick$$rx_logic.loop.level_pick \
    power_adder$$rx_logic.loop.step_candidates power_adder$$rx_logic.loop.level_candidates \
    integral_limit$$rx_logic.loop.level_limit candidate_select$$rx_logic.interpolators.carried_pick \
    candidate_select$$rx_logic.interpolators.uncarried_pick

export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05

# repair works on every path within 0.3 ns of failing, so that routing does not undo it
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT = 100

# repair runs after placement and clock tree; the repair after global routing only chases paths
# that sizing cannot close and costs most of the run's time
export SKIP_INCREMENTAL_REPAIR = 1
export OR_SEED = 1

# sizing may change a cell's footprint, or repair cannot upsize the weak cells that synthesis picks
override export MATCH_CELL_FOOTPRINT = 0

# majority, three-input xor, wide or and the one-size and-or-invert of three pairs are the slowest
# cells at the slow corner's 1.60 V, and synthesis, which maps against typical, builds carry chains
# and choices from them
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4 \
    sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
    sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4 \
    sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or3_2 sky130_fd_sc_hd__or3_4 \
    sky130_fd_sc_hd__or3b_1 sky130_fd_sc_hd__or3b_2 sky130_fd_sc_hd__or3b_4 \
    sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or4_2 sky130_fd_sc_hd__or4_4 \
    sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__or4b_2 sky130_fd_sc_hd__or4b_4 \
    sky130_fd_sc_hd__or4bb_1 sky130_fd_sc_hd__or4bb_2 sky130_fd_sc_hd__or4bb_4 \
    sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__nor4_2 sky130_fd_sc_hd__nor4_4 \
    sky130_fd_sc_hd__a222oi_1
