#------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings of pll_control
#------------------------------------------------------------------------------
# Read by the flow's own Makefile (make -C $FLOW_HOME DESIGN_CONFIG=...).
# flow/run.tcl sets WORK_HOME to build/flow and NUM_CORES.
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)
KIT_LIBERTY     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pll_control
export DESIGN_NICKNAME = pll_control
export PLATFORM        = sky130hd

# SystemVerilog; the kit's clock gate, instanced in it, comes from the Liberty
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pll_control.sv
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl
# finds the constraints under a name of their own.
export SDC_FILE         = $(FLOW_DESIGN_DIR)/pll_control.sdc
export PLL_CONTROL_SDC  = $(FLOW_DESIGN_DIR)/pll_control.sdc

# the SDC is in ns, abc wants ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Slow and fast corners, both repaired
# No 125 C view exists; ss at 1.60 V and 100 C is the kit's slowest
# (below the 1.71 V minimum), ff at 1.95 V and -40 C its fastest.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Clock tree on the gated clock and feedback only: the clock gate and the
# standby synchroniser take the reference port itself, so no clock buffer
# switches in standby
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {gated_clock feedback}

# Port budgets follow the built tree: repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/tie_padding.tcl

# Floorplan: a small die at low utilisation
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
