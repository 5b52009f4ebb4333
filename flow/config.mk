export DESIGN_NAME = flotac_cal
export PLATFORM = sky130hd

FLOTAC_FLOW := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOTAC_FLOW)../rtl/flotac_cal.sv
export SDC_FILE = $(FLOTAC_FLOW)flotac_cal.sdc

export CORE_UTILIZATION = 30

# repair at both kit corners, with hold margin for the 5 % early derate at the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
