FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = arundo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/arundo_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/arundo_ctrl.sdc

# the kit's default slow and fast corners for sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Port buffering picks clkdlybuf4s15 delay cells unless they are excluded.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*

# The stock grid needs a core of 11 rows or more for its met5 pair.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.2
export PLACE_DENSITY = 0.4

export HOLD_SLACK_MARGIN = 0.1
