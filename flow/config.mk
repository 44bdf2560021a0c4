export DESIGN_NAME = lif_aer
export DESIGN_NICKNAME = lif_aer
export PLATFORM = sky130hd

export VERILOG_FILES = $(READOUT_ROOT)/rtl/lif_aer.sv \
                       $(READOUT_ROOT)/rtl/lif_aer_capture.sv \
                       $(READOUT_ROOT)/rtl/lif_aer_core.sv \
                       $(READOUT_ROOT)/rtl/lif_aer_reset.sv \
                       $(READOUT_ROOT)/rtl/lif_aer_sync.sv
export SDC_FILE = $(READOUT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.60

# CORNERS
# Setup is repaired at the cold slow view and hold at the hot fast view, which are the extremes
# of the kit's tables (temperature inversion). The other two views are timed after routing.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# CLOCK TREE
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 40
export CTS_CLUSTER_DIAMETER = 60
