# ORFS design configuration of ctrl on sky130hd; flow/ctrl.sh runs it with WORK_HOME in its own folder.
CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
# the flow unsets SDC_FILE before the hooks run; post_cts.tcl reads it under this name
export CTRL_SDC_FILE = $(SDC_FILE)

# a 100 kHz control block: area before speed
export ABC_AREA = 1

# repair at both corners, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 50 cells (some 700 um2 with taps): a 40 um square core at about a third
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.45

# port budgets follow the built tree: the SDC is read again after CTS, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2: pad it before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl

export NUM_CORES ?= 2
