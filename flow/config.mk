export DESIGN_NAME = egrix_trim_search
export PLATFORM    = sky130hd

DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/egrix_trim_search.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# CORNERS
# The kit has no view at 1.62 V or 1.98 V. The slow corner takes its 1.60 V, 100 C view and the
# fast corner its 1.95 V, -40 C view.
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# CLOCK TREE
# The tree is built on clk alone, so that HIT drives the capture flop and the level synchroniser
# directly. A tree on HIT put two clkbuf_16 inputs (15 fF) on the discriminator's output.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# CORNER REPORT
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
