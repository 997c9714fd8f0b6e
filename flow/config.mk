export DESIGN_NAME = hawtc_ctrl
export PLATFORM    = sky130hd

here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
sc_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the cosimulation shell is not part of the logic
export VERILOG_FILES = $(filter-out %/hawtc_cosim.sv,$(wildcard $(here)../rtl/*.sv))
export SDC_FILE      = $(here)hawtc_ctrl.sdc

# yosys' own reader rejects the rtl's casts
export SYNTH_HDL_FRONTEND = slang

# floorplan
# pins sit 3 um off the core, since a 1 um margin put met3 pins against the via
# stacks of the core's last met4 stripe (met3 spacing)
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 3
export PLACE_DENSITY    = 0.60

# repair at both sign-off corners, hold with a little margin
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# clock tree leaves of at most 14 sinks: the default clusters left buffers driving
# 17 against the sdc's fanout limit of 16
export CTS_CLUSTER_SIZE     = 14
export CTS_CLUSTER_DIAMETER = 60

# setup repair on the worst 5 % of endpoints, without last gasp, bounds the flow's time
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP  = 1

export OR_SEED = 1
