# SETTINGS OF THE SINGLE SEARCH
include $(dir $(abspath $(DESIGN_CONFIG)))../config.mk

# ISLAND
# DESIGN_DIR is this folder once the single search's settings are read.
export DESIGN_NAME   = egrix_island_search
export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/egrix_island_search.sv \
                       $(DESIGN_DIR)/../../rtl/egrix_trim_search.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/../corners.tcl
