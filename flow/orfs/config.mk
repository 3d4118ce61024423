export DESIGN_NAME = ott_digital
export DESIGN_NICKNAME = ott_digital
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OTT_ROOT)/flow/orfs/ott_digital.sv $(OTT_ROOT)/rtl/ott_control.sv \
	$(OTT_ROOT)/rtl/ott_gate_sync.sv $(OTT_ROOT)/rtl/ott_counter.sv
export SDC_FILE = $(OTT_ROOT)/flow/orfs/ott_digital.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# slow and fast Liberty both repaired, hold with some margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
