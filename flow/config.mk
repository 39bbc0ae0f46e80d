export DESIGN_NAME     = arlem_sequencer
export DESIGN_NICKNAME = arlem_sequencer
export PLATFORM        = sky130hd

export ARLEM_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export ARLEM_SDC   = $(ARLEM_ROOT)/flow/arlem_sequencer.sdc

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ARLEM_ROOT)/rtl/arlem_sequencer.sv
export SDC_FILE      = $(ARLEM_SDC)

# slow and fast Liberty, the project's ss_cold and ff_hot
export LIBERTY_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the SDC is read again once the tree is built, so port budgets see its latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ARLEM_ROOT)/flow/post_cts.tcl

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45

export EQUIVALENCE_CHECK = 0
