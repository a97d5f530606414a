# phase_update on sky130hd, run by flow/phase_update.sh

export PHASE_UPDATE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phase_update
export PLATFORM = sky130hd
export WORK_HOME = $(PHASE_UPDATE_ROOT)/build/flow

export VERILOG_FILES = $(PHASE_UPDATE_ROOT)/rtl/phase_update.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PHASE_UPDATE_ROOT)/flow/constraint.sdc

# ORFS reads the SDC's period as picoseconds for ABC
export ABC_CLOCK_PERIOD_IN_PS = 10000

# timing corners
export CORNERS = slow fast
# ss at -40 C is the slower of the two 1.60 V libraries for the flip-flops
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The port buffers drive the steering DAC's inputs. buffer_ports picks
# clkdlybuf4s15_1 by itself, which adds most of a nanosecond at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair timing after the tree in POST_CTS_TCL, once the SDC has been read
# again against the built tree.
export PHASE_UPDATE_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PHASE_UPDATE_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(PHASE_UPDATE_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(PHASE_UPDATE_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PHASE_UPDATE_ROOT)/flow/padding.tcl

export OR_SEED = 1

# OpenMP threads spin at their barriers by default. Beside other jobs on the
# machine, global placement of this block then took 35 s in place of 3.
export OMP_WAIT_POLICY = passive
