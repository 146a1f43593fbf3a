# flow/divider/config.mk: the feedback divider (rtl/divider.sv) through ORFS's stock flow on
# sky130hd. heipl/dividerflow.py runs it (make divider-flow); by hand, from any folder:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/abs/flow/divider/config.mk \
#        WORK_HOME=/abs/build/divider_flow FLOW_VARIANT=mhz330 DIVIDER_PERIOD_NS=3.030 finish drc
# Everything the flow writes lands under WORK_HOME (never in the repository's sources).

DIVIDER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = divider
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(DIVIDER_FLOW_DIR)/../../rtl/divider.sv)
export SDC_FILE      = $(DIVIDER_FLOW_DIR)/divider.sdc
# the SystemVerilog front end built into Yosys (the RTL has casts and always_ff)
export SYNTH_HDL_FRONTEND = slang

# the clock period the SDC reads; ABC's delay target in ps (the flow's own guess from the
# SDC's text would read the Tcl variable's name)
export DIVIDER_PERIOD_NS ?= 3.030
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { printf "%d", $(DIVIDER_PERIOD_NS) * 1000 }')

# repair at the extremes, not at the platform's typical Liberty alone (signoff help closing).
# Three corners: at 1.60 V the cold slow Liberty is the slower one (temperature inversion:
# 0.8 ns more setup loss than ss_100C_1v60 on this block), so the flow must see both.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow cold fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# repair past zero, so that the extracted parasitics keep the slack positive
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# about 30 cells after synthesis, 40 after repair and CTS (taps and fill aside): a small square
# core, 2 um of margin for the pins.
# Density 0.35 spreads them over it; at the platform's 0.60 the 500 MHz layout needed the
# router's stubborn-tile passes (110 s against 40 s)
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.35

# the detailed router's seed, fixed so that a rerun routes alike
export OR_SEED = 1
