# The counter stays the default, so that its bench and make flow are unchanged.
FLOW_DESIGN ?= ft_wake_counter
FLOW_DESIGNS := ft_wake_counter ft_trim_search
ifeq ($(filter $(FLOW_DESIGN),$(FLOW_DESIGNS)),)
$(error unknown design '$(FLOW_DESIGN)', expected one of: $(FLOW_DESIGNS))
endif

export DESIGN_NAME = $(FLOW_DESIGN)
export DESIGN_NICKNAME = $(FLOW_DESIGN)
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/$(FLOW_DESIGN).sv
export SDC_FILE = $(FLOW_DIR)/$(FLOW_DESIGN).sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The IP runs from 1.62 to 1.98 V and 0 to 70 C. At 1.60 V these cells are slower cold than hot,
# so the slow view is ss at -40 C. The fast view is ff at 1.95 V and -40 C, the kit's fastest.
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# LEGALISATION HOOKS
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

export NUM_CORES = 2

# FLOORPLAN AND REPAIR
include $(FLOW_DIR)/$(FLOW_DESIGN).mk
