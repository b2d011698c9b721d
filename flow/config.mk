export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = autoload_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/autoload_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the SDC is in ns, and abc takes ps
export ABC_CLOCK_PERIOD_IN_PS = 50000

# port buffers would add leakage in power-down for no timing gain at 20 MHz
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# a small clock tree for about 25 flops
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load
