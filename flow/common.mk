# Settings shared by the logic blocks in the stock flow

SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM    = sky130hd

# Sources
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_INCLUDE_DIRS = $(BLETA_ROOT)/rtl
export SDC_FILE             = $(BLETA_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Floorplan
export CORE_UTILIZATION = 40

# Slow and fast corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The tree moves the port budgets, so repair runs after the constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLETA_ROOT)/flow/post_cts.tcl
export BLETA_SDC    = $(SDC_FILE)

# One thread and a fixed router seed, for repeatable results
export NUM_CORES = 1
export OR_SEED   = 7
